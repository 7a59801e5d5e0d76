======================
Caepix design review
======================

1. Review of the plan
=====================

The plan was reviewed against the specification before any circuit was
designed, by reviewers who worked concrete cases through it by hand. A second
review of the plan found three more cases, which are listed as S1 to S3. The
table gives each failing case, its severity, the fix or the reason for none,
the run or test that covers it and its status. The status figures come from
``signoff run signoff/caepix.toml`` in the CI run of commit 6174e29,
with the core drawn and extracted and the other blocks as schematics, unless
another run is named. Listed cases are rows of the project's own
configuration that are printed and gate nothing.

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
       ``vref_v``) and ``csa_loop`` at every corner.
     - Fixed. AOUT 0.970 V at tt and 0.726 V at ss_cold.
   * - 2
     - The replica's Gm was half of Cd/tauF, so SH undershot by 13 to 16%
       and a 2210 e- photon 200 ns after 8000 e- was lost.
     - blocking
     - Mirror-loaded replica with Gm = 2k/RF and Cd = 2k CF.
     - ``tail_residual`` and ``tail_residual_mismatch`` (binding) and
       ``undershoot`` (listed) in ``tail``, ``pulse_pair`` (listed) in
       ``pixel``, every corner.
     - Residual -0.30 to -0.45% over the corners and -0.43 to +0.83% over
       30 mismatch samples at tt. Undershoot 24 to 36 e- within 12 us once
       CC was doubled. The pulse pair is counted at every corner.
   * - 3
     - The gain budget left out the amplifier's rise and the MIM spread, so
       ss_hot fell to 19 to 21 uV/e-.
     - blocking
     - Gain centred between its limits; Cd, Cf, Co and CF from one 5 fF
       unit.
     - ``gain`` in ``pixel``, every corner.
     - Met, 22.2 (ss_hot) to 31.7 uV/e- (ff_cold) with exact photon
       charges.
   * - 4
     - Cd behind a resistor loaded AOUT resistively and cost 10% of the
       peak.
     - serious
     - Cd and the replica feed the virtual ground SUM; the second pole is a
       passive Ro Co.
     - ``csa_loop`` and ``gain``, every corner.
     - Fixed. Margin 99.6 degrees or more.
   * - 5
     - Fifteen long replica units loaded AOUT with up to 1.8 pF, and a
       short replica drifted against the pair over temperature.
     - serious
     - Replica of twelve Krummenacher units a side (the pair has two), in
       the pair's own bin, with its offset kept off Rf.
     - ``tail_residual`` at -20 and 70 C; untrimmed spread in ``trim``.
     - Residual -0.45% at ss_cold and -0.41% at ss_hot. Untrimmed spread
       324 e- rms at tt.
   * - 6
     - With the replica referenced to VREF, leakage moved the baseline by
       270 to 540 e- per nA, and 1 Mcps by 95 to 190 e-.
     - serious
     - The replica's output reaches SUM through CC, so no DC from the
       replica moves the baseline.
     - ``gain_leakage_0na`` and ``residual_leakage_0na`` (binding),
       ``gain_leakage_5na`` and ``residual_leakage_5na`` (listed) in
       ``leakage``, ``baseline_rate`` (listed) in ``pixel``, every corner.
     - In transient, 0 and 5 nA move the gain by 0.14% or less, and the
       residual stays between -0.30 and -0.46%. Under 1 Mcps the baseline
       sits 84 to 143 e- low, which any AC-coupled unipolar chain shows and
       which stays listed.
   * - 7
     - At ff_cold with CF of 8.2 fF, 8000 e- drove the pair to 0.60 of
       IKRUM/2 and the return was no longer exponential.
     - serious
     - CF of 30 fF and tauF near 160 ns (0.28 of IKRUM/2 at tt).
     - ``return_2210_ns`` and ``return_8000_ns`` in ``pixel``.
     - Fixed. 140 and 141 ns at tt, 103 ns at ff_cold for both.
   * - 8
     - The shaper's output and its feedback end were one node, so its loop
       could not be opened.
     - serious
     - SHA and SHFB are separate ports, joined in ``pixel``.
     - ``shaper_loop``, every corner.
     - Fixed. Margin 66.6 degrees or more.
   * - 9
     - Each trim sample set its own VTH, so shaper and replica offsets never
       reached the trim.
     - serious
     - One VTH from the deck with mismatch off; a threshold is the charge,
       to 4 e-, at which HIT first crosses VDDA/2.
     - ``trim``, 30 samples at tt; ``tests/test_trim.py``.
     - Met. Trimmed spread 15.1 e- rms, codes 4 to 30.
   * - 10
     - A model fed with an ideal step overestimated the peak by 10.6%.
     - serious
     - The model drives its transconductance into the loaded AOUT.
     - ``model_agreement``.
     - Met. The model's 2210 e- peak lies within 0.69% of the transistors'
       at every corner.
   * - 11
     - CTEST gives 70.8 mV per 2210 e-; the 1/f noise of the input device
       is near 55 e-; the RF CF zero costs margin.
     - minor
     - Budget lines corrected.
     - ``enc`` and ``csa_loop``.
     - ENC 133 to 170 e- rms with exact photon charges; margin above.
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
     - Met, -0.30 to -0.45%.

2. Review of the first cut
==========================

The first cut was read as a netlist and run again, outside CI, on scratch
copies of its benches. The table gives each failing case found, its
severity, the repair and the run or test that covers it, with its status.
The figures come from the same run as those of section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
     - Status
   * - R1
     - Every photon source was a trapezoid of height Q/4 ns with 1 ns
       edges, so it carried 1.25 Q, and every gain and ENC figure was off by
       that factor.
     - blocking
     - Each source's height is Q over its flat top plus one edge. The gain
       was recentred with five Cf units, tauI of 20 ns and tauO near 16 ns.
     - ``tests/test_photons.py`` reads back the charge of every bench's
       source in ngspice and shows that the old pulse carries 1.25 Q;
       ``testpulse`` (binding, tt) in ``pixel``; ``gain``, every corner.
     - Fixed. The test pulse through CTEST gives a peak 2.2% above the
       current pulse at tt (limit 3%). Gain 22.2 to 31.7 uV/e-, at least 11%
       inside both limits.
   * - R2
     - The replica's second input was a separate copy of the VREF stack,
       whose mismatch against AOUT saturated the offset servo in some
       samples; the servo tail sat in triode at ss_cold.
     - blocking
     - The second input is the Krummenacher VREF, a port of
       ``krummenacher`` and ``csa_core`` (table below). Servo stacks of
       0.42/20 and 0.42/10 um and a larger mirror load keep the servo tail
       saturated.
     - ``tail_residual_mismatch``, ``servo_headroom`` and ``servo_range``
       (binding, 30 fixed-seed samples at tt) and their corner rows in
       ``tail``.
     - Fixed. Residual -0.43 to +0.83% over 30 samples, servo tail at
       least 367 mV above VDSAT over the samples and 181 mV at ss_cold.
   * - R3
     - The leakage sink gave 138 e- of ENC, and the margin at ss_hot was
       4.5%.
     - serious
     - The sink and diode stacks start with ten short units, which keeps
       the stack's inner nodes fast (0.57 times shot noise over the band).
       The bias stacks are long units, the cascode gate is filtered, the
       shaper's input pair runs at 2.5 uA a side and tauI is 20 ns.
     - ``enc``, every corner, with its five largest contributions by
       device.
     - Fixed. 133 to 170 e- rms on the extracted core, 151 at tt (stretch
       180 met).
   * - R4
     - MOS filter capacitors sat near threshold, at half their value.
     - serious
     - VKRUM is held by MIM; the other holds are inverted lvt PMOS or NMOS
       to VSSA, each comment giving its worst-corner value.
     - ``filter_caps`` in ``benches/crossings.toml`` (schematic), tables
       in the design notes.
     - Fixed. CKRUM 5.78 to 5.93 pF, the VKRUM hold 1.21 to 1.56 pF, the
       VREF hold 1.33 pF, the load and cascode holds 0.75 pF and the
       baseline filter 1.48 to 1.52 pF over the corners.
   * - R5
     - The undershoot window ended 1 us after the 8000 e- photon, before
       the deepest dip.
     - serious
     - A lone 8000 e- photon watched for 12 us.
     - ``undershoot`` (listed) in ``tail``, every corner.
     - Met after CC was doubled to 9 pF: 24 to 36 e- against 40, and 35 e-
       at the ff crossing with high passives.
   * - R6
     - The leakage rows compared operating points of an AC-coupled chain
       and read 0 by construction.
     - serious
     - Transient gain and residual at 0, 1 and 5 nA; 0 nA binding, 5 nA
       listed.
     - ``gain_leakage_0na``, ``residual_leakage_0na`` and their 5 nA
       twins in ``leakage``, every corner.
     - Fixed. Gain within 0.14%, residual -0.30 to -0.46%.
   * - R7
     - The loop gain sat near 1.2 to 1.4 from 20 to 100 MHz at ss_cold,
       and large signals had not been shown.
     - serious
     - A 50 000 e- overload photon at every corner, and the least margin
       within 6 dB of unity as its own row.
     - ``overload_recovery`` (30 us) and ``overload_ringing`` in
       ``overload``; ``csa_phase_margin`` and ``csa_margin_6db`` in
       ``csa_loop`` on the extracted core, every corner.
     - Fixed. Back within 1% in 9.0 to 17.3 us with one baseline crossing;
       margin 99.6 deg, and 80.4 deg or more within 6 dB of unity.
   * - R8
     - The trim switch comment gave 14 nA where bit 4 carries more; the
       discriminator's input device and the shaper's load had little
       headroom.
     - minor
     - Comments corrected. XSO and XSL resized. The trim DAC reference was
       also cut to 15 units, because the first-cut range left a sample at
       the end code.
     - Saturation margins in the design notes; ``make crossings``.
     - Fixed. Every shaper device keeps 98 mV or more; the discriminator's
       input pair keeps 170 mV at the slow crossing.

The review moved one port, and the second IKRUM range (section 3) added
SERVO and RANGE. The block ports, as they now stand, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Ports
   * - ``krummenacher``
     - IN FB IKRUM VKRUM VREF SERVO RANGE VDDA VSSA
   * - ``csa_core``
     - IN TP AOUT FB IBCSA IKRUM VKRUM VREF SERVO RANGE VDDA VSSA
   * - ``shaper``
     - IN SUM SHA SHFB SH VKRUM VREF SERVO IBSH IBL VDDA VSSA

3. Review of the drawn core and the plan for the later work
===========================================================

The drawn core and the model were run again outside CI, and the plan for
the second IKRUM range and the pixel logic was reviewed by reading before
any of it was built. The table gives the rows that the second IKRUM range
settles, with the repair and the run that covers each. The status figures
come from the CI run of commit 6174e29, from ``signoff run
signoff/caepix.toml`` on the extracted core with the schematic shaper and from
``signoff run signoff/csa_core.toml`` for the core alone.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 18 20

   * - #
     - Failing case
     - Severity
     - Repair
     - Covered by
     - Status
   * - R12
     - The drawn pair's FB devices ended their diffusion 0.36 um past the
       gate while the VREF devices' diffusion ran on, a length-of-diffusion
       stress difference that the extraction does not see.
     - minor
     - The redrawn core runs the pair's diffusion on through a shorted
       dummy at each end, so every pair gate has a contacted region and
       another gate on both sides. The distances to the diffusion's ends
       still differ (1.72 um outside each FB unit, 4.72 um beside each
       VREF unit), and no model used here reads them.
     - Layout read; LVS in ``signoff run signoff/csa_core.toml``.
     - Drawn. LVS match, and SIGNOFF PASS for ``csa_core``.
   * - P1
     - At RANGE = 1 with 50 nA of leakage the replica pushes 300 nA of
       offset into its servo, whose tail was one VKRUM unit (60 nA, or
       240 nA if it followed RANGE). The replica's output runs to a rail and
       the pole-zero is lost.
     - blocking
     - The servo's tail comes from an unswitched copy of the IKRUM pin diode
       (port SERVO) in both ranges: two tails of four units, 480 nA in all,
       with 3.2 MOhm between the pair's sources.
     - ``servo_headroom_range1`` in ``tail``; ``servo_headroom_50na``,
       ``gain_leakage_50na`` and ``residual_leakage_50na`` in ``leakage``;
       every corner.
     - Met. At RANGE = 1 at ss_cold, the worst corner, the servo tail keeps
       99.6 mV above VDSAT with 1 nA and 142.6 mV with 50 nA. With 50 nA
       the gain moves by 0.69% at most and the residual stays between
       -0.43 and -0.69%.
   * - P5
     - At RANGE = 1 the leakage path's one diode and sink stacks would
       carry 120 to 145 nA, four to five times their density, so the sink
       leaves saturation at ff_hot.
     - serious
     - A switched diode and sink stack, three units wide. Their gates
       (leak_range) are joined to leak by XLEAKPASS at RANGE = 1 and held at
       VSSA otherwise, so no switch sits on IN.
     - ``sink_headroom_50na`` in ``leakage``, every corner; the planted
       fault ``range_sink_missing`` must fail ``tail_residual_range1``.
     - Met. At 50 nA the sink keeps 272.2 mV or more above VDSAT at every
       corner, least at ff_hot. With the fault planted the residual reads
       -1.23 to -3.02% and ``tail_residual_range1`` fails at every corner.
