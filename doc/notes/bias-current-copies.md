# Bias currents 20% high

## What was seen

The first operating point of the amplifier and bias at tt carried 200 uA in the OTA
tail instead of 160 uA, and every branch was high by the same share. The folding
node sat at 0.31 V instead of 0.2 V.

## Cause

The bench current entered a plain NMOS diode, and its copies into the PMOS branches
were plain mirrors. The diode sat at 0.33 V and the copies at 0.46 V and 0.68 V, and
at 0.1 to 0.4 V of drain voltage these devices have an intrinsic gain near 20, so
each copy ran 20% above IBIAS.

## Fix

The diode and its copies are self-cascodes (a 1.5/4 um device over the 12/1 um
replica), which start without any other bias. The replicas now carry 10.1 uA at tt,
the tail 169 uA and each branch 82 uA.
