# Drawing the capacitor network

## Floorplan

layout/avemdac_capnet.py draws the P side left of the axis and mirrors it for the N
side. The Cs and Cf array sits next to the axis, then Cc, then the trim array. Below
them lie the NMOS row and the PMOS row, each with a channel of Metal3 tracks above and
below it and Metal4 spines between the channels. The summing-node switches sit in a
short strip above the Cs and Cf array, where XP and XN leave the top edge on
TopMetal2 between VSS shields. No clock or control track reaches XP or XN.

The NMOS row lies in a substrate ring: a tie strip along its bottom, one along its
top below its upper channel and one up each end. The input switches XMninsp and
XMninfp are single 20 um fingers, and their far ends lie 21.4 um from the bottom
strip, past the 20 um of rule LU.b; the top strip brings them within 1.35 um of a
tie. The ring makes the network 0.8 um taller.

The dummy units of both arrays have their plates on VSS. The Cs and Cf dummies carry
only a 2 um TopMetal1 strap along the ring instead of a full top plate, so the ring's
TopMetal1 stays about 5 um from the summing node's. The trim array is 7 rows of 9
units, each group point-symmetric about the centre unit, which is group 0. Node T is a
TopMetal1 strap along each row and one down a column, and it reaches Cc's bottom plate
on TopMetal2. The trim bottom plates are collected by Metal4 lanes that run down the
columns.

## Extracted wiring

Magic gives a lone 1.58 um cmim 0.13 fF from top to bottom plate and 0.24 fF from top
plate to substrate, and a lone 9.075 um cmim 0.66 fF and 1.26 fF. Most of the wiring
on XP (22 fF) and on T (36 fF, of which 19 fF goes to the trim bottom plates) is that
share of the units. The riser of XP with its switch adds about 4 fF and the bridge to
Cc about 2 fF; the TopMetal2 shields add 0.4 fF.

The bsp and bfp tracks first ran side by side, with 20 fF between the two nets. The
trim plate tracks now run between them, and the gap between Cs and Cf bottom plates is
1 um instead of 0.5 um, which brought bsp from 101 to 90 fF and bfp from 72 to 62 fF.

## Failures met and fixed

The units of 9.075 um put their centres on a 2.5 nm grid, and every via and strap
placed at a centre failed the 5 nm grid rule. The script now snaps every coordinate
that it draws.

A Metal4 line from the strip's substrate tie ended on the centre of its Via4 and
failed V4.c1 (endcap enclosure). It now runs 0.2 um past the via.

The ring straps were first drawn from unit centre to unit centre. Where two straps
meet at a corner of the ring, the quarter square outside both left a notch, which
failed TM1.a (1.64 um minimum width). Each strap now runs half its width past both
centres.

The kit's 1.58 um cmim draws a TopMetal1 top plate of 1.26 um, under TM1.a's
minimum. It passes only inside a wider strap, so the T straps and the ring strap of
the trim array are 1.64 and 1.70 um wide and overhang the MIM by 0.03 and 0.06 um,
which the kit's MIM.e rule accepts.

LVS refused the schematic while it held the wire-estimate capacitors, since ideal
elements cannot be drawn. They left the subcircuit in the same change as the layout.

With ties along the bottom of the NMOS row only, the far 1.35 um of each 20 um
input switch lay more than 20 um from a tie (LU.b). The kit's deck passed it, since
it passes a whole region once any part of it is near a tie; tests/test_drawn_rules.py
holds every part to the rule. The row now sits in a substrate ring.

The first extraction, with one TopMetal1 sheet over all the trim units as node T, gave
48 fF of wiring on T, of which 23 fF went to the trim bottom plates and 17 fF to VSS.
Straps along the rows, the reset switch's gate track moved away from its drain stub
and a narrow bottom-plate strip to Cc brought it to 36 fF.
