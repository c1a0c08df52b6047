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
     | 85 x 140   |        110 x 307                     |  85 x 140        |
 440 +------------+        (mirror axis x = 150)         +------------------+
     | bias       |                                      |  VCM and VREF    |
     | 85 x 120   |                                      |  decoupling      |
 283 +------------+--------+-------XP--XN-------+--------+------------------+
     |                     avemdac_capnet                                   |
     |                     282 x 152, mirrored about x = 150                |
 125 +----------------------------------------------------------------------+
     | VREFP, VCM, VREFN straps, TopMetal1, 6 um each                       |
 100 +----------------------------------------------------------------------+
     |                     avemdac_drive 282 x 60                           |
  30 +----------------------------------------------------------------------+
     | VSS strap, TopMetal2, 10 um; phase, trim, PD, DH, DL pins below      |
   0 +----------------------------------------------------------------------+
     0                                                                    300 x
```

## Blocks

| Block | Size (um) | Place (lower left) | Ports on the edge that faces |
|---|---|---|---|
| avemdac_capnet | 282.2 x 151.7, drawn | (9, 125) | XP, XN on the top edge at the axis, to the core; switch gates on the bottom edge, to the drivers; INP, INN, OUTP, OUTN on the side edges |
| avemdac_amp | 110.1 x 306.9, drawn | (95, 290) | XP, XN at the bottom, OUTP, OUTN down each side to the network, bias and cascode-gate nets on the left edge, P1D, P1DB, P2D, P2DB at the bottom outer corners |
| avemdac_comparator, twice | 85 x 140, estimate | (5, 445) and (210, 445) | INP, INN and the reference ends on the outer edge, CLK, PD, PDB and Q on the bottom edge |
| avemdac_bias | 85 x 120, estimate | (5, 290) | VBP, VBPC, VBN, VBNC, CMC and GNP to GPN on the right edge, to the core; VCMX and IBIAS on the bottom edge |
| avemdac_drive | 282 x 60, estimate | (9, 35) | every line to the network on the top edge, in the order of the network's switch columns; P1, P1E, P2, TRIM0 to TRIM5, PD, DH, DL on the bottom edge; CLKC, PD and PDB at the left and right ends |

The sizes of the comparators, the bias generator and the drivers are estimates
until they are drawn. Each drawn block replaces its row here with its real size.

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
