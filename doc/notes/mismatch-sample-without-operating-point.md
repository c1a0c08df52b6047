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
