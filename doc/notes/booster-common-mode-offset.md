# Booster outputs away from VBNC and VBPC

## What was seen

With the first boosters, booster_p held its outputs 60 mV below VBPC at tt, and
booster_n sat 64 mV above VBNC in an earlier build. The PMOS cascode sources and the
folding node moved by the same amount.

## Cause

The booster tails had no cascode and sat at 0.5 to 0.6 V of drain voltage, while the
replicas that set them sat at 0.2 V, so a tail carried up to 28% more than its share.
The common-mode loop controlled only a quarter of each output branch, and that share
ran out of range before it could balance the difference. The differential-difference
pairs also had one drain on a diode and the other on the supply, which added an
offset of its own.

## Fix

Each booster tail has a cascode on VBPC or VBNC, every current source is built from
whole replica fingers, the loop controls half of each branch, and both drains of
each sensing pair see a diode. The booster outputs now lie within 5 mV of their
references at tt and within 15 mV at slow_cold and fast_hot.
