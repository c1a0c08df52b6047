Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported nine faults (R1 to R9), each
fixed in the plan. A second reading of the plan and the specification found four
more cases (S1 to S4). This table keeps each case with its severity, the fix or
the reason for none, and the run or test that covers it.

Every figure below comes from the schematic, since no block is drawn yet, and
from ``signoff sim signoff/avemdac.toml BENCH --corner CORNER`` of the named bench
unless the row names another run. Runs that belong to the corner sweep or to a
part that is not built yet say so, and their items stand in signoff/pending.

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
     - ``comparator`` (bisection on a DC input): thresholds +97.96 and
       -97.99 mV at tt, +96.84 and -96.84 mV at slow_cold, decision 0.50 ns
       and 0.81 ns at 5 mV of overdrive. The eight mismatch seeds and the
       ff, 1.14 V, 105 C case are not run yet.
   * - R2
     - At L = 0.13 um both devices of a transmission gate are off near
       mid-scale at slow_cold. Tracking error is about 16% and the flip
       switch puts a 13 MHz pole in the loop.
     - high
     - Every switch length comes from the device sweep (doc/devices.md), so
       both devices conduct from 0.35 to 0.75 V at slow_cold. The input gates
       are single-finger NMOS, because narrow fingers raise the threshold.
     - ``switches``: input gate at most 155 ohm (tt) and 247 ohm (slow_cold),
       flip switch 361 and 641 ohm, tracking time constant at most 0.41 and
       0.61 ns. ``stage`` converts at slow_cold with 0.78 mV of error.
   * - R3
     - Triode devices cannot set the booster output common mode. At
       slow_cold they are off and the folding node moves by 0.3 to 0.5 V.
     - high
     - Each booster holds its output common mode at the bias replica (VBNC or
       VBPC) with a continuous-time differential-difference loop.
     - ``op`` at tt and slow_cold: folding node 0.211 and 0.223 V, PMOS
       cascode source 1.008 and 0.944 V, booster_n output 4 and 6 mV from
       VBNC, booster_p output 5 and 12 mV from VBPC. Least vds - vdsat in the
       OTA 47 and 76 mV. Rows pm_booster_n_cm and pm_booster_p_cm in ``stb``.
   * - R4
     - AC, loop-gain and noise decks tied through 1 Tohm sit at a rail, and
       transient benches would read CMFB recovery.
     - high
     - DC paths that copy the switched-capacitor steady state. Each deck
       prints its operating point and refuses to print its figure unless the
       output common mode is within 10 mV of VCM. The Cf paths and the CMFB
       control path are inductors rather than 1 Gohm, because gate leakage of
       16 to 60 pA would lift the summing nodes by 16 to 60 mV through 1 Gohm.
       Transient benches start from a nodeset near the steady state and drop
       four conversions.
     - ``amp_ac``, ``stb`` and ``noise`` at tt print an output common mode
       within 2 mV of VCM. The stage transient settled its output common mode
       about 35 mV above the .op value with the first CMFB. The CMFB now ties
       the outputs to VCM in P1, and the comparison at the end of P2 is not
       repeated yet.
   * - R5
     - The boosted gain was added wrongly. The true sum is 77 to 84 dB at
       fast_hot.
     - medium
     - Budget each corner, with the unboosted gain at least 48 dB and each
       booster at least 42 dB at fast_hot.
     - ``amp_ac``: 94.8 dB at tt and 88.4 dB at fast_hot. The unboosted gain
       at fast_hot is 42.8 dB, short of its 48 dB target, and the boosters
       give 47.3 and 50.8 dB there. The ff, 1.14 V, 105 C case is not run
       yet.
   * - R6
     - No room at the top of the output swing at slow_cold with a 0.6 V
       common mode.
     - medium
     - Common mode 0.55 V. The stage bench includes plus and minus 0.39 V.
     - ``stage`` at slow_cold: 0.78 mV worst error over the eight levels.
       ``stage`` at tt with trim codes 0 and 63 (``--at code=0,63``) keeps
       every decision right at full scale.
   * - R7
     - The NMOS cascode and booster_n stack does not close at 0.13 um at
       slow_cold.
     - medium
     - Cascode length 0.5 um from the device sweep. booster_n's common mode
       follows VBNC.
     - ``op`` at slow_cold: booster_n least vds - vdsat 77 mV. booster_n loop
       phase margin 63 degrees at slow_cold (``stb``).
   * - R8
     - CI holds about 1,100 conversions, 23 to 50 minutes on eight cores.
     - medium
     - Measure one conversion first, start near steady state, aim faults at
       the stage bench, record each bench's time.
     - One conversion of the whole stage takes about 8 CPU seconds at
       slow_cold (``stage``, 99 s for 12 conversions). CI wall time is in the
       README.
   * - R9
     - The trim span falls short of plus and minus 1.0%, and the parasitic on
       T shrinks the step.
     - low
     - Cc and the Cf offset are sized with the estimated Cp,T. The procedure
       takes its step from the characterised array.
     - ``stage --at code=0,63`` at tt: gain +1.02% at code 0 and -0.94% at
       code 63, so one step is 0.031%.
   * - S1
     - The tester reads the residue through a 9-bit back end (1.56 mV steps).
       Two single readings give up to 0.49% of gain error, and a verifying
       conversion at 0.36 V hardly moves with gain.
     - high
     - Each level is read over 256 conversions whose inputs step across one
       back-end step, and the gain is fitted through all of them. The check
       runs at 0.20 V against the reading at the same input before trim, so
       the offset cancels, and its allowance comes from the measured scatter.
     - ``tests/test_trim.py`` on 9-bit quantised residues with 0.3 mV rms of
       seeded noise: single readings miss by more than 0.1%, 256 stepped
       conversions scatter by less than 0.02%.
   * - S2
     - The booster and CMFB loops close inside the drawn core, where a
       stability bench cannot open them.
     - medium
     - avemdac_amp brings out both ends of every internal loop as a port
       pair, seven pairs in all, joined by nets in avemdac.
     - ``stb`` injects at those pairs on the schematic. The extracted core
       is not drawn yet.
   * - S3
     - The trim register resets to 32 at every power-up, so a trimmed part
       loses its code and still flags its codes as valid.
     - medium
     - The chip keeps the tester's code in non-volatile memory and writes it
       after every reset. avemdac_ctrl holds its valid flag low until that
       write.
     - Not built yet. avemdac_ctrl, its reset test and the tester's check
       after reload are pending.
   * - S4
     - The sampling budget bounds the tracking time constant but not its
       change with signal. A 1 ns swing gives a third harmonic near -56 dB at
       1 MHz, and no bench moved its input.
     - medium
     - The time constant may vary by at most 0.2 ns over 0.35 to 0.75 V at
       every corner, and a tracking bench samples a moving input.
     - ``tracking`` (rows tracking_h3, tracking_tau, tracking_spread): third
       harmonic -85.0, -79.5 and -90.2 dBc at 1 MHz, spread 0.060, 0.136 and
       0.025 ns at tt, slow_cold and fast_hot. The model's tracking term is
       not built yet.
