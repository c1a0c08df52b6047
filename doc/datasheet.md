# avemdac datasheet

avemdac is the first stage of a 10-bit, 10 MS/s pipeline ADC, delivered as a hard
macro on IHP SG13G2. It is a 1.5-bit multiplying DAC built from sg13_lv transistors
and cap_cmim capacitors on one 1.2 V supply. The stage samples a 0.8 Vpp
differential input, decides D = -1, 0 or +1 with two comparators at -100 mV and
+100 mV, and hands the next stage the residue

    Vres = 2 Vin - D Vref,    Vref = VREFP - VREFN = 0.4 V

The amplifier is a PMOS-input folded cascode whose NMOS and PMOS cascodes are
gain-boosted, so a single-pole amplifier reaches the DC gain of a multi-stage one.
The interstage gain is set by Cs/Cf and is trimmed once in production through a
6-bit capacitor array behind Cf. The chip keeps the code in its own non-volatile
memory and writes it after every reset through avemdac_ctrl, the digital side that
comes with the macro.

## Block diagram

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

Cs and Cf are 0.5 pF per side. Both track the input in P1 and are sampled at their
bottom plates when P1E falls. In P2, Cf flips around the amplifier and Cs moves to
VREFP, VREFN or VCM as DH and DL select. The comparators take their thresholds from
resistor ladders between VREFP and VREFN, which draw under 1 uA each so that the
DAC step is not shortened by the reference impedance.
Comparator offset up to 100 mV is corrected by the back end, but gain error is not,
which is why the stage carries its own trim.

All five blocks are drawn (layout pictures below). Every bench of the stage
simulates the extracted core and network, and the comparators, the bias generator
and the drivers are judged extracted in their own configurations. doc/floorplan.md
places the blocks in the macro.

![avemdac_amp layout](avemdac_amp.png)

*The drawn amplifier core, rendered from the layout by `make layout-png`.*

In the capacitor network each side's Cs and Cf are four equal 125 fF units in a
common-centroid array (S F F S over F S S F) inside a ring of dummy units, and the
Cf unit that carries the length adjustment sits at a central position. The 63 trim
units of each side form a 7 by 9 array of their own inside a dummy ring, with every
binary group placed point-symmetric about the centre unit. The two sides are mirror
images. The summing nodes leave the top edge between VSS shields and cross no clock
or control line, and the switches sit in two rows below the arrays.

![avemdac_capnet layout](avemdac_capnet.png)

*The drawn capacitor network, rendered from the layout by `make layout-png`.*

Each comparator's ladder is one row of ten equal rppd units with a dummy at each
end, and its latch is mirrored about one axis inside a substrate ring, with the
input devices split and placed common-centroid. The bias generator interdigitates
each mirror with the devices it copies and draws the VCMX divider as matched units.
The drivers are one row of gates whose lines to the network leave the top edge in
the network's order.

| Block | Size (um) | Area (um2) | Extracted wiring (fF) |
|---|---|---|---|
| avemdac_amp | 110.1 x 306.9 | 33792 | 1336 |
| avemdac_capnet | 282.2 x 152.5 | 43036 | 2816 |
| avemdac_comparator | 69.0 x 134.7 | 9286 | 380 |
| avemdac_bias | 83.9 x 138.2 | 11598 | 609 |
| avemdac_drive | 265.5 x 54.1 | 14348 | 1295 |

![avemdac_comparator layout](avemdac_comparator.png)

![avemdac_bias layout](avemdac_bias.png)

![avemdac_drive layout](avemdac_drive.png)

*The comparator, the bias generator and the drivers, rendered by `make layout-png`.*

## Pins

### avemdac

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V (1.14 to 1.26 V) |
| VSS | supply | Ground |
| INP, INN | analog in | Differential input, 0.55 V common mode, 0.8 Vpp differential full scale |
| OUTP, OUTN | analog out | Residue at VCM, 0.35 to 0.75 V per side, held by the next stage at the end of P2 |
| VREFP, VREFN | analog in | DAC references, 0.75 V and 0.35 V |
| VCM | analog in | Input and output common mode, 0.55 V |
| IBIAS | analog in | Bias current of 10 uA, sourced into the pin |
| P1 | digital in | Sampling phase, active high |
| P1E | digital in | Early sampling phase for the bottom-plate switches, active high |
| P2 | digital in | Amplify phase, active high |
| TRIM0..TRIM5 | digital in | Gain trim code, TRIM0 is the LSB, static during conversion |
| DH | digital out | High comparator, high when Vin > +100 mV |
| DL | digital out | Low comparator, high when Vin > -100 mV |
| PD | digital in | Power-down, active high, changed only at a conversion boundary |

DH and DL are latched when P1 falls and hold until the next P1 falls. The pair
(DH, DL) reads (0, 0) for D = -1, (0, 1) for D = 0 and (1, 1) for D = +1.

### avemdac_ctrl

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 10 MHz converter clock, its rising edge ends a conversion |
| rst_n | in | 1 | Reset, active low, asserted asynchronously and released synchronously |
| pd_request | in | 1 | The chip's power-down request, active high, from any clock domain |
| PD | out | 1 | Power-down to the stage, high through reset |
| trim_we | in | 1 | Write enable of the loader's register port, one clock |
| trim_wdata | in | 6 | Stored trim code, bit 0 goes to TRIM0 |
| TRIM0..TRIM5 | out | 1 each | Trim lines to the stage |
| trim_rdata | out | 6 | Read-back of the trim lines, {TRIM5, ..., TRIM0} |
| DH, DL | in | 1 each | Comparator decisions from the stage |
| code | out | 2 | Stage code D in two's complement: -1 = 11, 0 = 00, +1 = 01 |
| valid | out | 1 | High when code may be used |

| Parameter | Default | Meaning |
|---|---|---|
| STARTUP_CONVERSIONS | 20 | Conversions after PD falls before a code may be valid |
| TRIM_RESET | 32 | Trim code after reset, a gain of exactly two |

The trim register resets to 32 and loses its code at every reset, so the chip's
loader must write the stored code after each one. The bubble (DH, DL) = (1, 0) is
decoded as D = 0. valid stays low until the loader has written, the start-up
window has passed and one whole conversion has run with the written code. A code
is therefore never flagged valid at the untrimmed gain or while the common-mode
loops are still settling.

## Power-down

With PD high the stage draws leakage only. The bias generator pulls every bias and
cascode gate to the rail that turns it off, the VCMX divider and both comparator
ladders are cut at one end, and the drivers hold the sampling phase whatever P1,
P1E and P2 do. The outputs therefore rest at VCM through the CMFB's reset switches,
the comparators stay in reset, and DH and DL keep the last decision. The trim lines
are not touched.

The chip must stop the current into IBIAS while PD is high. A switch shunts IBIAS
to VSS, so a source that is still on stays in compliance (under 25 mV at 10 uA),
but its current then flows. The chip's phase generator should also hold P1 and P1E
high and P2 low, because a following stage that keeps sampling the held outputs
draws its charge from VCM, about 2.5 uA at 10 MHz for a 0.5 pF load.

avemdac_ctrl drives PD. A request from the chip passes two flops, so PD rises at
the second rising clk edge after it, and the code registered at that edge is the
last valid one. PD falls two edges after the request is released, and valid stays
low for the start-up window and one more whole conversion, so the first valid code
is registered 22 clock periods (2.2 us) after PD falls. The trim code is kept
through power-down and the loader may write it while PD is high. A reset sets PD
high, so a reset during power-down does not wake the stage.

| Current in power-down | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| VDD | 88.0 | 39.6 | 1076 | nA |
| VREFP | 5.7 | 12.1 | 0.4 | nA |
| VREFN | -6.2 | -12.6 | -5.5 | nA |
| VCM | -4.7 | -3.8 | 736 | nA |
| IBIAS (source stopped) | 0 | 0 | 0 | nA |
| Sum of magnitudes (limit 1 uA) | 0.105 | 0.068 | 1.82 | uA |
| Conversions after PD falls before the residue is within 5 mV | 3 | 3 | 2 | |

A negative current flows out of the pin. The currents are averaged over the last
four conversions of 2.5 us in power-down. They come from the power_down bench in
the CI run of commit 3c76293, with the core and the capacitor network extracted and
the other blocks from their schematics. At fast_hot the sum
misses the 1 uA limit, because the sg13_lv devices leak about 9 nA per um at 105 C
(design note "Current in power-down above 1 uA at fast_hot"). The wake-up count
includes the ladder taps, which have drifted to the ends of their cut ladders and
recharge with a time constant of about one conversion.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.14 | 1.2 | 1.26 | V |
| Temperature | -40 | 27 | 105 | C |
| Conversion rate | | 10 | | MS/s |
| Differential full scale | | 0.8 | | Vpp |
| Input and output common mode VCM | | 0.55 | | V |
| VREFP | | 0.75 | | V |
| VREFN | | 0.35 | | V |
| Bias current into IBIAS | | 10 | | uA |
| Output swing per side | 0.35 | | 0.75 | V |
| Next-stage load per side | | 0.5 | | pF |

The figures above are the conditions the stage is designed and verified for. The
benches drive the references and VCM through 25 ohm with 20 pF of decoupling each,
feed the input through 50 ohm per side, and put a current source with 10 Mohm in
parallel on IBIAS. The residue drives a transmission gate (NMOS 10/0.3 um, PMOS
20/0.3 um) and a 0.5 pF cap_cmim per side, whose bottom-plate switch (NMOS
2/0.13 um) opens when the next stage's P2E falls. A larger gate loads the outputs
more and lowers the DC gain, the settling accuracy and the supply rejection.
The figures hold for reference and VCM lines of that impedance or lower, because
the DAC step moves with the drop across the reference impedance.

## Phase timing

One conversion takes 100 ns. Every phase must come from a CMOS driver with edges of
about 100 ps (the benches use a kit sg13g2_inv_4).

| Phase | High, in each 100 ns | What happens |
|---|---|---|
| P1 | 0 to 46 ns | Cs, Cf and the selected trim units track the input. The outputs are shorted and the CMFB refresh capacitors charge |
| P1E | 0 to 45 ns | Bottom-plate switches close. Their opening 1 ns before P1 sets the sampling instant |
| P1 falls | 46 ns | Both comparators decide, and DH and DL are latched |
| P2 | 48 to 98 ns | Cf flips to the outputs, Cs goes to the reference that DH and DL chose |
| P2E (next stage) | 48 to 97 ns | The next stage holds the residue when its own bottom-plate switch opens |

The 2 ns gaps between P1 and P2 carry the comparator decision and the DAC decode.
In P2, Cs goes to VREFP when (DH, DL) = (1, 1), to VREFN when it is (0, 0), and to
VCM when it is (0, 1) or the bubble (1, 0), so the stage amplifies with the same D
that avemdac_ctrl puts into its code.
P1 and P2 must never overlap. The next stage takes the residue when its P2E falls,
1 ns before P2 falls, so the amplify window is 49 ns.

## Gain trim

A higher trim code lowers the gain. Code 32 gives a gain of two by design, and the
array is sized to reach at least +0.97% at code 0 and -0.97% at code 63 against a
gain of two, in steps of about 0.034%. The step is not constant, because the gain follows
1 + Cs / (Cf + code d), and it shrinks by about 8% from code 0 to code 63. The tester therefore reads the gain at
three codes and fits its own step law per part.

In the CI run of commit 52f845b, with the network drawn and extracted, the span read
+1.114% to +1.115% at code 0 and -1.032% to -1.033% at code 63 over the three
corners, and against a gain of two code 0 read +1.096% to +1.121% and code 63
-1.026% to -1.052%. The mean step is therefore about 0.034%. Two copies of the
stage with 4 fF (0.8% of Cs) added across each Cs or across each Cf, which start at
+0.39% and -0.40%, were trimmed at 27 C typical and held within 0.028% of a gain of
two at every corner. The eight mismatch seeds started at -0.026% to +0.027% and
were held within 0.024%.

The tester procedure is the Python package `avemdac.trim`, which a test floor
installs. It works only through the back end's readings, so it needs no access to
the analog outputs. The procedure is as follows.

1. Reset the part. The trim register comes up at code 32.
2. At code 32, convert 256 inputs around 0.20 V and 256 inputs around 0.36 V, both
   inside the D = +1 segment. The inputs of a level are stepped evenly across one
   back-end step (1.5625 mV at the residue, 9 bits over 0.8 V), so that the mean
   resolves far below one step. The gain is the least-squares slope of residue
   against input.
3. Repeat step 2 at codes 0 and 63. The quadratic through the three gains is the
   step law. When a mean step of the law lies outside half to twice 0.031% a code,
   the trim input is dead, reversed or miswired, and the part fails.
4. Take the code whose gain on the step law lies nearest two. A code beyond 0 or 63
   is clamped.
5. Write the code and convert 256 inputs around 0.20 V. The change of the mean
   residue against code 32 at the same input gives the gain after trim, with the
   stage offset cancelled. The part passes when that gain lies within one trim step
   plus four standard errors of the predicted gain, and within 0.1% of two.
6. Store the code in non-volatile memory.
7. Reset the part, let the loader write the stored code and wait for valid. Read
   trim_rdata back and compare it with the stored code, then repeat the check of
   step 5 at the code as loaded. A missing or wrong read-back, or a failed check,
   fails the part, so a loader that reverses the bit order is caught on the tester.

Steps 1 to 5 are `trim.trim_with_record(convert)` and step 7 is
`trim.verify_after_reload(reset, read_code, convert_as_loaded, stored_code,
record)`. The tester supplies the callables. `convert(inputs, code)` writes the code
and returns one residue per input, read through the back end. `convert_as_loaded`
does the same without writing, so that the code as loaded is the one measured.
`reset` returns once valid is high, and `read_code` returns trim_rdata, or None when
nothing came back. For example:

```python
from avemdac import trim

gain, code, verdict, record = trim.trim_with_record(convert)
if verdict.passed:
    store(code)
    reload = trim.verify_after_reload(reset, read_code, convert_as_loaded, code, record)
    passed = reload.passed
```

Each level costs 256 conversions, so one part takes 2048 conversions with both
checks, about 0.2 ms of conversion time at 10 MS/s.

## Main curves

Every curve below is generated by sim/plots.py. `make plots` runs the benches it
needs at tt, one run folder each under build/plots/, and draws the PNGs from their
outputs. The plot decks (sim/plot_settling.sp, sim/plot_loops.sp and
sim/plot_noise.sp) are run as benches of a configuration that the script writes
into build/plots/ on top of the project's own. The curves shown here come from one
`make plots` run at commit 593da33, with avemdac_amp extracted and every other
block a schematic.

### Residue transfer

![Residue over 64 levels, transistors and model](residue_transfer.png)

*Held residue of the transistor stage and of the real-number model at 64 input
levels, 20 mV or more from a threshold, at tt. The levels run at codes 16, 32, 40
and 56 in turn, so the model's trim term is checked between its three readings. The
model takes its parameters from block runs of the same bench. The largest
difference was 0.033 mV. Transistors with avemdac_amp extracted and the other blocks
as schematics, and the model, from `signoff sim signoff/avemdac.toml model --corner
tt -j 1 --out build/plots/model`.*

### Settling of a full-scale step

![Settling of a full-scale step](settling.png)

*The input steps from -0.39 V to +0.39 V and back, so the residue swings between
-0.38 V and +0.38 V. The upper plot shows the differential output and the voltage
held across the next-stage capacitors. The lower plot shows how far the held
voltage lies from the value that a ten times longer amplify phase reaches, within
the amplify phase. At the hold instant (97.5 ns) the error was 0.023 mV for the
rising step and 0.001 mV for the falling one. Transistors with avemdac_amp
extracted, from the plot_settling bench (sim/plot_settling.sp, 0.1 ns step) in
`make plots`, at tt.*

### Loop gain

![Loop gain of the amplify and booster loops](loop_gain.png)

*Differential loop gain of the amplify configuration and of both booster loops, by
Tian's method at the loop-break ports, as the stb bench measures it. The crossovers
were 32 MHz for the amplify loop (85.3 degrees of margin), 96 MHz for the NMOS
booster (63.1 degrees) and 82 MHz for the PMOS booster (67.9 degrees). Below 1 kHz
the deck's DC paths set the response, so the curves start there. Below 1 MHz the
amplify curve is read by voltage injection at the input pair's gates: 84.3 dB at
1 kHz, with its pole near 2 kHz. The dotted curve is the reading at the output
joins, which levels off near 61 dB, because the core's own wiring between the outputs
and the summing nodes closes a second loop inside the cell that no join outside it
can open. The dc_gain row's 93.5 dB, read without the switch load on the outputs
(Performance), and a feedback factor of 0.45 give 86.6 dB at low frequency.
Transistors with avemdac_amp extracted, from the plot_loops bench (sim/plot_loops.sp)
at tt, drawn by the loop-gain step of sim/plots.py at commit 01cc126; the 1 kHz
figures come from the stb bench at tt on the same commit.*

### Noise

![Amplify-phase noise spectrum](noise.png)

*Output noise density of the amplify phase divided by the stage gain of two, at tt
and 105 C, with the five largest device contributors. The grey curve is unweighted.
The black curve and the contributors are weighted by the transfer onto the next
stage's capacitors, as in the noise bench. The weighted total was 154 uV rms. Most
of it comes from the input pair (XM24 and XM0, about 62 uV each) and the PMOS
current sources above the outputs (XM14 and XM8, about 55 uV each). The device
names are those of the extracted netlist. The sampling noise on Cs and Cf adds to
this in power, and the noise row holds both. An estimate from .noise, with
avemdac_amp extracted, from the plot_noise bench (sim/plot_noise.sp) in `make
plots` with `--at temp=105`.*

### Gain error and trim

![Gain error before and after trim](gain_error.png)

*Interstage gain error of eight mismatch seeds at tt and 27 C, at code 32 and after
the trim procedure. The code that each seed was given is printed beside its bar.
Before trim the error lay between -0.099% and -0.022%, and after trim between
-0.013% and +0.010%, with codes 29 to 31. Transistors with avemdac_amp extracted,
from `signoff sim signoff/avemdac.toml trim --corner tt --samples 8 -j 1 --out
build/plots/trim`.*

![Gain against trim code](trim_law.png)

*Gain error against code for the same eight seeds. The dots are the gains read at
codes 0, 32 and 63, and the lines are the quadratic step law through them, from
which the procedure takes its code (squares). The lower plot shows the codes near
the chosen ones. Transistors with avemdac_amp extracted, from the same trim run.*

### Model output spectrum

![Model output spectrum at 1 MHz](model_spectrum.png)

*Spectrum of 4096 samples of the real-number model as the first stage of an ideal
10-bit pipeline (seven ideal 1.5-bit stages and a 2-bit flash, with digital
correction), for a 0.39 V sine at 0.999 MHz. The SNDR was 59.68 dB. The model's
parameters come from block runs at tt with avemdac_amp extracted. Model, from
`signoff sim signoff/avemdac.toml model_sndr --corner tt -j 1 --out
build/plots/model_sndr`.*

## Performance

The table below holds every row of the specification and every project row, at each
corner where the row is run. The corners are tt (1.2 V, 27 C), slow_cold (ss,
1.14 V, -40 C, worst-case passives) and fast_hot (ff, 1.26 V, 105 C, best-case
passives). Rows with mismatch seeds give the range over their eight seeds. "not run"
marks a corner that the row does not cover. "extracted core and network" means the transistor
stage with avemdac_amp and avemdac_capnet extracted and the other blocks as schematics (signoff's
values.csv calls such a figure schematic, because the other blocks are). The
figures come from the `signoff run signoff/avemdac.toml` that .ci/run made of
commit fe3c860 in a clean clone (its spec/values.csv).


| Row | Quantity | Limit | Unit | Source | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| function_tt | Residue error, eight levels across full scale | at most 5 | mV | extracted core and network | 0.254 | not run | not run |
| function | Residue error, eight levels across full scale | at most 5 | mV | extracted core and network | 0.254 | 0.2469 | 0.2857 |
| startup | Residue error after a supply ramp from zero, conversions 16 to 20 | at most 5 | mV | extracted core and network | 0.254 | 0.2464 | 0.2857 |
| power | Supply power at 10 MS/s | at most 1.5 | mW | extracted core and network | 0.6245 | not run | not run |
| settling | Settling error after a full-scale step, against a tenfold amplify phase | at most 0.5 | mV | extracted core and network | 0.0433 | 0.0415 | 0.0424 |
| gain_error | Interstage gain error after trim, code set at tt and held (8 seeds) | -0.1 to 0.1 | % | extracted core and network | -0.01642 to 0.01446 | 0.00127 to 0.02963 | -0.03125 to 0.00363 |
| gain_error_untrimmed | Interstage gain error before trim (8 seeds) | printed | % | extracted core and network | -0.06152 to 0.02683 | not run | not run |
| dc_gain | OTA DC gain, booster loops closed, switch load left out (below) | at least 80 | dB | extracted core and network | 93.53 | 96.91 | 88.55 |
| pm_amplify | Phase margin, differential loop in the amplify configuration | at least 60 | deg | extracted core and network | 85.37 | 88.14 | 83.56 |
| pm_booster_n | Phase margin, NMOS-cascode booster loop | at least 60 | deg | extracted core and network | 63 | 61.8 | 63.84 |
| pm_booster_p | Phase margin, PMOS-cascode booster loop | at least 60 | deg | extracted core and network | 67.93 | 65.97 | 69.87 |
| pm_amplify_cm | Phase margin, common-mode loop in the amplify configuration | at least 60 | deg | extracted core and network | 87.61 | 86.72 | 89.03 |
| pm_booster_n_cm | Phase margin, common-mode loop of the NMOS-cascode booster | at least 60 | deg | extracted core and network | 66.23 | 64.53 | 69.99 |
| pm_booster_p_cm | Phase margin, common-mode loop of the PMOS-cascode booster | at least 60 | deg | extracted core and network | 76.54 | 77.94 | 74.46 |
| psrr | Residue disturbance from a 20 mVpp 1 MHz supply tone, below the tone, input 0.25 V (below) | at least 50 | dB | extracted core and network | 64.98 | 61.1 | 69.25 |
| psrr_mismatch | Supply rejection under mismatch (8 seeds), input 0.25 V (below) | at least 50 | dB | extracted core and network | 55.32 to 69 | not run | not run |
| noise | Input-referred noise at 105 C, sampling and amplify, .noise estimate | at most 200 | uV | extracted core and network | 179 (105 C) | not run | not run |
| model_agreement | Model residue against the transistors over 64 levels | at most 1 | mV | model and extracted core and network | 0.0279 | not run | not run |
| model_sndr | Model SNDR as the first stage of an ideal pipeline, 1 MHz (stretch) | at least 57 | dB | model | 59.85 | not run | not run |
| logic_bench | Failed checks of the self-checking bench around the model | at most 0 |  | logic (Icarus) | 0 | not run | not run |
| logic_reset | Unknown outputs after reset | at most 0 |  | logic (Icarus) | 0 | not run | not run |
| flow_setup | Worst setup slack, slow and fast corners, 5% derate | at least 0 | ns | OpenROAD flow | 47.71 (slow and fast) | not run | not run |
| flow_hold | Worst hold slack, slow and fast corners, 5% derate | at least 0 | ns | OpenROAD flow | 0.261 (slow and fast) | not run | not run |
| flow_route | Routing violations after detailed routing | at most 0 |  | OpenROAD flow | 0 (slow and fast) | not run | not run |
| tracking_h3 | Third harmonic of the held charge, full-scale sine, referred to 1 MHz | at most -70 | dBc | extracted network | -85.02 | -78.92 | -90.27 |
| tracking_tau | Largest tracking time constant over 0.35 to 0.75 V | at most 2 | ns | extracted network | 0.3987 | 0.5947 | 0.336 |
| tracking_spread | Spread of the tracking time constant over 0.35 to 0.75 V | at most 0.2 | ns | extracted network | 0.05593 | 0.1341 | 0.0225 |
| dc_gain_fullscale | OTA DC gain with each output 0.2 V from VCM, worse sign, switch load left out (below) | at least 80 | dB | extracted core and network | 92.61 | 96.29 | 84.02 |
| trim_repeats | Trim runs that needed the 1 Tohm shunt to find an operating point (8 seeds) | at most 0 |  | extracted core and network | 0 to 0 | 0 to 0 | 0 to 0 |
| trim_verified | The tester's verifying conversion passed, every seed trimmed at 27 C typical | at least 1 |  | extracted core and network | 1 to 1 | 1 to 1 | 1 to 1 |
| trim_span_code_0 | Stage gain at code 0 against code 32, read at the corner | at least 0.97 | % | extracted core and network | 1.114 | 1.115 | 1.115 |
| trim_span_code_63 | Stage gain at code 63 against code 32, read at the corner | at most -0.97 | % | extracted core and network | -1.031 | -1.031 | -1.035 |
| trim_gain_code_0 | Stage gain at code 0 against a gain of two, read at the corner | at least 0.97 | % | extracted core and network | 1.103 | 1.12 | 1.091 |
| trim_gain_code_63 | Stage gain at code 63 against a gain of two, read at the corner | at most -0.97 | % | extracted core and network | -1.041 | -1.026 | -1.058 |
| trim_long | Gain error after trim of a copy with 4 fF added across Cs, code set at 27 C typical | -0.1 to 0.1 | % | extracted core and network | 0.01333 | 0.02785 | -0.00136 |
| trim_short | Gain error after trim of a copy with 4 fF added across Cf, code set at 27 C typical | -0.1 to 0.1 | % | extracted core and network | -0.00005 | 0.01746 | -0.01667 |
| trim_long_untrimmed | Gain error of the long copy before trim, printed (stretch) | printed | % | extracted core and network | 0.3866 | not run | not run |
| trim_short_untrimmed | Gain error of the short copy before trim, printed (stretch) | printed | % | extracted core and network | -0.4034 | not run | not run |
| trim_parts_verified | The verifying conversion passed for both copies | at least 1 |  | extracted core and network | 1 | 1 | 1 |
| trim_parts_repeats | Runs of the two copies repeated with a 1 Tohm shunt because no operating point was found | at most 0 |  | extracted core and network | 0 | 0 | 0 |
| output_cm_p2 | Output common mode at the end of P2 against VCM, the worst of the eight levels | -10 to 10 | mV | extracted core and network | 3.298 | -1.823 | 4.83 |
| output_cm_p2_mismatch | Output common mode at the end of P2 against VCM under mismatch (8 seeds) | -10 to 10 | mV | extracted core and network | -1.549 to 6.462 | not run | not run |
| decisions | Comparator decisions that differ from the ideal one | at most 0 |  | extracted core and network | 0 | 0 | 0 |
| drive_selections | Decision pairs (DH, DL) whose DAC selection differs from the logic's code, the bubble included | at most 0 |  | extracted network | 0 | 0 | 0 |
| power_down_current_tt | Current in power-down summed over VDD, VREFP, VREFN, VCM and IBIAS, typical | at most 1 | uA | extracted core and network | 0.1044 | not run | not run |
| power_down_current | Current in power-down summed over VDD, VREFP, VREFN, VCM and IBIAS (pending at fast_hot) | at most 1 | uA | extracted core and network | 0.1044 | 0.06788 | 1.818 |
| wake_up | Conversions after PD falls before the residue error stays within 5 mV | at most 20 |  | extracted core and network | 3 | 3 | 2 |

The dc_gain rows are read with the AC source in series at the outputs, so they leave
out the conductance of the switches that load the outputs in P2: the input gates of
Cs and Cf and the output reset, which are off, and the next stage's transmission
gate. With that load counted the gain is several dB lower, and with each output
0.2 V from VCM at fast_hot it is below 80 dB, so the full-scale row fails there. The
psrr rows are read at an input of 0.25 V, a residue of 0.1 V. The rejection is lower
for larger residues, so near full scale the margin over 50 dB is much smaller than
these figures show.

The noise row is an estimate from .noise, because ngspice has no periodic noise
analysis. Sampling noise is the charge noise on Cs and Cf in P1, amplify noise is
the P2 output noise weighted by the transfer onto the next stage's capacitors and
divided by the stage gain of two, and both are added in power. The integral starts
at 1 kHz, the first bin of a record of 10,000 conversions (1 ms at 10 MS/s). Noise
slower than a record cannot be told from offset within it, and the converter's
SNDR test uses 4096 conversions, whose first bin is 2.44 kHz, so the bound covers
any test record of up to 10,000 conversions. From 100 Hz the bench reads 195.8 uV
at tt and 105 C, against 185.2 uV from 1 kHz. Between 100 Hz and 1 kHz most of the
density is the input pair's gate-current noise integrated on the summing nodes,
which the stage resets in every P1, so the static .noise deck over-reads it there.
The logic rows come
from Icarus at the logic level, and the flow rows from the kit's stock OpenROAD
flow, which times the slow and fast corners itself with a 5% derate. The drawn core
has a configuration of its own (signoff/avemdac_amp.toml), which holds its DRC, its
LVS and the dc_gain row of the core alone.
