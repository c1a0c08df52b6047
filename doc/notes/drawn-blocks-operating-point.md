# Mismatch seeds without an operating point with the drawn blocks extracted

## What was seen

With all five blocks extracted in the models configuration, the CI run of 11c3c21
lost four rows to runs that found no operating point: the stage bench at tt seed 5
(output_cm_p2_mismatch), psrr at tt seed 3 (psrr_mismatch), and the trim bench at
seed 5 at every corner (gain_error, trim_repeats, trim_verified), where ngspice
reported a singular matrix at nodes of both comparator ladders and the run wrote no
data. The model bench failed in the same run for another reason, its own warm-up,
which is fixed.

## Cause

Not found. The stage bench at tt and seeds 1 to 5 told the blocks apart:

| Blocks extracted besides the core and the network | Seeds without an operating point |
|---|---|
| none (comparator, bias generator and drivers from their schematics) | 0 of 5 |
| drivers | 0 of 5 |
| bias generator and drivers | 3 of 5 |
| comparator, bias generator and drivers | 1 of 5 |
| comparator and drivers, seeds 1 to 8 | 7 of 8 |

psrr at tt and eight seeds found no operating point in all eight runs with the
comparators and the drivers extracted, and in none with the three blocks from their
schematics.

Extracting a block reorders the devices, so each seed draws a different mismatch
sample, and which sample fails moves with any edit, as the design note "Mismatch
sample with no operating point" found for the floating plates. With the drawn
blocks the failures are more frequent, and no one block accounts for them.

## Fix

None yet. The models configuration simulates the comparators, the bias generator
and the drivers from their schematics, which no longer carry wire estimates, with
the core and the network extracted, as before these three were drawn. Their own
configurations hold function and startup on their extractions at every corner. A
starting point that converges for every seed with all five blocks extracted is
still open, and so is the planted fault of the trim flip gate and of the VCMX
divider on a drawn block, whose patches change the schematic but not the layout.
