# avemdac floorplan

The macro stacks its blocks about one vertical axis, the mirror axis of the
amplifier core and of the capacitor network. The network sits in the middle with
its summing nodes leaving its top edge, the core sits straight above it on the
same axis, and the drivers sit below the network, so the clock and switch lines
enter the network from the bottom and never come near XP and XN. The comparators
and the bias generator take the two columns beside the core.

```
 y (um)
 610 +----------------------------------------------------------------------+
     | VDD strap, TopMetal2, 10 um                                          |
 590 +------------+                                      +------------------+
     | comparator |                                      |                  |
     | high       |        avemdac_amp                   |  comparator low  |
     | 69 x 135   |        110 x 307                     |  69 x 135        |
 440 +------------+        (mirror axis x = 150)         +------------------+
     | bias       |                                      |  VCM and VREF    |
     | 84 x 138   |                                      |  decoupling      |
 283 +------------+--------+-------XP--XN-------+--------+------------------+
     |                     avemdac_capnet                                   |
     |                     282 x 152, mirrored about x = 150                |
 125 +----------------------------------------------------------------------+
     | VREFP, VCM, VREFN straps, TopMetal1, 6 um each                       |
 100 +----------------------------------------------------------------------+
     |                     avemdac_drive 265 x 54                           |
  30 +----------------------------------------------------------------------+
     | VSS strap, TopMetal2, 10 um; phase, trim, PD, DH, DL pins below      |
   0 +----------------------------------------------------------------------+
     0                                                                    300 x
```

## Blocks

| Block | Size (um) | Place (lower left) | Ports on the edge that faces |
|---|---|---|---|
| avemdac_capnet | 282.2 x 152.5, drawn | (9, 125) | XP, XN on the top edge at the axis, to the core; switch gates on the bottom edge, to the drivers; INP, INN, OUTP, OUTN on the side edges |
| avemdac_amp | 110.1 x 306.9, drawn | (95, 290) | XP, XN at the bottom, OUTP, OUTN down each side to the network, bias and cascode-gate nets on the left edge, P1D, P1DB, P2D, P2DB at the bottom outer corners |
| avemdac_comparator, twice | 69.0 x 134.7, drawn | (5, 445) and (226, 445), the second one mirrored | INP, INN, VREFP and VREFN on the outer edge, CLK, PD, PDB, Q and QB on the bottom edge |
| avemdac_bias | 83.9 x 138.2, drawn | (5, 290) | VBP, VBPC, VBN, VBNC, CMC and GNP to GPN on the right edge, each beside a VDD or VSS track, to the core; VCMX, IBIAS, PD and PDB on the bottom edge |
| avemdac_drive | 265.5 x 54.1, drawn | (17, 40) | every line to the network on the top edge, in the left-to-right order of the network's switch columns (TZB0 TZ0 TAB0 TA0 TSB0 TS0 for bit 0 to bit 5, then P2DB P1ED P1DB SZB SNB P2D SPB P1D SZ SN SP); P1, P1E, P2, TRIM0 to TRIM5, PD, DH, DL on the bottom edge; CLKC at the left end and PDB at the right end |

Every block is now drawn at the size given. The drivers' lines keep the network's
order but not its spacing (the network's inputs span about 126 um, the drivers'
outputs 248 um), so they jog once between the two blocks. The bias generator came
out taller than planned and ends at y = 428, below the high comparator.

## Nets between the blocks

| Net | From | To | Route |
|---|---|---|---|
| XP, XN | capnet top edge | amp bottom edge | straight up, about 7 um, one metal, mirrored about the axis, VSS shields on both sides |
| OUTP, OUTN | amp sides | capnet side edges, next stage | down each side of the core, mirrored, clear of XP and XN |
| P1D, P1DB, P1ED, P2D, P2DB, SP to SNB, TS, TA, TZ lines | drive top edge | capnet bottom edge | straight up across the reference straps on Metal2 and Metal3 |
| P1D, P1DB, P2D, P2DB to the core | drive ends | amp bottom corners | up the outer sides of the network, outside OUTP and OUTN |
| CLKC, DH, DL, PD, PDB | drive ends | comparators | up the outer edges of the macro, away from the network's summing nodes |
| VBP, VBPC, VBN, VBNC, CMC, GNP, GNN, GPP, GPN | bias right edge | amp left edge | side by side, each with a supply track beside it, as inside the core |
| VCMX | bias bottom edge | capnet top edge | one track down to the network's summing-node switch row |
| VREFP, VREFN, VCM | straps between drive and network | capnet DAC switches, comparator ladders, CMFB | wide straps, 6 um, risers up each side to the comparators and the core |
| VDD, VSS | top and bottom straps | every block | 10 um straps with risers every 50 um |

The summing nodes cross no line at all. The clock lines to the comparators run up
the outer edges, which keeps them at least 60 um from XP and XN, and each line that
enters the network does so from the bottom, where the switches sit.
