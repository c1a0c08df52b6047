# Drawing the comparator

## Floorplan

layout/avemdac_comparator.py draws the ladder as one row of ten rppd units along the
outer edge, eight ladder units between two dummies tied to VSS. LADDERTOP and VREFN
sit at the bottom ends, where the power-down transmission gate sits under the VREFP
end, and the taps sit at the top ends, beside the two tap capacitors. The latch lies
in a substrate ring next to the ladder, in four rows mirrored about its own axis: the
tail with the output buffers and the NOR latch, the input pairs, the NMOS cross-coupled
pair, and the PMOS row. The input row holds XM4, XM3, XM2 and XM1 outwards from the
axis, each split in two halves mirrored about it, with a dummy at each end. CLK comes
up outside the ring on the side away from the ladder and the tap lines. The VSS and VDD
straps run along the bottom edge on Metal5. The two 26 um tap capacitors are stacked
1.8 um apart: their Metal5 bottom plates reach 0.6 um past the MIM, and two plates
wider than 10 um that face each other over more than 10 um keep 0.6 um (M5.f).

## Extracted wiring

| Net pair | Wiring (fF) | Coupling to CLK (fF) |
|---|---|---|
| DN, DP | 16.8, 16.8 | 0.02, 0.02 |
| XL, XR | 18.5, 18.4 | 0.24, 0.23 |
| TAPHI, TAPLO | 32.7, 34.8 | 0.002, 0.000 |

The tap figures include the top-plate share of the 26 um capacitors.

## Failures met and fixed

The tap capacitors first stood 1.6 um apart, which left 0.4 um between their bottom
plates and broke M5.f. The kit's deck passed it; tests/test_drawn_rules.py checks the
rule on every metal up to Metal5.

The first extraction gave XL 12.9 fF against XR 12.0 fF and DN 15.3 fF against DP
14.1 fF, with 1.6 fF from CLK to XL but only 0.8 fF to XR. The whole tracks of a pair
spanned only their own stubs, so DN, which reaches the outer halves of XM1, had the
longer track. CLK also ran on the track next to XL. Each pair's whole tracks now take
the span of both nets, XL and XR lie between two supply tracks in both channels, and
CLK has a supply track between it and the latch nodes.
