# Held residue corrupted by the next-stage load

## What was seen

With an ideal stand-in for the stage (behavioural sources, used once to check the
bench mechanics and never committed), the stage bench read a held residue 1.3 mV
low at full scale and 0.23 mV low at 0.1 V, although the stand-in's output was
exact. Read at 99 ns, after P2 had also opened the load's transmission gate, the
error was 6.6 mV: the P-side plates floated up to 1.29 V.

## Cause

The load's bottom-plate switch (8/0.5 um) releases its channel charge when P2E
falls. That charge splits between the 25 ohm next-stage common mode and the path
through the capacitor and the transmission gate, whose resistance depends on the
signal, so the held charge picked up a signal-dependent error. Later, the gate's
own edge lifted the floating plates until the PMOS drain junction conducted.

## Fix

The bottom-plate switch is now 2/0.13 um (VGS is 0.9 V there, so a short device
conducts well) and the gate 10/0.3 um plus 20/0.3 um. Every bench reads the held
residue at 97.5 ns, after P2E and before P2 falls. The stand-in's error dropped to
4 uV.
