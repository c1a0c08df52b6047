Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported nine faults (R1 to R9), each
fixed in the plan. A second and third reading of the plan and the first benches
found R10 to R19, and a fourth, which read the first cut as built and ran it in a
fixture written apart from the project's, found R20 to R25. A fifth read the
drawn core, the model and the logic as built and found R26 to R30 and the
stage's common mode in P2, and a sixth read the trim rows, the mirrored core and
the plan for power-down and the drawn network and found R31 to R34. This table keeps each case with its severity, the fix
or the reason for none, and the run or test that covers it.

Figures come from ``signoff sim signoff/avemdac.toml BENCH --corner CORNER`` of
the named bench, from the crossing runs of ``make crossings`` (doc/crossings.md,
schematic core), or from the CI run that the README quotes, as each row says.
From the drawing of avemdac_amp on, the models configuration simulates its
extracted netlist, so settling, dc_gain, the pm rows and psrr are extracted
figures. Parts that are not built yet say so, and their items stand in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 28 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A reference pair a quarter the width of the signal pair, fed from
       VREFP and VREFN, trips at 0.12 V at tt and 0.18 to 0.33 V at slow_cold,
       so inputs near 0.15 V get the wrong decision.
     - high
     - Equal signal and reference pairs. The reference pair sees ladder taps
       at VCM plus and minus Vref/8, so the threshold is Vref/4 at any
       inversion level.
     - ``comparator`` (bisection on a DC input): 96.0 to 99.4 mV over the
       seven crossings, and 78.2 to 115.4 mV over eight seeds at tt, ss_bcs and
       ff at 1.14 V and 105 C (``make crossings``). Decision at 5 mV of
       overdrive at most 0.84 ns.
   * - R2
     - At L = 0.13 um both devices of a transmission gate are off near
       mid-scale at slow_cold. Tracking error is about 16% and the flip
       switch puts a 13 MHz pole in the loop.
     - high
     - Every switch length comes from the device sweep (doc/devices.md), so
       both devices conduct from 0.35 to 0.75 V at slow_cold. The input gates
       are single-finger NMOS, because narrow fingers raise the threshold.
     - ``switches`` at the crossings: input tracking time constant at most
       0.56 ns, trim units at most 0.85 ns, flip and DAC switches at most
       0.31 ns. ``stage`` converts at every corner and crossing.
   * - R3
     - Triode devices cannot set the booster output common mode. At
       slow_cold they are off and the folding node moves by 0.3 to 0.5 V.
     - high
     - Each booster holds its output common mode at the bias replica (VBNC or
       VBPC) with a continuous-time differential-difference loop.
     - ``op`` at the crossings: folding node 0.14 to 0.21 V, least vds - vdsat
       14 mV in the OTA, 14 mV in booster_n and 20 mV in booster_p. Rows
       pm_booster_n_cm and pm_booster_p_cm in ``stb``.
   * - R4
     - AC, loop-gain and noise decks tied through 1 Tohm sit at a rail, and
       transient benches would read CMFB recovery.
     - high
     - DC paths that copy the switched-capacitor steady state, with inductors
       on the Cf and CMFB paths because gate leakage through 1 Gohm would lift
       the summing nodes by 16 to 60 mV. Each deck prints its operating point
       and refuses its figure unless the output common mode is within 10 mV of
       VCM.
     - ``amp_ac``, ``stb`` and ``noise`` print an output common mode within
       2.1 mV of VCM at every corner and crossing. ``stage`` prints the common
       mode at the end of P2: 13 to 41 mV below VCM over the crossings (README,
       where it stands beside the .op value).
   * - R5
     - The boosted gain was added wrongly. The true sum is 77 to 84 dB at
       fast_hot.
     - medium
     - Budget each corner, with the unboosted gain at least 48 dB and each
       booster at least 42 dB at fast_hot.
     - ``amp_ac`` at ff, 1.14 V, 105 C: boosted 88.6 dB, booster_n 47.7 dB,
       booster_p 50.7 dB. The unboosted gain is 43.0 dB there, short of its
       48 dB target, and 42.7 to 46.0 dB over the crossings. The boosted gain
       meets the specification's 80 dB everywhere, so the target was left.
   * - R6
     - No room at the top of the output swing at slow_cold with a 0.6 V
       common mode.
     - medium
     - Common mode 0.55 V. The stage bench includes plus and minus 0.39 V.
     - ``stage`` at slow_cold and at every crossing converts the 0.39 V
       levels. The trim bench converts at codes 0 and 63.
   * - R7
     - The NMOS cascode and booster_n stack does not close at 0.13 um at
       slow_cold.
     - medium
     - Cascode length from the device sweep. booster_n's common mode follows
       VBNC.
     - ``op``: booster_n least vds - vdsat 14 mV or more over the crossings.
       pm_booster_n at least 62.9 degrees over the crossings (``stb``).
   * - R8
     - CI holds about 1,100 conversions, 23 to 50 minutes on eight cores.
     - medium
     - Measure one conversion first, start near steady state, aim faults at
       short benches, record each bench's time.
     - Superseded by R21.
   * - R9
     - The trim span falls short of plus and minus 1.0%, and the parasitic on
       T shrinks the step.
     - low
     - Cc and the Cf offset are sized with the estimated Cp,T. The procedure
       takes its step law from readings at codes 0, 32 and 63.
     - See R24.
   * - R10
     - The tester reads the residue through a 9-bit back end (1.56 mV steps),
       so two single readings give up to 0.49% of gain error.
     - high
     - Each level is read over conversions whose inputs step across one
       back-end step, and the gain is fitted through all of them.
     - ``tests/test_trim.py`` on 9-bit quantised residues with 0.3 mV rms of
       seeded noise.
   * - R11
     - The booster and CMFB loops close inside the drawn core, where a
       stability bench cannot open them.
     - high
     - avemdac_amp brings out both ends of every internal loop, seven pairs,
       joined by nets in avemdac.
     - ``stb`` injects at the pairs of the extracted core. The layout labels
       all fourteen ports, and the planted fault amp_cascode_gate_joined
       (one pair joined inside the cell) is caught by LVS.
   * - R12
     - The trim register resets to 32, so a trimmed part loses its code and
       flags codes as valid at the untrimmed gain.
     - medium
     - The chip writes the stored code after every reset, and avemdac_ctrl
       keeps its valid flag low until that write.
     - Not built yet (avemdac_ctrl, listed in signoff/pending).
   * - R13
     - A tracking time constant that changes with signal gives a third
       harmonic near -56 dB at 1 MHz, and no bench moved its input.
     - medium
     - Spread at most 0.2 ns at every corner, a tracking bench with a moving
       input, and the measured term in the model.
     - ``tracking`` (rows tracking_h3, tracking_tau, tracking_spread). The
       model's tracking term is not built yet.
   * - R14
     - With the low comparator's ladder wired like the high one, the residue
       error shows only if the amplifier clips.
     - high
     - Stage levels at least 50 mV from a threshold, the expected residue from
       the ideal decision, and wrong decisions counted as their own figure.
     - ``stage`` (rows function_tt, function, decisions). The planted fault
       low_comparator_ladder is caught by function_tt.
   * - R15
     - Sixteen conversions a level leave the gain reading noisy by about one
       trim step.
     - high
     - 256 conversions a level, a mean verifying reading, its allowance from
       the measured scatter.
     - ``tests/test_trim.py`` with seeded 0.3 mV rms noise.
   * - R16
     - Codes flagged valid before the common-mode loops have settled.
     - medium
     - Valid rises after the write, the start-up window and one whole
       conversion with the new code.
     - Not built yet (avemdac_ctrl and its reset test).
   * - R17
     - A loader that reverses the bit order escapes every check.
     - medium
     - The tester resets the part after programming, reads the code back and
       verifies again.
     - Not built yet (the tester's check after reload needs avemdac_ctrl).
   * - R18
     - The tracking bench runs at 1.094 MHz, which reads 0.8 dB worse than
       1 MHz.
     - low
     - The figure is referred to 1 MHz by 20 log(f / 1 MHz).
     - ``tests/test_tracking.py`` and ``tracking``.
   * - R19
     - The tracking bench cannot include the whole fixture.
     - low
     - Sources and phases live in sim/sources.sp, which the fixture includes.
     - ``tracking`` includes sim/sources.sp with avemdac_capnet and
       avemdac_drive.
   * - R20
     - A plain fixture finds no operating point at slow_cold, and the trim
       bench repeated 7 of 8 seeds there with a 1 Tohm shunt.
     - medium
     - The floating nodes were the next-stage plates, which hung on leakage
       in P1. The fixture now takes them to the next stage's level through
       P1 switches, as its amplify phase would, and its .nodeset is gone.
       The design note "Mismatch sample with no operating point" has the search.
     - An operating-point deck with no guess and no shunt converged at tt,
       slow_cold and fast_hot and at eight seeds of each. The trim bench
       prints ``repeats``, held to zero by the project row trim_repeats.
   * - R21
     - CI would pass 30 minutes on eight cores and the 120-minute stop on
       two cores once the extracted core, the model and the flow land.
     - medium
     - Each transient bench takes the longest step whose figures move by less
       than 1% of their limits against a 0.1 ns run (``make steps``,
       doc/time-steps.md). .ci/run prints its wall and CPU time.
     - doc/time-steps.md and the CI run that the README quotes.
   * - R22
     - The comparator ladders drew 16.7 uA through the reference's 25 ohm
       and shortened the DAC step by 0.83 mV.
     - medium
     - Ladders of 0.8 to 0.93 uA (rppd units of about 58 kohm), with the 1 pF
       tap capacitors kept.
     - ``stage`` prints the DAC step error: 0.83 mV before, 0.02 to 0.10 mV
       after over the corners and crossings.
   * - R23
     - The drawn blocks carried 20 ideal wire estimates, which LVS refuses.
     - medium
     - The estimates left avemdac_ota, the boosters and avemdac_cmfb in the
       change that drew avemdac_amp.
     - ``signoff run signoff/avemdac_amp.toml`` (drc, lvs, pex, dc_gain), and
       every extracted row of the README.
   * - R24
     - code_for refused codes past 0 or 63, code 63 reached only -0.94%, and a
       constant step predicted a move from 32 to 63 0.029% wrong.
     - low
     - The code is clamped and the verified error is checked against 0.1%.
       The step law is fitted through readings at codes 0, 32 and 63. Cc went
       from 22.2 to 23.4 fF and Cf was re-centred, so code 0 reads +1.07% and
       code 63 -0.99% at tt.
     - ``tests/test_trim.py`` (+0.99% gives 63, a non-uniform step trims and
       verifies). The trim bench prints span_code_0_pct and span_code_63_pct.
   * - R25
     - At a 0.35 V output the NMOS cascode leaves saturation at 105 C, and the
       gain at full-scale swing falls to 81.2 to 84.1 dB.
     - low
     - VBNC comes from a narrow diode, so the folding node follows the sink's
       vdsat (design note "NMOS cascode out of saturation at full-scale output").
     - ``amp_ac`` prints the gain with the outputs held 0.2 V from VCM both
       ways (project row dc_gain_fullscale, at least 80 dB): 83.5 to 83.9 dB
       at the 105 C crossings.
   * - R26
     - stb read the amplify loop gain as 66.7 dB at 1 kHz at its output joins,
       against 84.3 dB by voltage injection at the amplifier inputs at tt.
     - medium
     - The method was sound. The first drawn core coupled OUTN to XN through
       0.46 fF inside the cell, a loop of about 17 dB that no join outside the
       cell opens (design note "Loop gain read low below 100 kHz at the output
       joins"). sim/amplify.sp joins each summing node to its input pin
       through a zero-volt source, and stb reads the loop gain at 1 kHz there.
       The margins still come from the output joins. On the mirrored core each
       output couples about 0.4 fF to its own summing node.
     - ``stb`` prints loop_gain_amplify_1k_db (84.25, 87.55 and 75.99 dB at
       tt, slow_cold and fast_hot in the CI run of 757b6e2) beside
       loop_gain_amplify_join_1k_db (61.5 dB at tt) and
       loop_gain_amplify_from_dc_gain_db (86.58 dB at tt).
       tests/cases/stb_bypass.sp, a high-gain loop with 1 fF from the driver's
       output to its own input, reads within 0.05 dB of its closed form at the
       input pins and 57 dB low at the output joins (tests/test_stb_method.py).
   * - R27
     - The extracted core carried 87.7 fF on OUTP against 59.2 fF on OUTN (and
       the same on the folding and top nodes), OUTN alone coupled 10.8 fF to
       VBN, and supply rejection fell from 60.8 dB on the schematic core to
       57.6 dB, and to 55.3 dB at the worst seed.
     - medium
     - Each P net is routed on the left of the axis and its N net as the
       mirror image, signal spines keep a free pitch from every other spine,
       and bias tracks sit behind a supply track (design note "Unequal wiring on
       the two halves of the drawn core"). OUTN to VBN is now 0.4 fF, as on
       OUTP.
     - tests/test_core_symmetry.py holds the eight P and N pairs of the
       extracted core within 5% or 2 fF, in total and in their coupling to
       every shared net (largest gap 1.4 fF). ``psrr`` and the README's
       supply-rejection rows beside their schematic figures.
   * - R28
     - Every seed lay within -0.099% to -0.022% before trim, so gain_error
       passed with no trim at all, and a stage whose gain ignored the code
       printed spans of 0.000% and verify_passed = 0 with no row reading them.
     - medium
     - Project rows trim_verified (every seed and corner), trim_span_code_0 and
       trim_span_code_63 (read at each corner by the trim_span bench), and
       trim_long, trim_short with their untrimmed errors: bench-side copies of
       the netlist with Cs drawn 0.8% long and short, trimmed at 27 C typical
       and held at every corner. The design is unchanged.
     - ``trim_span``, ``trim_parts`` and ``trim`` at every corner. Planted fault
       trim_flip_gate_tied (group 4's flip gate NAND takes VSS), caught by
       trim_span_code_63 (-0.912% at tt, design note "A dead trim group hides in
       the span"). tests/test_trim_bench.py trims synthetic long, short and dead
       parts.
   * - R29
     - avemdac_drive amplified the bubble (DH, DL) = (1, 0) with D = +1, while
       avemdac_ctrl and the model read it as D = 0.
     - low
     - SP is P2 DH DL, SN is P2 and neither, and SZ is P2 and DH xor DL, so the
       bubble selects VCM.
     - ``drive`` applies the four pairs to avemdac_drive and avemdac_capnet
       alone and counts selections and Cs plate levels that differ from the
       logic's code (project row drive_selections, 0 at every corner). The old
       decode gave 1 at tt.
   * - R30
     - The noise integral read 185.3 uV from 1 kHz and 196 uV from 100 Hz.
     - low
     - The DC-path elements are noiseless and 100 times larger inductors move
       the 100 Hz density by 0.49%. The excess below 1 kHz is the input pair's
       gate-current noise integrated on the summing nodes, which the stage
       resets in every P1 (design note "Noise below 1 kHz in the static amplify deck"). The bound stays at
       1 kHz, the first bin of a record of 10,000 conversions.
     - ``noise`` prints input_noise_uv (185.3 uV at tt and 105 C),
       input_noise_from_100hz_uv (196.0 uV) and dc_path_change_100hz_pct.
   * - P2 common mode
     - In the stage the output common mode at the end of P2 sat 26 mV below VCM
       at tt and 20 to 46 mV below it at slow_cold and fast_hot, while the
       small-signal decks held it within 2.1 mV, so the full-scale gain row was
       read above the common mode that the stage holds.
     - low
     - The CMFB's bottom-plate switches carried the output edge at the end of P2
       into CMOUT, and the anchor's gate leakage pulled CMOUT down at fast_hot.
       The bottom-plate switches are 0.15 um wide (share 1 um, refresh 1.6 um
       long, retuned on the mirrored routing) and the anchor devices 2.5 um
       long (design note "Output common mode of the stage in P2").
     - ``stage`` (project row output_cm_p2, within 10 mV): +4.1, -2.3 and
       +3.4 mV at tt, slow_cold and fast_hot in the CI run of 01cc126.
   * - R31
     - A power-down figure read at VDD alone would miss about 12 uA: the bench
       current, which a shunt keeps flowing, and the two comparator ladders
       across the reference lines.
     - medium
     - The power-down figure is the sum of the currents into VDD, VREFP,
       VREFN, VCM and IBIAS, read by ammeters at the pins after 2.5 us down with
       the bias source stopped. Each ladder is cut at its VREFP end by a
       transmission gate that PD opens, and the wake-up is read with the taps
       drifted to the far end.
     - ``power_down`` at every corner (rows power_down_current_tt,
       power_down_current and wake_up): 0.105, 0.068 and 1.82 uA at tt,
       slow_cold and fast_hot, with 6 to 13 nA into each reference line, and 3,
       3 and 2 conversions to wake, in the CI run of 3c76293. The sum
       misses 1 uA at fast_hot through device leakage and stands in
       signoff/pending (design note "Current in power-down above 1 uA at
       fast_hot"). The planted fault vcmx_divider_not_cut reads 20.2 uA at tt.
   * - R32
     - The parts that need the trim were made by editing the schematic's two
       Cs lines, which a drawn network of equal units does not have.
     - medium
     - The bottom plates of Cs and Cf keep their names (bsp, bfp, bsn, bfn)
       through extraction, and the trim bench adds a kit cap_cmim of 4.0 fF,
       0.8% of Cs, across each Cs (long part) or each Cf (short part) in its
       own copy of the netlist. The design is unchanged.
     - ``trim_parts`` on the extracted network at every corner (rows
       trim_long, trim_short, trim_parts_verified, trim_parts_repeats): held
       within 0.028% in the CI run of 52f845b. Tests of the added lines and of
       a netlist without the named nets.
   * - R33
     - The span rows read codes 0 and 63 against code 32, so a shift of code
       32 by the drawn wiring was not gated.
     - low to medium
     - Project rows trim_gain_code_0 and trim_gain_code_63 read both ends
       against a gain of two. On the first extraction of the network code 32
       sat 0.05 to 0.08% below two and code 0 reached only +0.99%, so Cc was
       widened to 3.98 um and Cf's short unit shortened by 1.0 fF.
     - ``trim_span`` at every corner (rows trim_gain_code_0 and
       trim_gain_code_63): code 0 at +1.096% to +1.121% and code 63 at -1.026%
       to -1.052% against two in the CI run of 52f845b.
   * - R34
     - output_cm_p2 was judged at three corners and at no mismatch seed. At
       the eight seeds at tt it spread over -6.2 to +10.1 mV, one seed past
       the 10 mV bound.
     - low
     - The VBN replica chain of avemdac_bias has sixteen fingers at 40 uA
       instead of four at 10 uA, and the CMFB's anchor devices are 10 um long
       instead of 2.5 um (design note "Output common mode in P2 under
       mismatch").
     - ``stage`` at the eight seeds at tt (project row
       output_cm_p2_mismatch): -0.8 to +8.6 mV in the CI run of 52f845b, and
       output_cm_p2 -6.0 mV at fast_hot.
   * - R35
     - dc_gain figures leave out the outputs' switch load, with which
       dc_gain_fullscale fails at fast_hot; psrr figures, here too, are read at
       a residue of 0.1 V.
     - medium
     - Stated beside the rows.
     - README and datasheet tables.
