# Supply-rejection step on the drawn capacitor network

## What was seen

With the capacitor network taken from its extraction, the psrr bench (input 0.25 V)
at its 0.5 ns step gave 65.49 dB at slow_cold against 66.27 dB at 0.1 ns. That is a
move of 0.78 dB, where the project's rule allows 0.5 dB, 1% of the 50 dB limit. At
tt the same pair gave 69.91 and 69.83 dB. On the schematic network of the same
morning the slow_cold pair had moved by 1.07 dB.

| Step at slow_cold | rejection_db | CPU s |
|---|---|---|
| 0.05 ns | 66.51 | 660 |
| 0.1 ns | 66.27 | 434 |
| 0.25 ns | 66.18 | 302 |
| 0.5 ns | 65.49 | 268 |
| 0.5 ns with trtol=1 | 66.37 | 414 |

## Cause

The tone in the held residue is about 5 uV peak at slow_cold. Between two steps,
single samples differ by up to 3 uV, and the difference repeats every ten
conversions, with the supply's phase. The error of the switch edges thus depends
on where the supply stands, and it lands in the tone's bin. The 0.1 ns run is
itself 0.25 dB from the 0.05 ns run.

## Fix

The bench runs at 0.25 ns, which holds at slow_cold and costs 13% more there than
0.5 ns. A tighter truncation tolerance at 0.5 ns holds too, but costs as much as a
0.1 ns run. KLU pays for the shorter step: it ran the bench 22% faster at slow_cold
and 19% at tt, with one sample line moved in its last digit and the rejection
within 0.001 dB. The bench also keeps two warm-up conversions instead of four. A
record from conversion 2 gave the rejection of one from conversion 4 within
0.03 dB at tt and slow_cold, at every step that was run.
