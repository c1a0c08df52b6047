# A dead trim group hides in the span

## What was seen

The first planted fault for the trim rows tied the NAND input of group 3's flip
gates (XTA3N) to VSS, so that its eight units sample with Cf in P1 but never flip
with it in P2. We expected code 63 to act like code 55 and read about -0.87% from
code 32. The trim_span bench at tt read -0.956%, only 0.014% inside the -0.97%
that the row holds.

## Cause

A unit whose flip gate never opens is not simply missing. Its bottom plate floats
in P2 on the junctions of its six switches, so the group hangs on node T as a
small series capacitance in place of its full 32 fF. Every other unit's step is
d = Cc Cu / (Cc + 63 Cu + Cp,T), and the smaller total on T raises that step for
the 55 units that still flip. The span loses far less than the eight units that
were cut.

## Fix

The planted fault takes group 4 (XTA4N, sixteen units), a slip of the same kind.
The span at code 63 then reads -0.912% at tt, 0.058% inside the row. The rows
themselves are unchanged. The faulted stage was run only through the trim_span
bench, so how the gain_error row and the verify step see a dead group was not
measured.
