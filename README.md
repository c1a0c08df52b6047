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

The amplifier core avemdac_amp is drawn (layout/avemdac_amp.py) and passes the
kit's DRC, LVS and a capacitance-only extraction. The control logic avemdac_ctrl
holds the trim code that the chip's loader writes after every reset, and a
real-number model of the stage serves system simulation.

## Results

Every figure below comes from the `signoff run` that .ci/run made of commit
01cc126 in a clean clone, with ../shared beside it and an empty HOME. That run
took 1791 s of wall time and 166 CPU minutes on eight cores, the five planted
faults included. avemdac and avemdac_amp ended SIGNOFF PASS. avemdac_capnet ended
SIGNOFF OPEN, with its one row in signoff/pending, because the capacitor network
is not drawn yet. Of the summed run time of the models configuration's runs,
psrr took 34% (eleven runs of 280 to 390 s), trim 32% (24 runs), tracking 9% and
trim_parts 6%, and the planted faults took 204 s of wall time after them. In that
run the three trim_parts runs were the last to start and ran alone for about
200 s, so a later commit lists their rows ahead of the short benches. A second
clean-clone CI run, of commit 757b6e2 with that order and with trim_verified and
trim_repeats judged at every corner, gave the same figure in every row of the
first run, ended with the same three verdicts, and took 1563 s of wall time and
171 CPU minutes. psrr then took 37% of the summed run time and trim 29%. A third,
of commit 0a738cc (comments and one helper of the trim bench), again gave the same
figures and verdicts, in 1469 s of wall time and 159 CPU minutes. A 2-core
machine was not tried.

Worst is the worst of tt, slow_cold (ss, 1.14 V, -40 C) and fast_hot (ff, 1.26 V,
105 C), or of the eight mismatch seeds where the row has them. The next column
gives the worst figure from the CI run of commit f0b9c78, with the core drawn
before its halves were routed as mirror images and before the CMFB's switches
were resized, and the one after it the last figure of the rows that are judged
on the extracted core from the CI run of e935d56, when the core was still a
schematic with wire estimates. Supply rejection thus stands at 65.8 dB worst and
60.1 dB at the worst seed, against 60.8 and 57.7 dB on the schematic core and
57.6 and 55.3 dB on the first drawn core.

| Row | Limit | tt | Worst | Where | Worst, first drawn core (f0b9c78) | Worst, schematic core (e935d56) | Source |
|---|---|---|---|---|---|---|---|
| function_tt | at most 5 mV | 0.2545 | 0.2545 | tt | 0.1507 |  | extracted core |
| function | at most 5 mV | 0.2545 | 0.3102 | fast_hot | 0.2108 |  | extracted core |
| startup | at most 5 mV | 0.2546 | 0.3093 | fast_hot | 0.1806 |  | extracted core |
| power | at most 1.5 mW | 0.5857 | 0.5857 | tt | 0.5856 |  | extracted core |
| settling | at most 0.5 mV | 0.0257 | 0.0371 | fast_hot | 0.0803 | 0.018 | extracted core |
| gain_error | at least -0.1 and at most 0.1 % | -0.01372 to 0.01525 | 0.036 | slow_cold sample 5 | -0.03028 |  | extracted core |
| gain_error_untrimmed (stretch) | printed % | -0.1477 to -0.01372 | -0.1477 | tt sample 5 | -0.09928 |  | extracted core |
| dc_gain | at least 80 dB | 93.52 | 88.63 | fast_hot | 88.63 | 88.02 | extracted core |
| pm_amplify | at least 60 deg | 85.31 | 83.61 | fast_hot | 83.38 | 83.36 | extracted core |
| pm_booster_n | at least 60 deg | 63.09 | 61.85 | slow_cold | 62.31 | 63.15 | extracted core |
| pm_booster_p | at least 60 deg | 67.91 | 65.95 | slow_cold | 65.39 | 65.84 | extracted core |
| pm_amplify_cm | at least 60 deg | 87.42 | 86.06 | slow_cold | 87.74 | 87.79 | extracted core |
| pm_booster_n_cm | at least 60 deg | 72.85 | 71.46 | slow_cold | 71.05 | 71.29 | extracted core |
| pm_booster_p_cm | at least 60 deg | 77.84 | 76.08 | fast_hot | 76.13 | 77.18 | extracted core |
| psrr | at least 50 dB | 70.45 | 65.77 | slow_cold | 57.6 | 60.82 | extracted core |
| psrr_mismatch | at least 50 dB | 60.08 to 71.56 | 60.08 | tt sample 1 | 55.29 | 57.7 | extracted core |
| noise | at most 200 uV | 185.2 | 185.2 | tt temp=105 | 185.3 |  | extracted core |
| model_agreement | at most 1 mV | 0.0154 | 0.0154 | tt | 0.0328 |  | model against extracted core |
| model_sndr (stretch) | at least 57 dB | 59.59 | 59.59 | tt | 59.68 |  | model |
| logic_bench | at most 0 | 0 | 0 | tt | 0 |  | Icarus |
| logic_reset | at most 0 | 0 | 0 | tt | 0 |  | Icarus |
| flow_setup | at least 0 ns | 47.7 | 47.7 | slow and fast | 47.7 |  | OpenROAD flow |
| flow_hold | at least 0 ns | 0.254 | 0.254 | slow and fast | 0.254 |  | OpenROAD flow |
| flow_route | at most 0 | 0 | 0 | slow and fast | 0 |  | OpenROAD flow |
| tracking_h3 | at most -70 dBc | -85.01 | -79.52 | slow_cold | -79.52 |  | schematic |
| tracking_tau | at most 2 ns | 0.3897 | 0.5834 | slow_cold | 0.5834 |  | schematic |
| tracking_spread | at most 0.2 ns | 0.05955 | 0.1359 | slow_cold | 0.1359 |  | schematic |
| dc_gain_fullscale | at least 80 dB | 92.61 | 84.13 | fast_hot | 84.04 |  | extracted core |
| trim_repeats | at most 0 | 0 to 0 | 0 | tt sample 1 | 0 |  | extracted core |
| trim_verified | at least 1 | 1 to 1 | 1 | tt sample 1 |  |  | extracted core |
| trim_span_code_0 | at least 0.97 % | 1.072 | 1.072 | tt |  |  | extracted core |
| trim_span_code_63 | at most -0.97 % | -0.9948 | -0.9941 | slow_cold |  |  | extracted core |
| trim_long | at least -0.1 and at most 0.1 % | 0.01467 | 0.03583 | slow_cold |  |  | extracted core |
| trim_short | at least -0.1 and at most 0.1 % | 0.00527 | 0.02598 | slow_cold |  |  | extracted core |
| trim_long_untrimmed (stretch) | printed % | 0.3101 | 0.3101 | tt |  |  | extracted core |
| trim_short_untrimmed (stretch) | printed % | -0.4866 | -0.4866 | tt |  |  | extracted core |
| trim_parts_verified | at least 1 | 1 | 1 | tt |  |  | extracted core |
| trim_parts_repeats | at most 0 | 0 | 0 | tt |  |  | extracted core |
| output_cm_p2 | at least -10 and at most 10 mV | 4.068 | 4.068 | tt |  |  | extracted core |
| decisions | at most 0 | 0 | 0 | tt | 0 |  | extracted core |
| drive_selections | at most 0 | 0 | 0 | tt |  |  | schematic |

In the run of 01cc126 trim_verified and trim_repeats were judged at tt alone. In
the run of 757b6e2 they were judged at every corner, with verify_passed = 1 and
repeats = 0 for all 24 runs.

The rows from tracking_h3 down are the project's own. Rows with mismatch seeds
(gain_error, gain_error_untrimmed, psrr_mismatch, trim_repeats, trim_verified)
give the range over the eight seeds in the tt column. signoff labels every figure of the models
configuration "on the schematic", but each run's cells.spice carries the
extraction of avemdac_amp, so every row whose bench holds the amplifier is
judged on the extracted core with the other blocks from their schematics.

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
(trim_span), and two copies of the netlist with Cs drawn 0.8% long and 0.8% short,
written by the trim bench itself, are trimmed at 27 C typical and held at every
corner (trim_long and trim_short). The design itself is unchanged by them. The
drive bench applies the four (DH, DL) pairs, the bubble (1, 0) included, to
avemdac_drive and avemdac_capnet alone and counts the DAC selections that differ
from the code that avemdac_ctrl gives.

### Drawn core

| Figure | Value |
|---|---|
| avemdac_amp.area_um2 | 33792 um2 (110.1 um by 306.9 um) |
| avemdac_amp.wiring_fF | 1319 fF of extracted wiring capacitance |
| LVS | 81 devices and 29 ports match |
| Largest gap between a P and an N net | 1.4 fF (tests/test_core_symmetry.py, 5% or 2 fF) |

The two halves are routed as mirror images about the core's axis, and each bias
line keeps a supply track between itself and the signal tracks. Before that the
core measured 31625 um2 with 1108 fF of wiring, OUTP carried 87.7 fF against
59.2 fF on OUTN, and OUTN alone coupled 10.8 fF to VBN. The figures come from the
avemdac_amp configuration of the same CI run.

![avemdac_amp layout](doc/avemdac_amp.png)

doc/avemdac_amp.png is made by `make layout-png`.

### Other runs

`make crossings` runs each block's shortest bench at seven crossings of the
corner ranges, outside CI, and writes doc/crossings.md. `make steps` compares
each transient bench at its step with a 0.1 ns run and writes
doc/time-steps.md. The tables in both files name the commit they ran on. Neither was
repeated after the core's halves were mirrored and the CMFB was resized.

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
conversion. The tester's check after reload is `verify_after_reload` in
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
| The unboosted gain is 43.1 to 45.6 dB over the three corners, short of the plan's 48 dB target, while the boosted gain meets 80 dB with 8.6 dB to spare | amp_ac |

## Use

    make stage    # the stage at typical, with its transfer
    make test     # layout and extraction, Python tests, then `signoff run` on each configuration in signoff/

`make test` is the test command, and CI (`.ci/run`) runs it and prints its wall
and CPU time. It needs the `signoff` command, a tool that the project needs and
that is installed on the project's machines. signoff simulates every bench at
every corner, checks the drawn core's DRC, LVS and extraction, and judges each
figure against the specification's limits in signoff/avemdac.limits.toml and
signoff/avemdac_amp.limits.toml. Only its last line `SIGNOFF PASS` means signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which `make test` prints.

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws build/gds/avemdac_amp.gds (never committed) |
| `make extracted` | Magic's extraction of the core and its merged netlist in build/extracted |
| `make layout-png` | remakes doc/avemdac_amp.png |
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
| layout/ | The core's layout script, its picture, the extraction configuration and the finger merge |
| sim/ | The fixture, the benches (plain ngspice decks) and the Python bench steps |
| model/ | The real-number model of the stage and its Icarus testbenches |
| rtl/, tb/ | avemdac_ctrl and its self-checking bench and reset test |
| flow/ | The stock OpenROAD flow of avemdac_ctrl |
| avemdac/ | Product code for the test floor: trim procedure, supply-rejection and tracking measurements |
| signoff/ | Configurations, locked limits and the pending list |
| tests/ | pytest tests, test cases, planted faults |
| doc/ | Datasheet and its curves, design review, crossing runs, time steps, device table, notes on design failures |
