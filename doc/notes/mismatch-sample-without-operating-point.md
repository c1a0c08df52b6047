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
