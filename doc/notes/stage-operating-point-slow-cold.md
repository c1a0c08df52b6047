# No operating point for the stage at slow_cold

## What was seen

Once the fixture gave its output levels as a .nodeset instead of a .ic, the stage
bench at slow_cold stopped before its first time step: gmin stepping, source
stepping and the transient operating point all failed. The same bench ran at tt.

## Cause

At the start of a transient the OTA outputs and the CMFB control node CMOUT had no
DC path of their own. The outputs are shorted to each other in P1 but tied to
nothing, so their common mode rested on the balance of 160 uA sources and sinks
through about 90 dB of gain. CMOUT hung on a long device barely on (several hundred
Mohm at slow_cold) and on gate leakage. The .ic had hidden both by forcing the
outputs.

## Fix

The CMFB ties each output to VCM in P1, and CMOUT reaches VBN through four
0.15/10 um devices in triode with their gates on VDD (1.4 to 2.8 Mohm across
corners, beside the 1 Mohm of the refresh capacitors). Because the outputs are now
held in P1, the refresh capacitors are charged in P1 and shared in P2, so that the
loop compares the common mode that the amplifier actually holds. The bench now finds
its operating point by gmin stepping at tt and slow_cold.
