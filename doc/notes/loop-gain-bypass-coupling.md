# Loop gain read low below 100 kHz at the output joins

## What was seen

At tt, the stb bench read the amplify loop gain as 66.7 dB at 1 kHz by Tian's method at
the output joins, with its pole near 20 kHz. Voltage injection at the input pair's gates
read 84.3 dB at 1 kHz, with the pole near 2 kHz. Both agreed within 0.5 dB from 1 MHz up.
On the schematic core both read 83.5 dB at 1 kHz.

## Cause

The extracted core couples OUTN to XN through 0.46 fF of wiring, and OUTN to XP through
0.06 fF, with nothing matching on OUTP. This is about 0.2 fF of differential feedback from
the outputs to the input pair inside the cell, so it bypasses every join that a bench can
place outside the cell. With 93.5 dB of open-loop gain it closes a loop of its own of
about 17 dB, which stays closed in both runs at the output joins, and the method reads
the outer loop divided by that loop's return difference. The method itself was sound. The
injected current went almost wholly into the driving side (3e-5 of it into the load at
1 kHz), and with the two couplings taken out of a copy of the extracted netlist, the
output joins read 83.6 dB at 1 kHz.

The loop gain that sets the stage's static error is that of both loops together, and
0.2 fF beside 490 fF of Cf hardly changes it. Voltage injection at the input pins reads
it, because every return path then lands on the summing-node side of the source.

## Fix

sim/amplify.sp joins each summing node to its input pin through a zero-volt source, and
stb.sp reads the amplify loop gain at 1 kHz there (loop_gain_amplify_1k_db). The pins' own
capacitance lifts that reading by about 0.5 dB, the gap between the two readings from 1 MHz
to 30 MHz, so the crossover and the margin still come from the output joins, where the
coupled loop has fallen far below unity. tests/cases/stb_bypass.sp is a loop with 1 fF
from the driver's output to its own input, which the output joins read 57 dB low and the
input pins read within 0.03 dB.

After the core's halves were routed as mirror images, OUTP couples 0.38 fF to XP and
OUTN 0.41 fF to XN. The inner loop is then a differential one, and the output joins read
61.5 dB at 1 kHz against 84.3 dB at the input pins (stb at tt, CI run of 01cc126).
