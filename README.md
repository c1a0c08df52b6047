# avemdac

avemdac is the first stage of a 10-bit, 10 MS/s pipeline ADC: a 1.5-bit
multiplying DAC on IHP SG13G2, built from sg13_lv transistors and cap_cmim
capacitors on one 1.2 V supply (1.14 to 1.26 V, -40 to 105 C). It samples a
0.8 Vpp differential input, decides D = -1, 0 or +1 with two comparators at
-100 mV and +100 mV, and hands the next stage the residue

    Vres = 2 Vin - D Vref,    Vref = VREFP - VREFN = 0.4 V

Its amplifier is a PMOS-input folded cascode whose NMOS and PMOS cascodes are
gain-boosted, so one stage gives the DC gain of a multi-stage amplifier with the
speed of a single pole. The interstage gain is trimmed in production through a
6-bit capacitor array behind Cf, and the tester's procedure is part of the IP.

```
                  P1 P1E P2                       TRIM[5:0]
                      |                               |
 INP,INN --+--> avemdac_capnet --- XP,XN --->  avemdac_amp  ---> OUTP,OUTN ---> next stage
           |    Cs, Cf, trim array, TGs,     ota, booster_n, booster_p, cmfb
           |    bottom-plate and DAC switches        ^ VBP VBPC VBN VBNC VCM
           |             ^ SP SZ SN                  |
           |             |                      avemdac_bias <--- IBIAS (10 uA)
           +--> avemdac_comparator x2 -- DH,DL --> avemdac_drive ---> DH, DL out
                (own ladder at VCM +- Vref/8)     (phase buffers, decode, drivers)
```

All five blocks are drawn: the amplifier core avemdac_amp, the capacitor network
avemdac_capnet, the comparator avemdac_comparator (used twice), the bias generator
avemdac_bias and the drivers avemdac_drive, each by its own script in layout/, and
each passes the kit's DRC, LVS and a capacitance-only extraction. Every bench of
the stage simulates the extracted core and network. The other three blocks are
judged extracted by their own configurations, but the stage benches still take
them from their schematics, because with their extractions several mismatch seeds
found no operating point (design note "Mismatch seeds without an operating point
with the drawn blocks extracted"). doc/floorplan.md places the blocks in the macro. The control logic avemdac_ctrl
holds the trim code that the chip's loader writes after every reset, and a
real-number model of the stage serves system simulation.

Between bursts the chip can power the stage down through its PD pin (active high),
which avemdac_ctrl drives at a conversion boundary. The bias generator then pulls
every bias and cascode gate to its rail, the VCMX divider and both comparator
ladders are cut, and the drivers hold the sampling phase, so the outputs rest at
VCM and DH and DL keep the last decision. The chip stops IBIAS meanwhile. The
power_down bench reads the current into VDD, VREFP, VREFN, VCM and IBIAS after 2.5 us
down, and then the conversions until the residue is right again.

## Results

Every figure below comes from the `signoff run` that .ci/run made of commit
fe3c860 in a clean clone, with ../shared beside it and an empty HOME. avemdac_amp,
avemdac_capnet, avemdac_comparator, avemdac_bias and avemdac_drive ended SIGNOFF
PASS and avemdac SIGNOFF OPEN, open only on power_down_current at fast_hot, which
signoff/pending lists. All ten planted faults were caught, and pytest gave 236
passed and 1 expected failure. .ci/run printed 2532 s of wall time and 257.8 CPU
minutes on eight cores, 732 s over the aim of 30 minutes and about 108 minutes over
the aim of about 150 CPU minutes. The runs of 7ef93d0 and 2d795bd, with the same
benches, printed 1819 s and 189.1 minutes, and 2287 s and 237.0 minutes; the cause
of the spread was not looked into. Of the run time of fe3c860 summed over every
configuration's bench runs (from the file times of their run folders, planted faults
left out), psrr took 22%, trim 20%, the stage bench 16%, tracking 13%, trim_parts 8%,
startup 6%, power_down 5% and settling 4%. The last CI run, of 8c3c8eb, which
changed a test's imports and documents only, gave the same verdicts and every figure
of the tables below to the printed digit, in 2322 s and 242.5 CPU minutes.

Worst is the worst of tt, slow_cold (ss, 1.14 V, -40 C) and fast_hot (ff, 1.26 V,
105 C), or of the eight mismatch seeds where the row has them. The column after
Where gives the worst figure of the CI run of 3c76293, the first with the
power-down mode. "extracted core and network"
means the transistor stage with avemdac_amp and avemdac_capnet extracted and the
other blocks as schematics.

| Row | Limit | tt | Worst | Where | Worst, 3c76293 | Source |
|---|---|---|---|---|---|---|
| function_tt | at most 5 mV | 0.254 | 0.254 | tt | 0.2508 | extracted core and network |
| function | at most 5 mV | 0.254 | 0.2857 | fast_hot | 0.28 | extracted core and network |
| startup | at most 5 mV | 0.254 | 0.2857 | fast_hot | 0.2791 | extracted core and network |
| power | at most 1.5 mW | 0.6245 | 0.6245 | tt | 0.6257 | extracted core and network |
| settling | at most 0.5 mV | 0.0433 | 0.0433 | tt | 0.0431 | extracted core and network |
| gain_error | at least -0.1 and at most 0.1 % | -0.01642 to 0.01446 | -0.03125 | fast_hot sample 5 | 0.03254 | extracted core and network |
| gain_error_untrimmed (stretch) | printed % | -0.06152 to 0.02683 | -0.01382 | tt sample 1 | 0.01733 | extracted core and network |
| dc_gain (switch load left out) | at least 80 dB | 93.53 | 88.55 | fast_hot | 88.55 | extracted core and network |
| pm_amplify | at least 60 deg | 85.37 | 83.56 | fast_hot | 83.56 | extracted core and network |
| pm_booster_n | at least 60 deg | 63 | 61.8 | slow_cold | 61.8 | extracted core and network |
| pm_booster_p | at least 60 deg | 67.93 | 65.97 | slow_cold | 65.97 | extracted core and network |
| pm_amplify_cm | at least 60 deg | 87.61 | 86.72 | slow_cold | 86.72 | extracted core and network |
| pm_booster_n_cm | at least 60 deg | 66.23 | 64.53 | slow_cold | 64.56 | extracted core and network |
| pm_booster_p_cm | at least 60 deg | 76.54 | 74.46 | fast_hot | 74.66 | extracted core and network |
| psrr (residue 0.1 V) | at least 50 dB | 64.98 | 61.1 | slow_cold | 60.22 | extracted core and network |
| psrr_mismatch (residue 0.1 V) | at least 50 dB | 55.32 to 69 | 55.32 | tt sample 8 | 55.88 | extracted core and network |
| noise | at most 200 uV | 179 | 179 | tt temp=105 | 179 | extracted core and network |
| model_agreement | at most 1 mV | 0.0279 | 0.0279 | tt | 0.0277 | model against extracted core |
| model_sndr (stretch) | at least 57 dB | 59.85 | 59.85 | tt | 59.86 | model |
| logic_bench | at most 0 | 0 | 0 | tt | 0 | Icarus |
| logic_reset | at most 0 | 0 | 0 | tt | 0 | Icarus |
| flow_setup | at least 0 ns | 47.71 | 47.71 | slow and fast | 47.71 | OpenROAD flow |
| flow_hold | at least 0 ns | 0.261 | 0.261 | slow and fast | 0.261 | OpenROAD flow |
| flow_route | at most 0 | 0 | 0 | slow and fast | 0 | OpenROAD flow |
| tracking_h3 | at most -70 dBc | -85.02 | -78.92 | slow_cold | -78.95 | extracted network |
| tracking_tau | at most 2 ns | 0.3987 | 0.5947 | slow_cold | 0.5946 | extracted network |
| tracking_spread | at most 0.2 ns | 0.05593 | 0.1341 | slow_cold | 0.1341 | extracted network |
| trim_long | at least -0.1 and at most 0.1 % | 0.01333 | 0.02785 | slow_cold | 0.02767 | extracted core and network |
| trim_short | at least -0.1 and at most 0.1 % | -0.00005 | 0.01746 | slow_cold | 0.01764 | extracted core and network |
| trim_long_untrimmed (stretch) | printed % | 0.3866 | 0.3866 | tt | 0.3865 | extracted core and network |
| trim_short_untrimmed (stretch) | printed % | -0.4034 | -0.4034 | tt | -0.4035 | extracted core and network |
| trim_parts_verified | at least 1 | 1 | 1 | tt | 1 | extracted core and network |
| trim_parts_repeats | at most 0 | 0 | 0 | tt | 0 | extracted core and network |
| dc_gain_fullscale (switch load left out) | at least 80 dB | 92.61 | 84.02 | fast_hot | 84.02 | extracted core and network |
| trim_repeats | at most 0 | 0 to 0 | 0 | tt sample 1 | 0 | extracted core and network |
| trim_verified | at least 1 | 1 to 1 | 1 | tt sample 1 | 1 | extracted core and network |
| trim_span_code_0 | at least 0.97 % | 1.114 | 1.114 | tt | 1.114 | extracted core and network |
| trim_span_code_63 | at most -0.97 % | -1.031 | -1.031 | tt | -1.032 | extracted core and network |
| trim_gain_code_0 | at least 0.97 % | 1.103 | 1.091 | fast_hot | 1.092 | extracted core and network |
| trim_gain_code_63 | at most -0.97 % | -1.041 | -1.026 | slow_cold | -1.026 | extracted core and network |
| output_cm_p2 | at least -10 and at most 10 mV | 3.298 | 4.83 | fast_hot | 4.802 | extracted core and network |
| output_cm_p2_mismatch | at least -10 and at most 10 mV | -1.549 to 6.462 | 6.462 | tt sample 7 | 6.462 | extracted core and network |
| decisions | at most 0 | 0 | 0 | tt | 0 | extracted core and network |
| drive_selections | at most 0 | 0 | 0 | tt | 0 | extracted network |
| power_down_current_tt | at most 1 uA | 0.1044 | 0.1044 | tt | 0.1046 | extracted core and network |
| power_down_current (pending) | at most 1 uA | 0.1044 | 1.818 | fast_hot | 1.818 | extracted core and network |
| wake_up | at most 20 | 3 | 3 | tt | 3 | extracted core and network |

dc_gain and dc_gain_fullscale are read with the AC source in series at the outputs,
so they leave out the conductance of the switches that load the outputs in P2: the
input gates of Cs and Cf and the output reset, which are off, and the next stage's
transmission gate. With that load counted the gain is several dB lower, and with each
output 0.2 V from VCM at fast_hot it is below 80 dB, so the full-scale row fails
there although the bench passes it. psrr and psrr_mismatch are read at an input of
0.25 V, a residue of 0.1 V. The rejection is lower for larger residues, so near full
scale the margin over 50 dB is much smaller than these figures show; the same holds
for every supply-rejection figure below.

Between the run of 52f845b, before the power-down mode, and that of 7ef93d0, two
rows moved by more than a tenth of their margin. The output common mode at fast_hot
moved from -6.0 to +4.8 mV, because the new pull-down on the CMFB's control node
(XMcmcoff) leaks at 105 C against the leak of the CMFB's anchor. psrr_mismatch fell
from 61.1 to 56.0 dB at its worst seed. Adding devices changes the order of the
mismatch draws, so each seed became a different sample, and the eight seeds ranged
from 56.0 to 67.7 dB in the run of 7ef93d0. Supply rejection at slow_cold read 60.2
dB in the run of 3c76293 and 61.2 dB in the run of 7ef93d0, as before the mode; the
two runs differ only in the wire estimates that left the three newly drawn
schematics. Between 3c76293 and 7ef93d0 no row moved by more than a tenth of its
margin.

Against 7ef93d0, whose network had substrate ties along the bottom of its NMOS row
only, one row moved by more than a tenth of its margin: psrr_mismatch fell from 56.0
to 55.3 dB at its worst seed, seed 8, and the eight seeds range from 55.3 to 69.0 dB
against 56.0 to 67.7 dB. Magic's extraction of the new network holds the same 350
devices in another order, so the seeds may draw other samples than before; psrr at
tt without mismatch moved from 65.08 to 64.98 dB. The ring adds 0.5 fF to each Cs
bottom plate, 0.3 fF to each Cf bottom plate and 0.23 fF to OUTP, but none to OUTN,
in the network's extraction. Which of these moved the worst seed was not run apart.
The comparator's change does not reach these rows, since the stage benches take the
comparator from its schematic. No other row moved by more than a tenth of its
margin.

The rows from tracking_h3 down are the project's own. Rows with mismatch seeds
(gain_error, gain_error_untrimmed, psrr_mismatch, trim_repeats, trim_verified,
output_cm_p2_mismatch) give the range over the eight seeds in the tt column.
signoff labels every figure of the models configuration "on the schematic", but
each run's cells.spice carries the extractions of avemdac_amp and avemdac_capnet,
so every row whose bench holds them is judged on both drawn blocks with the other
blocks from their schematics.

The extraction that the benches simulate is Magic's, with the fingers of each
device merged back into one multi-finger instance by layout/merge_fingers.py.
Finger by finger (540 transistors against 81 in the schematic) the stage bench
ran 2.5 times slower, and the merged netlist gave the same DC gain within
0.001 dB. Every wiring capacitor stays as extracted.

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. Sampling noise is the noise charge on Cs and Cf in P1. Amplify
noise is the output noise in P2, weighted by the transfer onto the next stage's
sampling capacitors and divided by the stage gain of two. The weighting leaves
out the noise that reaches the outputs above a few GHz from the next stage's own
gates and the flip switches, which the next stage cannot hold.

The small-signal decks (amp_ac, stb, noise) hold the output common mode within
2.1 mV of VCM at their operating point, and the stage holds it within 10 mV at
the end of P2 (project row output_cm_p2). It used to sit 13 to 46 mV below VCM,
because the CMFB's bottom-plate switches carried the output edge at the end of P2
into its control node. They are now weak enough to hold the refresh capacitors
through the edges (design note "Output common mode of the stage in P2").

A dead trim fails the trim rows. Every seed must pass the tester's verifying
conversion (trim_verified), the span at codes 0 and 63 is read at each corner
(trim_span) against code 32 and against a gain of two, and two copies of the
netlist, written by the trim bench itself with a kit capacitor of 0.8% of Cs added
across each Cs (long part) or across each Cf (short part) on the named bottom-plate
nets of the extracted network, are trimmed at 27 C typical and held at every corner
(trim_long and trim_short). The design itself is unchanged by them. The
drive bench applies the four (DH, DL) pairs, the bubble (1, 0) included, to
avemdac_drive and avemdac_capnet alone and counts the DAC selections that differ
from the code that avemdac_ctrl gives.

### Drawn blocks

| Figure | Value |
|---|---|
| avemdac_amp.area_um2 | 33792 um2 (110.1 um by 306.9 um) |
| avemdac_amp.wiring_fF | 1336 fF of extracted wiring capacitance |
| avemdac_capnet.area_um2 | 43036 um2 (282.2 um by 152.5 um) |
| avemdac_capnet.wiring_fF | 2816 fF of extracted wiring capacitance |
| Summing nodes XP and XN | 22.0 fF each (the schematic's estimate was 90 fF) |
| Trim nodes T | 36.2 fF each (estimate 10 fF) |
| Bottom plates of Cs and Cf | 90.5 and 62.7 fF on each side (estimate 4 fF) |
| Largest gap between a P and an N net of the core | 1.4 fF (tests/test_core_symmetry.py, 5% or 2 fF) |
| avemdac_comparator.area_um2 | 9286 um2 (69.0 um by 134.7 um) |
| avemdac_comparator.wiring_fF | 380 fF of extracted wiring capacitance (the schematic's estimates were 10 fF) |
| avemdac_bias.area_um2 | 11598 um2 (83.9 um by 138.2 um) |
| avemdac_bias.wiring_fF | 609 fF (estimates 110 fF) |
| avemdac_drive.area_um2 | 14348 um2 (265.5 um by 54.1 um) |
| avemdac_drive.wiring_fF | 1295 fF (estimates 90 fF) |
| Comparator latch nodes | DN 16.8 and DP 16.8 fF, XL 18.5 and XR 18.4 fF, CLK into XL and XR 0.24 and 0.23 fF |
| Bias lines to the core | VBP 107, VBN 93, VBPC 91, VBNC 81 fF (estimates 20 fF each) |

The two halves of the core are routed as mirror images about its axis, and each bias
line keeps a supply track between itself and the signal tracks. In the capacitor
network each side's Cs and Cf are four equal units in a common-centroid array inside
a ring of dummies, with Cf's shortened unit at a central position, and the 63 trim
units of each side form their own array with every group placed point-symmetric
about its centre. The two sides are mirror images, and the summing nodes leave the
top edge between VSS shields. The NMOS switch row lies in a substrate ring, because
the far ends of its 20 um input switches would lie 21.4 um from a tie along the
row's bottom alone. The node capacitances come from layout/wiring.py on Magic's
extraction, and the areas and totals from the configurations of the same CI run.

The comparator's ladder is one row of ten equal rppd units with a dummy at each end,
its power-down gate at the VREFP end and the two tap capacitors beside the taps, 1.8
um apart so that their Metal5 bottom plates keep 0.6 um. The latch is drawn in four
rows mirrored about its axis inside a substrate ring, with each input device split
in two and placed common-centroid with its partner, and CLK comes up outside the
ring, away from the taps. In the bias generator the three copies of the bench
current are interdigitated in one row, the PMOS replicas in one row with their
cascodes in the next, and the VCMX divider is four matched rhigh units between
dummies; its nine lines to the core leave the right edge, each beside a supply
track. The drivers are one row of full-custom gates, NMOS below and PMOS above, with
every line to the network on the top edge in the order of the network's switch
columns. The node figures come from the merged extractions of the blocks' own
configurations.

tests/test_drawn_rules.py holds the five layouts to two rules of the kit's layout
rules as they are worded there: every part of an N+ or P+ region within 20 um of a
substrate or NWell tie (LU.b, LU.a), and 0.6 um beside a line wider than 10 um over
a run of more than 10 um (M1.f to M5.f). The kit's KLayout deck that signoff runs
passes a whole region once any part of it lies within 20 um of a tie, and it passes
two Metal5 plates wider than 10 um that face each other at 0.4 um, so it does not
hold the layouts to these rules.

On the first extraction of the network code 32 sat 0.05 to 0.08% below a gain of
two and code 0 reached only +0.99% against two, so Cc was widened from 3.9 to
3.98 um and Cf's short unit shortened by 1.0 fF (capacitor arithmetic in
design/avemdac_capnet.sp). The mean trim step is now about 0.034%.

![avemdac_amp layout](doc/avemdac_amp.png)

![avemdac_capnet layout](doc/avemdac_capnet.png)

![avemdac_comparator layout](doc/avemdac_comparator.png)

![avemdac_bias layout](doc/avemdac_bias.png)

![avemdac_drive layout](doc/avemdac_drive.png)

All five pictures are made by `make layout-png`.

### Other runs

`make crossings` runs each block's shortest bench at seven crossings of the
corner ranges, outside CI, and writes doc/crossings.md. `make steps` compares
each transient bench at its step with a 0.1 ns run and writes
doc/time-steps.md. The tables in both files name the commit they ran on. Neither was
repeated after the core's halves were mirrored, the CMFB was resized, the network
was drawn, the power-down mode was added or the other three blocks were drawn, so
both files describe an older design. The psrr bench's step was chosen again on the drawn network
(design note "Supply-rejection step on the drawn capacitor network").

### Listed misses

| Test | Why it stays |
|---|---|
| tests/test_trim.py::test_gain_outside_trim_range_fails | It expects a code past 63 to be refused. The procedure now clamps the code and lets the verifying conversion and the check against 0.1% decide, so the test is an expected failure |

## Model and logic

model/avemdac_model.sv is a real-number SystemVerilog model of the stage. It
tracks the input through a pole whose time constant follows the input level,
redistributes the charge with the trimmed Cs/Cf, and then slews and settles with
the amplifier's finite gain. Its comparators carry their offsets, and its noise is
seeded. The `model` bench takes every parameter from block runs at the same corner
(amp_ac, comparator, tracking, noise and stage runs, and the trim law from the
stage at codes 0, 32 and 63), writes them into its run folder, and compares the
model with the transistor stage at 64 levels over full scale and four trim codes.
The 64 levels keep 20 mV away from the comparator thresholds, because inside the
stage the comparators trip below 94 mV, inside the 98 mV that the
comparator bench reads on its own. The `model_sndr` bench runs the model as the
first stage of an ideal 10-bit pipeline on a coherent 1 MHz sine.

avemdac_ctrl (rtl/avemdac_ctrl.sv) holds the trim code and the stage code.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 10 MHz converter clock; a rising edge ends one conversion |
| rst_n | in | 1 | active low, released synchronously to clk |
| pd_request | in | 1 | the chip's power-down request, from any clock domain, synchronised by two flops |
| PD | out | 1 | power-down to the stage, high through reset, moved only at a rising clk edge |
| trim_we | in | 1 | the loader's write enable, one clock |
| trim_wdata | in | 6 | stored trim code, bit 0 goes to TRIM0 |
| TRIM0..TRIM5 | out | 1 each | trim lines to the stage, code 32 after reset |
| trim_rdata | out | 6 | read-back of the trim lines for the tester's check after reload |
| DH, DL | in | 1 each | comparator decisions, held from the fall of P1 through P2 |
| code | out | 2 | stage code in two's complement: 11 is -1, 00 is 0, 01 is +1 |
| valid | out | 1 | the code belongs to a settled conversion at the written trim code |

(DH, DL) = (0, 0) gives D = -1, (0, 1) gives 0 and (1, 1) gives +1. The bubble
(1, 0) is corrected to 0. Valid stays low after reset until the loader has
written, the 20 conversions of the start-up window have passed, and one whole
conversion has run with the written code. A later write drops valid for one
conversion. PD follows pd_request two edges later. While PD is high valid is low
and the trim code is kept, and after PD falls valid waits the start-up window and
one whole conversion again, so the first valid code comes 22 conversions after the
stage wakes. The power_down bench shows the stage back within 5 mV after at most
three conversions. The tester's check after reload is `verify_after_reload` in
avemdac/trim.py: the part is reset, the loader writes the stored code, the
tester reads it back and verifies it with one more conversion.

`make logic-bench` and `make logic-reset` run the self-checking bench around the
model and the reset test in Icarus, and `make flow` takes avemdac_ctrl through
the kit's stock OpenROAD flow at slow and fast corners with a 5% derate, in
build/flow. doc/datasheet.md describes the stage for an integrator.

## Open findings

These were seen in runs and are not limits of the specification, so they stand
here rather than in signoff/pending.

| Finding | Seen in |
|---|---|
| In the stage, the comparators trip below 94 mV, against 98 mV on their own. A likely cause is the ladder taps, which recover from kickback with a time constant of about one conversion since the ladders draw under 1 uA. The back end corrects up to 100 mV of threshold error | model bench, 64-level run |
| stb's output joins read the amplify loop gain as 61.5 dB at 1 kHz, against 84.3 dB by voltage injection at the amplifier inputs, because the core's own wiring between the outputs and the summing nodes closes a loop inside the cell that no outside join opens. The bench prints the input-pin reading (loop_gain_amplify_1k_db) and takes the margins from the joins | stb, design note "Loop gain read low below 100 kHz at the output joins" |
| The output common mode in P2 rests on a balance of charge injection in the CMFB in which 0.75 fF of imbalance between the P2D and P1D wiring beside the refresh capacitors is worth about 13 mV. A change of the routing there must be followed by the stage bench at the three corners | stage, design note "Output common mode of the stage in P2" |
| At slow_cold the amplify deck reaches its operating point only by source stepping, and needs itl1=1000 for it | stb, design note "Amplify deck without an operating point at slow_cold" |
| pm_booster_n is 61.8 degrees at slow_cold, 1.8 degrees above its limit | stb |
| Supply rejection fell from 65.8 to 61.2 dB at slow_cold between the CI runs of 01cc126 and 52f845b, which drew the network and lengthened the CMFB's anchor. Which change costs it was not run apart | psrr |
| CI took 189 CPU minutes on eight cores in the run of 7ef93d0, 237 in the run of 2d795bd and 258 in the run of fe3c860 with the same benches, over the aim of about 150, with three more configurations. psrr's record was halved to 20 residues and the trim bench runs two warm-up conversions instead of four, which together took about 30 CPU minutes off; psrr (22%) and trim (20%) are still the largest shares | .ci/run |
| The comparators, the bias generator and the drivers are drawn and pass their own configurations, but the stage benches take them from their schematics, which no longer carry wire estimates, because with their extractions several mismatch seeds found no operating point. The planted faults trim_flip_gate_tied and vcmx_divider_not_cut patch schematics and would need to reach the drawn layouts too | design note "Mismatch seeds without an operating point with the drawn blocks extracted" |
| The trim step is about 0.034% on the drawn network, against the plan's 0.031%, because Cc was widened to keep both ends of the code beyond 1.0% from a gain of two | trim_span |
| The unboosted gain is 43.1 to 45.6 dB over the three corners, short of the plan's 48 dB target | amp_ac |
| The project row dc_gain_fullscale fails at fast_hot once the switch load on the outputs is counted, which its bench leaves out (Results). A larger next-stage gate loads the outputs more | amp_ac, design note "NMOS cascode out of saturation at full-scale output" |
| The psrr rows are read at a residue of 0.1 V and the disturbance grows with the residue (Results) | psrr |

## Use

    make stage    # the stage at typical, with its transfer
    make test     # layout and extraction, Python tests, then `signoff run` on each configuration in signoff/

`make test` is the test command, and CI (`.ci/run`) runs it and prints its wall
and CPU time. It needs the `signoff` command, a tool that the project needs and
that is installed on the project's machines. signoff simulates every bench at
every corner, checks the drawn blocks' DRC, LVS and extraction, and judges each
figure against the specification's limits in the locked limits files signoff/*.limits.toml, one for
the stage and one for each drawn block. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which `make test` prints.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the five blocks into build/gds (never committed) |
| `make extracted` | Magic's extraction of the five blocks and their merged netlists in build/extracted, rebuilt only after a layout script or a schematic changed |
| `make layout-png` | remakes the five layout pictures in doc/ |
| `make crossings` | the crossing runs and doc/crossings.md |
| `make steps` | the time-step comparison and doc/time-steps.md |
| `make devices` | remakes doc/devices.md from the device sweep |
| `make design-benches` | the switch, comparator and operating-point benches at tt and slow_cold |
| `make logic-bench`, `make logic-reset` | the Icarus benches of avemdac_ctrl |
| `make flow` | avemdac_ctrl through the stock OpenROAD flow in build/flow |
| `make plots` | the datasheet's curves in doc/, from tt runs |
| `make lock` | copies the locked limits from the shared lock folder |

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One subcircuit a block; avemdac.sp is the top level |
| layout/ | One layout script a block, the shared kit helpers, the picture script, the extraction configuration and the finger merge |
| sim/ | The fixture, the benches (plain ngspice decks) and the Python bench steps |
| model/ | The real-number model of the stage and its Icarus testbenches |
| rtl/, tb/ | avemdac_ctrl and its self-checking bench and reset test |
| flow/ | The stock OpenROAD flow of avemdac_ctrl |
| avemdac/ | Product code for the test floor: trim procedure, supply-rejection and tracking measurements |
| signoff/ | Configurations, locked limits and the pending list |
| tests/ | pytest tests, test cases, planted faults |
| doc/ | Datasheet and its curves, design review, crossing runs, time steps, device table, notes on design failures |
