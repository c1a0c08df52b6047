# Drawing the drivers

## Floorplan

layout/avemdac_drive.py places the gates of avemdac_drive in one row from left to
right, each gate's NMOS devices in the lower row and its PMOS devices above them in
an N-well row that is mirrored, so that the gates and drains of both rows face one
channel of Metal3 tracks between them. A source off the rail (a stack node) climbs
the gap left of its device on Metal2. NMOS stubs reach the tracks on Metal2 and PMOS
stubs on Metal4, so the two rows never share a stub column. The VSS rail is the lower
side of a substrate guard ring around the block, and the VDD rail lies on an N-well
tie strip above the PMOS row.

The lines to the capacitor network leave the top edge on Metal4 in the order of the
network's switch columns, and the phase, trim, PD, DH and DL inputs leave the bottom
edge on Metal4. CLKC leaves the left end and PDB the right end on their Metal3 tracks.

## Failures met and fixed

The first layout failed LU.a (P+ Activ in the N-well at most 20 um from a well tie)
at the far end of the PD device of XTS5N, which is 20 um wide in one finger and
reaches about 22 um from the rail's tie. A second N-well tie strip now runs under the
PMOS row, joined to the rail at both ends of the well, and the schematic keeps its
finger count.
