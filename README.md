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

## Results

Every figure below is from the schematic (no block is drawn yet), from the
`signoff run signoff/avemdac.toml` that .ci/run made of commit e935d56 in a
clean clone. Worst is the worst of tt, slow_cold (ss, 1.14 V, -40 C) and
fast_hot (ff, 1.26 V, 105 C), or of the eight mismatch seeds where the row has
them.

| Row | Limit | tt | Worst | Where | Source |
|---|---|---|---|---|---|
| function_tt | at most 5 mV | 0.834 | 0.834 | tt | schematic |
| function | at most 5 mV | 0.834 | 0.9249 | fast_hot | schematic |
| startup | at most 5 mV | 0.8325 | 0.9233 | fast_hot | schematic |
| power | at most 1.5 mW | 0.5856 | 0.5856 | tt | schematic |
| settling | at most 0.5 mV | 0.0046 | 0.018 | fast_hot | schematic |
| gain_error | -0.1 to 0.1 % | -0.01438 to 0.0125 | -0.02664 | fast_hot sample 4 | schematic |
| gain_error_untrimmed | printed % | -0.06932 to 0.03106 | -0.06932 | tt sample 4 | schematic |
| dc_gain | at least 80 dB | 94.76 | 88.02 | fast_hot | schematic |
| pm_amplify | at least 60 deg | 85.48 | 83.36 | fast_hot | schematic |
| pm_booster_n | at least 60 deg | 64.47 | 63.15 | slow_cold | schematic |
| pm_booster_p | at least 60 deg | 67.74 | 65.84 | slow_cold | schematic |
| pm_amplify_cm | at least 60 deg | 87.79 | 87.79 | tt | schematic |
| pm_booster_n_cm | at least 60 deg | 72.57 | 71.29 | slow_cold | schematic |
| pm_booster_p_cm | at least 60 deg | 77.59 | 77.18 | fast_hot | schematic |
| psrr | at least 50 dB | 63.41 | 60.82 | slow_cold | schematic |
| psrr_mismatch | at least 50 dB | 57.7 to 65.05 | 57.7 | tt sample 8 | schematic |
| noise | at most 200 uV | 185.8 | 185.8 | tt, 105 C | schematic |
| model_agreement | at most 1 mV | not built | | | pending |
| model_sndr (stretch) | at least 57 dB | not built | | | pending |
| logic_bench | at most 0  | not built | | | pending |
| logic_reset | at most 0  | not built | | | pending |
| flow_setup | at least 0 ns | not built | | | pending |
| flow_hold | at least 0 ns | not built | | | pending |
| flow_route | at most 0  | not built | | | pending |
| tracking_h3 | at most -70 dBc | -84.98 | -79.53 | slow_cold | schematic |
| tracking_tau | at most 2 ns | 0.3898 | 0.5836 | slow_cold | schematic |
| tracking_spread | at most 0.2 ns | 0.05956 | 0.1359 | slow_cold | schematic |
| decisions | at most 0  | 0 | 0 | tt | schematic |

Rows with mismatch seeds (gain_error, gain_error_untrimmed, psrr_mismatch) give
the range over the eight seeds in the tt column. The rows tracking_h3,
tracking_tau, tracking_spread and decisions are the project's own. Rows marked
pending wait for a part that is not built yet (signoff/pending).

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. Sampling noise is the noise charge on Cs and Cf in P1. Amplify
noise is the output noise in P2, weighted by the transfer onto the next stage's
sampling capacitors and divided by the stage gain of two. The weighting leaves
out the noise that reaches the outputs above a few GHz from the next stage's own
gates and the flip switches, which the next stage cannot hold. Without it the
total reads 215 uV at fast_hot (the bench prints it as
`amplify_unfiltered_noise_uv`).

The stage bench spends about 100 CPU seconds on its 12 conversions at tt and at
slow_cold, so one conversion of the whole stage costs about 8 CPU seconds. That .ci/run took 1465 s
of wall time on eight cores, the planted fault included, and its verdict was
SIGNOFF OPEN.

## Use

    make stage    # the stage at typical, with its transfer
    make test     # Python tests, then `signoff run` on each configuration in signoff/

`make test` is the test command, and CI (`.ci/run`) runs it. It needs the
`signoff` command, which is installed on the project's machines: it simulates
every bench at every corner and judges each figure against the specification's
limits in signoff/avemdac.limits.toml. Only its last line `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which `make test` prints.

Other targets: `make devices` remakes doc/devices.md from the device sweep,
and `make design-benches` runs the switch, comparator and operating-point
benches at tt and slow_cold.

What is not built yet (the drawn core, the real-number model, the control
logic and its flow, the datasheet) stands in signoff/pending with every row that
waits for it.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | One subcircuit a block; avemdac.sp is the top level |
| sim/ | The fixture and the benches (plain ngspice decks) |
| avemdac/ | Product code: trim procedure, supply-rejection and tracking measurements, the trim bench |
| signoff/ | Configuration, locked limits and the pending list |
| tests/ | pytest tests of the product code, test cases and planted faults |
| doc/ | Device table, design review, notes on design failures |
