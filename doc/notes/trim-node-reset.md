# Slow trim node reset

## What was seen

At slow_cold the switch bench gave a tracking time constant of 1.7 to 2.1 ns for
the trim units, above the 2 ns that every sampling path is held to. The units'
own gates contributed only about 0.25 ns of it.

## Cause

The trim node T is reset to VCMX through XMtresp and XMtresn (0.5/0.13 um). At
slow_cold that device has 5.2 kohm, and T carries about 0.28 pF (Cc, the 63
units and its wiring), so T itself lagged the input by about 1.5 ns while the
units sampled.

## Fix

The reset device is 2/0.13 um (1 kohm at slow_cold). The trim units now track
within 0.96 ns at slow_cold, 0.59 ns at tt and 0.48 ns at fast_hot. Its drain
adds about 1 fF to T, well inside the 10 fF estimate for Cp,T with which Cc is
sized. The units still show a spread of 0.38 ns at slow_cold, because their
NMOS devices are narrow. That spread is left as it is, because T reaches the
summing node only through Cc, so the units' share of the held charge is at most
about 2% and their spread amounts to less than 0.01 ns on the whole.
