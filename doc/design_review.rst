======================
Caepix design review
======================

The plan was reviewed against the specification before any circuit was
designed, by reviewers who worked concrete cases through it by hand. A second
review of the plan found three more cases, which are listed as S1 to S3. The
table gives each failing case, its severity, the fix or the reason for none,
the run or test that covers it and its status on the first-cut schematic.
Runs are ``signoff sim signoff/caepix.toml BENCH`` at the corners named, on
the commit that carries this table. Listed cases are rows of the project's
own configuration that are printed and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - The long pfet_01v8 pair leaves VREF near 0.26 V at ss_cold, so AOUT
       sits below the cascode floor at rest.
     - blocking
     - Pair, tail, VREF stack and replica are pfet_01v8_lvt with the well on
       the common source.
     - Operating points printed by ``pixel`` (``in_v``, ``aout_v``,
       ``vref_v``, ``cascode_v``) at every corner.
     - Fixed. AOUT 0.953 V and cascode node 0.296 V at tt, AOUT 0.710 V at
       ss_cold.
   * - 2
     - The replica's Gm was half of Cd/tauF, so SH undershot by 13 to 16%
       and a 2210 e- photon 200 ns after 8000 e- was lost.
     - blocking
     - Mirror-loaded replica with Gm = 2k/RF and Cd = 2k CF.
     - ``tail_residual`` and ``tail_residual_mismatch`` (binding) and
       ``undershoot`` (listed) in ``tail``, ``pulse_pair`` (listed) in
       ``pixel``, every corner.
     - Residual -0.34 to -0.57% over the corners and -0.53 to +0.58% over
       30 mismatch samples at tt. Undershoot 27 to 45 e- within 12 us,
       missed at ss_cold. The pulse pair is counted at every corner.
   * - 3
     - The gain budget left out the amplifier's rise and the MIM spread, so
       ss_hot fell to 19 to 21 uV/e-.
     - blocking
     - Gain centred between its limits; Cd, Cf, Co and CF from one 5 fF
       unit.
     - ``gain`` in ``pixel``, every corner.
     - Met on the schematic, 23.7 to 34.3 uV/e- with exact photon charges.
       The extracted core is not drawn yet.
   * - 4
     - Cd behind a resistor loaded AOUT resistively and cost 10% of the
       peak.
     - serious
     - Cd and the replica feed the virtual ground SUM; the second pole is a
       passive Ro Co.
     - ``csa_loop`` and ``gain``, every corner.
     - Fixed. Margin 96.2 degrees or more.
   * - 5
     - Fifteen long replica units loaded AOUT with up to 1.8 pF, and a
       short replica drifted against the pair over temperature.
     - serious
     - Replica of six Krummenacher units a side, in the pair's own bin,
       with its offset kept off Rf.
     - ``tail_residual`` at -20 and 70 C; untrimmed spread in ``trim``.
     - Residual -0.57% at ss_cold and -0.50% at ss_hot. Untrimmed spread
       204 e- rms at tt.
   * - 6
     - With the replica referenced to VREF, leakage moved the baseline by
       270 to 540 e- per nA, and 1 Mcps by 95 to 190 e-.
     - serious
     - The replica's output reaches SUM through CC, so no DC from the
       replica moves the baseline.
     - ``gain_leakage_0na`` and ``residual_leakage_0na`` (binding),
       ``gain_leakage_5na`` and ``residual_leakage_5na`` (listed) in
       ``leakage``, ``baseline_rate`` (listed) in ``pixel``, every corner.
     - In transient, 0 and 5 nA move the gain by 0.2% or less and the
       residual by 0.04% or less, while AOUT moves by up to -18.8 mV at
       5 nA (ff_hot). Under 1 Mcps the baseline sits 82 to 149 e- low,
       which any AC-coupled unipolar chain shows and which stays listed.
   * - 7
     - At ff_cold with CF of 8.2 fF, 8000 e- drove the pair to 0.60 of
       IKRUM/2 and the return was no longer exponential.
     - serious
     - CF of 30 fF and tauF near 160 ns (0.28 of IKRUM/2 at tt).
     - ``return_2210_ns`` and ``return_8000_ns`` in ``pixel``.
     - Fixed. 158 and 159 ns at tt, 114 ns at ff_cold for both, where
       8000 e- draws 0.37 of IKRUM/2.
   * - 8
     - The shaper's output and its feedback end were one node, so its loop
       could not be opened.
     - serious
     - SHA and SHFB are separate ports, joined in ``pixel``.
     - ``shaper_loop``, every corner.
     - Fixed. Margin 70.6 degrees or more.
   * - 9
     - Each trim sample set its own VTH, so shaper and replica offsets never
       reached the trim.
     - serious
     - One VTH from the deck with mismatch off; a threshold is the charge,
       to 4 e-, at which HIT first crosses VDDA/2.
     - ``trim``, 30 samples at tt; ``tests/test_trim.py``.
     - Met. Trimmed spread 11.9 e- rms, codes 3 to 28.
   * - 10
     - A model fed with an ideal step overestimated the peak by 10.6%.
     - serious
     - The model drives its transconductance into the loaded AOUT.
     - ``model_agreement``.
     - Not built yet; on the pending list.
   * - 11
     - CTEST gives 70.8 mV per 2210 e-; the 1/f noise of the input device
       is near 55 e-; the RF CF zero costs margin.
     - minor
     - Budget lines corrected.
     - ``enc`` and ``csa_loop``.
     - ENC 157 to 204 e- rms with exact photon charges; margin above.
   * - S1
     - The planned pair (two 0.42/20 um units, CF 15 fF) has a channel
       delay comparable with tauF, so AOUT rings on its return and a photon
       after 8000 e- can be lost.
     - blocking
     - CF of 30 fF and one 0.42/4 um unit a side at half the overdrive.
     - ``make study``; ``tail_residual`` in ``pixel``.
     - Fixed. The study shows 30% overshoot for the planned pair and none
       for the new one.
   * - S2
     - A signed miscount lets a dead pixel, or a missed photon and a false
       hit, read 0.
     - serious
     - Miscounts are summed as absolute differences over each photon's
       window, plus every hit outside the windows.
     - ``tests/test_measure.py`` (dead pixel reads 3, miss plus false hit
       reads 2).
     - Fixed.
   * - S3
     - No binding row held the pole-zero cancellation over temperature, so
       a replica 15% low at 70 C would pass.
     - serious
     - Binding row ``tail_residual``: SH from 300 ns after the peak of a
       lone 8000 e- photon to 12 us stays within 1% of that peak, at every
       corner.
     - ``tail``, every corner.
     - Met, -0.34 to -0.57%.
