# Noise deck without an operating point on the drawn network

## What was seen

In the CI run of 9366d49, the first with the capacitor network extracted, the noise
bench found no operating point at tt and 105 C ("singular matrix: check nodes
xsample.xcfp_1 and xsample.xcfn_1"), and the model bench, which runs the same deck
for its noise parameter, failed with it.

## Cause

The deck read the sampled charge inside each cap_cmim instance of the schematic,
behind its plate resistor (xsample.xcsp.1 and the like). The extracted network has
four anonymous MIM units in place of each named capacitor, so those names made new
nodes that connected to nothing but the behavioural source.

## Fix

The deck reads the charge across the capacitors' terminals, between the named
bottom plates (bsp, bfp, bsn, bfn) and the summing nodes. The plate resistance then
adds a flat 4kTR of about 5 uV rms up to 100 GHz, which raises the figure by under
0.2 uV. The noise row read 179.0 uV in the CI run of 52f845b.
