# NMOS cascode out of saturation at full-scale output

The folding node was set by a fixed drop, 10 uA through a 21 kohm rppd resistor in
the bias generator. That drop does not follow the sink's vdsat, so the folding node
sat 0.19 V to 0.23 V above ground over the corners while the sinks needed 0.12 V to
0.18 V. With an output at 0.35 V, the NMOS cascode was left with 0.12 V to 0.16 V,
below its own vdsat of about 0.18 V at 105 C. The balanced gain read 88 to 90 dB at
105 C, but the gain with the outputs held at 0.75 V and 0.35 V fell to 84.05 dB at
fast_hot and 81.85 dB at ss, 1.14 V, 105 C with worst-case resistors.

The resistor is gone. VBNC now comes from a narrow diode at the cascode's length
(0.8 um by 1 um, 7.5 times the cascode's current density), so the folding node sits
one difference of two overdrives above ground and follows the sink's vdsat. Over
tt, slow_cold, fast_hot, ff at 1.14 V and 105 C, and ss at 1.14 V and 105 C, the
sinks kept 18 to 34 mV above vdsat (op bench, schematic). The full-scale gain at ss,
1.14 V and 105 C went from 81.85 dB to 83.46 dB, and fast_hot stayed at 84.0 dB.

At 105 C the sink and the cascode each need about 0.18 V at their present current
density, which is more than the 0.35 V output floor leaves for both. The rest of
the loss therefore needs wider sinks and cascodes, which would load booster_n with
more gate capacitance, so it was not done. The amp_ac bench prints the gain with the
outputs held 0.2 V from VCM both ways, and the project row dc_gain_fullscale bounds it
at 80 dB at every corner. The bench drives its source in series at the outputs, so its
figures, including the ones above, leave out the conductance of the switches that load
the outputs in P2 (the input gates of Cs and Cf and the output reset, which are off,
and the next stage's transmission gate). With that load counted the full-scale gain at
fast_hot is below 80 dB, so the row fails there, and a larger next-stage gate lowers it
further.
