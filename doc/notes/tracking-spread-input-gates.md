# Tracking distortion from the input gates at slow_cold

## What was seen

The tracking bench read a third harmonic of -67.5 dBc (referred to 1 MHz) at
slow_cold, against -77.4 dBc at tt. The tracking time constant of Cs plus Cf
went from 0.54 ns at 0.35 V to 0.89 ns at 0.60 V and back to 0.68 ns at 0.75 V,
a spread of 0.35 ns. The switch bench showed the same peak in the input gates,
which read 275 ohm at 0.35 V and 633 ohm at 0.60 V.

## Cause

At slow_cold and 1.14 V both devices of a gate are within about 0.1 V of
threshold from 0.55 to 0.65 V, so the resistance peaks at mid-scale. Only the
even part of that peak survives the differential input, and it gives the third
harmonic. Two things made the peak worse than the device sweep predicts.

- The NMOS (10 um) was drawn as four 2.5 um fingers. Narrow fingers have a higher
  threshold than the 10 um device of the sweep. A 25/0.5 um NMOS at 0.60 V reads
  280 ohm as one finger and 528 ohm as ten fingers at slow_cold.
- The PMOS was at 0.5 um, although its threshold at 0.3 um is only 16 mV higher,
  so it carried a larger gate area and more parasitic capacitance on the bottom
  plate for the same conductance.

The DAC gates that share the bottom plate of Cs were not the cause. Taking them
off moved the spread by 0.02 ns only.

## Fix

Each input gate is now a 20/0.5 um NMOS in one finger and a 72/0.3 um PMOS in
16 fingers (4.5 um each, narrow fingers help the PMOS). The gate area on the
input is about the same as before (31.6 um2 against 32 um2 per gate). P1D
carries twice the NMOS gate area, so its driver XP1T was doubled to keep a
0.15 ns fall at slow_cold.

| Corner | h3 at 1 MHz (dBc) | Time constant (ns) | Spread (ns) |
|---|---|---|---|
| tt | -85.0 | 0.33 to 0.39 | 0.06 |
| slow_cold | -79.5 | 0.45 to 0.58 | 0.14 |
| fast_hot | -90.2 | 0.30 to 0.33 | 0.03 |

A run at slow_cold with one cycle in 64 conversions (156 kHz) read -95.5 dBc,
16.8 dB below the 1.09 MHz figure against 16.9 dB expected from the input slope.
The harmonic therefore comes from tracking and not from the way the bench reads
the held charge, and referring it to 1 MHz in proportion to frequency holds.
