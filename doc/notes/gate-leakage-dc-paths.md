# Gate leakage against 1 Gohm DC paths

## What was seen

In an open-loop AC deck of avemdac_amp, the CMFB sink gates were fed through 1 Gohm
from the output common mode, as the switched-capacitor steady state suggests. The
gates settled 44 mV below the value that the source set, and the output common
mode followed. With the booster loops opened through 1 Gohm, the unboosted gain at
fast_hot read 39 dB instead of 42 dB, because the cascode gates sagged in the same
way and pushed the sinks toward triode.

## Cause

The thin-oxide devices draw gate current in the PSP models. The 192 um2 of CMFB
sink gate leaks about 40 pA at tt, and more at 105 C.

## Fix

Decks that only need the DC point use 1 Mohm for these paths (sim/op.sp does). A
deck that must keep the path quiet for .noise has to size the resistor against the
leakage of the gates behind it, or check the node against its intended value.
