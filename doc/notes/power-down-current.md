# Current in power-down above 1 uA at fast_hot

## What was seen

The first power-down bench read 2.8 uA at tt and 6.2 uA at fast_hot, summed over
VDD, VREFP, VREFN, VCM and IBIAS. Most of it (2.7 uA at tt) came out of VCM. After
the fixes below, tt reads 0.10 uA and slow_cold 0.07 uA in the CI run of 3c76293,
but fast_hot still reads 1.82 uA. The row power_down_current stands in signoff/pending.

## Cause

Three things added up.

1. The bench's phases kept running, so the next-stage load in the fixture sampled
   the held outputs in every P2 and refilled its 0.5 pF from VCM through the CMFB's
   reset switches. That is about 2.5 uA at 10 MHz, and it belongs to the next
   stage, which the chip powers down with this one.
2. The CMFB's control node CMC is refreshed only in P2 and otherwise hangs on the
   anchor's few Mohm, and the boosters' outputs keep their charge for microseconds
   once the boosters stop. After 2.5 us down, the OTA's cascodes were still on and
   its common-mode sinks partly on, so the sinks leaked their full current.
3. At 105 C and the ff corner the sg13_lv devices leak about 9 nA per um of width
   at VGS = 0. A static operating point with PD high reads 0.76 uA out of VCM, which
   flows from the outputs (held at VCM) through the OTA's NMOS cascodes and its
   192 um of off sinks, 0.54 uA in avemdac_drive, 0.19 uA in the core from VDD,
   0.08 uA in the bias generator and 0.05 uA in each comparator.

## Attempts

| Attempt | Change | fast_hot sum | Run |
|---|---|---|---|
| 1 | first cut: phases running, CMC and the cascode gates left floating | 6.23 uA (VDD 1.74, VCM 4.49) | power_down bench, one-conversion window |
| 2 | the chip holds P1 high and P2 low while PD is high, XMcmcoff pulls CMC to VSS, and the window spans four conversions | 3.27 uA (VDD 1.12, VCM 2.15) | power_down bench |
| 3 | the booster outputs, the OTA's cascode gates, pulled to the rails (XMgnpoff to XMgpnoff) | 1.82 uA | power_down bench |

The window of four conversions holds a whole cycle of the bench's input levels,
because the moving input pushes charge through the sampling capacitors and the trim
units on VCM, which a window with one step reads as current. In the third attempt
the cascodes are off and stack with the sinks, as they do in a static operating
point with PD high (1.74 uA).

What is left is the leakage of the devices themselves. It could only be cut with a
thick-oxide header on the drive's supply and by releasing the outputs from VCM,
which changes the drawn core and leaves the outputs undefined, so the row stays
unmet at fast_hot with its best figure. tt and slow_cold meet it about ten times
over.
