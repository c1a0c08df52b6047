# Comparator ladders loading the DAC reference

Each comparator's reference ladder ran between VREFP and VREFN at about 8 uA. The
two ladders together drew 16.7 uA through the 25 ohm output resistance of each
reference line, so VREFP - VREFN was 0.83 mV short while the DAC used it. The
stage bench showed a residue error of +0.82 mV at D = +1 and -0.82 mV at D = -1 at
every corner, with almost nothing at D = 0.

A DAC step that is 0.2% short leaves a step of about half a converter LSB at every
segment boundary. Digital correction does not remove it, and neither does the gain
trim, which is fitted inside one segment.

The ladder units went from 6 kohm (rppd 1 um by 23 um) to about 58 kohm (rppd 0.5 um
by 115 um), so each ladder draws 0.8 to 0.93 uA. The 1 pF tap capacitors stay, and
the taps now recover from kickback with a time constant of about one conversion.
The stage bench prints the DAC step error, half the difference of the mean residue
errors at D = +1 and D = -1. At tt it went from 0.83 mV to 0.077 mV, and the
comparator thresholds read 98.2 mV at tt and 97.0 mV at slow_cold.
