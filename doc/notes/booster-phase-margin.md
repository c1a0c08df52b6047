# Booster_n loop phase margin of 38 degrees

## What was seen

To raise its gain, booster_n was given a 20 uA input pair over a 2.5 uA output
branch. The booster loop, broken at its port pair and measured by Middlebrook's
double injection, then had 38 to 47 degrees of phase margin at 110 to 180 MHz.

## Cause

At 2.5 uA the booster's own NMOS cascode has about 50 uS, and it drives a folding
node of about 60 fF (sink, input-pair drain and its own source). That pole sat near
130 MHz, inside the loop bandwidth.

## Fix

The output branch carries 5 uA again (two cascode fingers, 100 uS), the input pair
is 12/0.3 um so that its drain is lighter, and each output of both boosters carries
30 fF of MIM. The booster loops now have 61 to 69 degrees at 75 to 160 MHz, and the
booster gains are 46 dB (booster_n) and 50 dB (booster_p) at fast_hot.
