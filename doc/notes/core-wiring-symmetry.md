# Unequal wiring on the two halves of the drawn core

## What was seen

The extracted avemdac_amp carried more wiring on its P nets than on its N nets,
and OUTN alone coupled to the sink bias line. Supply rejection fell from 60.8 dB
(psrr bench, input 0.25 V, schematic core, slow_cold) to 57.6 dB, and from 57.7 to
55.3 dB at the worst mismatch seed.

| Net pair | Wiring before (fF) | Wiring now (fF) |
|---|---|---|
| OUTP / OUTN | 87.6 / 59.2 | 68.1 / 68.8 |
| FOLDP / FOLDN | 93.6 / 67.0 | 77.4 / 78.4 |
| TOPP / TOPN | 77.1 / 60.4 | 58.4 / 59.4 |
| NGATEP / NGATEN | 32.5 / 25.7 | 31.6 / 32.1 |
| PGATEP / PGATEN | 22.9 / 18.4 | 22.3 / 22.6 |
| BNOUTP / BNOUTN | 22.4 / 26.1 | 21.3 / 21.4 |
| BPOUTP / BPOUTN | 20.5 / 18.8 | 17.7 / 17.7 |
| XP / XN | 7.3 / 8.4 | 8.4 / 8.6 |

OUTN to VBN was 10.8 fF against 0.7 fF on OUTP. It is now 0.4 fF on each.

## Cause

The router knew nothing of pairs. Tracks were stacked in the order in which the
stubs of a channel appeared from left to right, and each spine took the first free
pitch near the mean of its stubs, longest net first. OUTP's spine so landed
between the VDD and VSS spines and OUTN's beside VBN's, over 230 um. In the
interdigitated rows (P N N P) the P pieces are the outer ones, so the P track was
70 um long and the N track 21 um.

## Fix

The P net is routed on the left of the axis and its N net as the mirror image on
the right. Where the P stubs of a channel all lie left of the axis and the N
stubs right of it, the two nets share one track, half each. A pair with stubs on
both sides gets two tracks of the same length across the channel. Every spine of
a P net at -x has its N net at +x, and a net that is its own mirror image takes
the axis or both sides. Signal spines are placed first and keep a free pitch from
every other spine, and bias tracks are separated from signal tracks by a supply
track. tests/test_core_symmetry.py holds each pair to 5% or 2 fF in total and in
its coupling to every shared net.

## What went wrong on the way

The first mirrored version put the two whole-width tracks of a pair next to each
other, with 27 fF between FOLDP and FOLDN. With VSS shields between and around
them, each folding node carried 115 fF, and the booster_n loop margin fell to 62.0
degrees at tt and 60.8 degrees at slow_cold. A free track on each side of the pair
tracks, with a shield beyond it, keeps the same symmetry at 77 to 78 fF, and the
margin is 63.1 and 61.9 degrees. This cost 17 um of height over the shielded
version.

With that netlist the gain bench (amp_ac) found no operating point at slow_cold in
its swing-low step. Source stepping met a singular matrix at a node of a bias
resistor, and the transient operating point then failed. The same netlist with
its devices in another order, or without its wiring capacitors, gave identical
figures at every step. layout/merge_fingers.py now writes the merged devices
sorted by their nets, so that the order no longer follows Magic's. The bench
itself is still sensitive to device order at slow_cold.
