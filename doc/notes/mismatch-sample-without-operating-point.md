# Mismatch sample with no operating point

## What was seen

The psrr bench ran at typical and at eight mismatch seeds. Seed 6 stopped before
its first time step: gmin stepping, source stepping and the transient operating
point all failed ("timestep too small"), so the row psrr_mismatch had no value.

## Cause

The transient benches forced the outputs and the next-stage load plates with
.ic. With those nodes held, the solver had to find the bias generator, both
boosters and the common-mode loops around a fixed output, and for seed 6 it
found no solution. The same deck with the nodes left free converged at once.

## Fix

The fixture now gives the same values as a .nodeset, a starting guess that the
solver lets go of. The first four conversions of every transient bench are
discarded as before, so the held plates settle from wherever the operating
point leaves them.

That was not enough once the trim bench held its code at slow_cold: seven of
the eight mismatch samples again found no operating point. A .nodeset on the
summing nodes, the CMFB control node or the comparators' output latches did not
help. The floating plates and the summing nodes have no DC path but gmin, and
which sample fails changes with any small edit. With `rshunt=1e12`, 1 Tohm from
every node to ground, the failing samples converge, but one typical sample that
converged before then failed. The trim bench therefore repeats a run that found
no operating point once with the shunt, and says so in its log. A held 0.5 pF
plate moves by less than 0.1 uV in a conversion through 1 Tohm, far below the
gate leakage that the models already carry. The small-signal decks in
sim/amplify.sp had the same trouble at slow_cold and take a .nodeset of their
own. A starting point that converges for every sample is still open.

## The floating plates

A deck with no guess and no shunt, which ran only an operating point in P1,
failed for six of eight seeds at slow_cold (the extracted core and the schematic
alike). Shunts of 1 Tohm on chosen groups of nodes told the groups apart. On the
comparators' output latches, or on the amplifier's loop ports, summing nodes and
cascode nodes, they did not help. On the four next-stage plates alone, every
sample converged.

In P1 the next-stage load had both its gate and its bottom-plate switch open, so
its two plates on each side hung on the leakage of off devices, which at -40 C is
far below gmin. A real next stage is in its amplify phase during our P1, and its
own switches hold those plates. The fixture now takes each plate to the next
stage's common level through an NMOS switch on P1, and its .nodeset is gone. With
no guess and no shunt, the operating point converged by gmin stepping for every
seed at tt, slow_cold and fast_hot, and at the three corners without mismatch.

The comparators' NOR latches still hold either decision in P1, so the operating
point picks one of two states. That is harmless, because the DAC decode is gated
by P2 and each comparator overwrites its latch when P1 falls. The trim bench keeps
its repeat with the shunt as a fallback and prints how many runs needed it.
