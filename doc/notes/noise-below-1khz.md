# Noise below 1 kHz in the static amplify deck

## What was seen

At tt and 105 C the noise bench read 185.3 uV integrated from 1 kHz and 196.0 uV from
100 Hz. Between 100 Hz and 1 kHz the differential output density fell from 12.5 uV/rtHz
to 1.72 uV/rtHz, 7.2 times, where flicker noise alone would fall 3.2 times. The DC-path
inductors of the amplify configuration were suspected.

## Cause

The DC paths are not the cause. Every one of them is noiseless (inductors, controlled
sources and resistors with noisy=0), and with the three inductors made 100 times larger
the density at 100 Hz moved by 0.49% and at 1 kHz by less than 0.01%. Their corner, where
the Cf inductors resonate with Cf, is near 7 Hz.

The density per generator shows what is there instead. Below 1 kHz the largest
contributors are the gate-current noise (igs and igd) of the input pair XM0 and XM24. It
is white current into the summing nodes, which the static deck integrates on their
capacitance, so at the outputs it falls as 1/f (10.2 times from 100 Hz to 1 kHz). The
pair's flicker noise falls 3.3 times over the same decade and takes over above 1 kHz. In
the stage the summing nodes are reset in every P1, so the gate current's noise is
integrated over one amplify phase only, and .noise of the static phase over-reads it below
the conversion rate.

## Fix

The integral keeps its lower bound of 1 kHz, which is the first bin of a record of 10,000
conversions (1 ms at 10 MS/s). That record is longer than the 4096 conversions of the SNDR
test, whose first bin is 2.44 kHz, and noise slower than a record reads as offset in it.
The bench prints the figure from 100 Hz beside the row's (input_noise_from_100hz_uv), and
prints dc_path_change_100hz_pct, the change in the 100 Hz density when the DC-path
inductors are made 100 times larger, so a DC path that strays into the band shows.
