# Output common mode of the stage in P2

## What was seen

In the stage bench the output common mode at the end of P2 sat 26 mV below VCM at tt
on the extracted core, 20 mV at slow_cold and 46 mV at fast_hot, while the
small-signal decks held it within 2.1 mV. The CMFB loop itself was settled: CMOUT sat
1.3 mV above VBN at the end of P2, so the OTA asked for the gate voltage that the
small-signal decks found. The error was in the charge that the refresh capacitors leave
on CMOUT each conversion.

## Cause

In steady state the refresh capacitors (Cref) must take away in P2 exactly the charge
that they bring from P1. Only the charge on their bottom plates (RBOT) reaches CMOUT, so
everything that moves charge onto RBOT while it is being isolated ends up as an offset
of the output common mode, divided by the 100 fF of both Cref. One femtocoulomb a
conversion is 10 mV.

We replaced one switch group at a time by an ideal switch in a scratch copy of the
schematic stage at tt and read the same figure.

| Change (schematic, tt) | output_cm_p2_error_mv |
|---|---|
| none | -20.1 |
| share switches RBOT to CMOUT ideal | +4.4 |
| refresh switches RBOT to VBN ideal | -48.8 |
| refresh switches RTOP to VCM ideal | -6.7 |
| share gates RTOP to the outputs ideal | -31.6 |
| output resets (CMFB or capacitor network) ideal | -20.0 |
| all ten CMFB switches ideal | -23.4 |
| next-stage gate ideal, or opened 1 ns later | -24.3, -23.6 |

The injections of the CMFB switches are large but cancel to a few mV. What is left is
the edge at the end of P2. The outputs jump by 60 to 140 mV in the 0.3 ns before the
share switches open, and through 1 um switches the refresh capacitors follow and carry
that jump into CMOUT. With injection-free 100 kohm bottom-plate switches the error at
fast_hot fell to -7.4 mV, and to -0.3 mV once the anchor was also a linear resistor. The
anchor's gates sit 1 V above its channel and leak 13 nA at fast_hot, and the half that
enters CMOUT must be removed by the refresh, which costs 7 mV.

## Fix

The bottom-plate switches are now 0.15 um wide, so that each holds Cref with a time
constant of a few ns. That is slow against the clock edges and still settles well within
a phase, and the refresh loop converges within the four warm-up conversions at every
corner (checked with 36 conversions). The anchor devices are 2.5 um long instead of
10 um, with a quarter of the gate leakage and still a real DC path.

Equal switches still left 12 to 16 mV on the extracted core, because the P2D wiring runs
over RBOT (1.1 fF against 0.35 fF of P1D wiring). The refresh switch was therefore made
3 um long and the share switch 1 um, so that their injections cancel that coupling.

| Stage bench, extracted core | tt | slow_cold | fast_hot |
|---|---|---|---|
| output_cm_p2_error_mv before | -26.2 | -19.6 | -46.1 |
| output_cm_p2_error_mv after | +1.8 | -7.9 | +6.6 |
| residue_error_mv before | 0.151 | 0.118 | 0.211 |
| residue_error_mv after | 0.126 | 0.102 | 0.162 |

The balance depends on the clock wiring next to RBOT. When the core's halves were
routed as mirror images, the same sizes read +14.8, +5.3 and +21.0 mV at tt, slow_cold
and fast_hot. We stepped the refresh switch's length on the new extraction, with the
share switch kept at 1 um.

| Refresh switch length | tt | slow_cold | fast_hot |
|---|---|---|---|
| 3.0 um | +14.8 | +5.3 | +21.0 |
| 2.4 um | +10.2 | +2.8 | +13.4 |
| 2.0 um | +7.1 | +1.2 | +8.4 |
| 1.6 um | +4.1 | -2.3 | +3.4 |

The refresh switch is now 1.6 um long. Any change of the routing around the refresh
capacitors must be followed by the stage bench at the three corners (project row
output_cm_p2).
