=====================
Caepix design notes
=====================

Each entry records a failure met while the first cut was designed, with its
cause and the fix that went in. Figures are from the schematic at the typical
corner unless a corner is named, and come from ``signoff sim`` on the bench
given or from the study script given.

1. Charge amplifier and Krummenacher network
============================================

The failures below were met on the core before the pixel was joined.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - AOUT overshot by 30% on its return after 8000 e- with the planned
       pair of two 0.42/20 um units in series and CF of 15 fF
       (``make study``, ideal integrator).
     - The channel delay of the long pair is comparable with tauF, so the
       return has complex poles.
     - CF of 30 fF and one 0.42/4 um unit a side, at half the overdrive.
       The same study shows no overshoot and a 1/e time of 161 ns.
   * - The operating point gave NaN at ss_cold and ss_hot.
     - The kit's ss model of a 0.42/20 um nfet_01v8 returns NaN near
       VDS = 0.
     - Every long NMOS unit is 0.5 um wide.
   * - The input branch ran at 22 uA instead of 30 uA.
     - The pfet_01v8 threshold depends on width (1.003 V at 1.74 um,
       1.049 V at 17.4 um), so a wide load does not copy a narrow diode.
     - The load is ten units of the bias diode.
   * - The cascode node sat at 0.54 V.
     - The same width effect, and a triode bias device 16 um long.
     - Three bias units in series and a 10 um triode device give 0.30 V.
   * - The loop bench with CF on AOUT read only the Krummenacher loop
       (0.98 MHz).
     - A cut between AOUT and FB left the CF path closed.
     - CF sits between IN and FB, so the cut opens every feedback path.
   * - The first ENC estimate was 234 e-.
     - Noise of the IKRUM mirror and the VREF stack reached IN through
       VKRUM and VREF.
     - Gate capacitors on VKRUM and VREF and 20 um long mirrors.
   * - The leakage sink alone gives about 130 e- of ENC.
     - Its 30 nA of drain current at a 32 ns shaping time. Longer stacks of
       one to eight units all gave 127 to 137 e-.
     - Not fixed. ENC is 137 to 191 e- rms over the corners, within its
       limit, and 162 e- rms at tt, within the stretch goal.

2. Shaper
=========

The failures below were met on the shaper alone and then in the pixel.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Loop crossover 7.9 MHz with 39 degrees.
     - Large output-device gate and a 2 uA first stage put the second pole
       low.
     - Output device at L = 0.5 um and a 3 uA first stage, then smaller lvt
       mirror loads.
   * - The replica's offset would move the baseline by about 600 e-
       (estimated from the kit's mismatch coefficients).
     - The 11 nA sigma of the replica pair reaches Rf at DC.
     - The replica output reaches SUM through CC (4.5 pF), and a weak pair
       returns its DC current.
   * - Baseline sigma of 78 mV over mismatch.
     - The IBL mirror chain into the baseline resistor mismatched by 7%.
     - IBL flows straight through its pin diode and the 250 kOhm resistor.
   * - Gain of 44 uV/e- in the first joined pixel, above the 40 uV/e-
       limit.
     - The estimate 0.85 (q/CF)(Cd/Cf)/e, 30 uV/e-, was a third below the
       simulated peak of the joined chain.
     - Cf of 30 fF (six units) and Rf of 1.07 MOhm give 28.0 uV/e-. The DAC
       reference went from 30 to 20 units to keep the LSB near 45 e-.
   * - Residual of -1.34% of the peak 300 ns after 8000 e-, against the
       project's 1% row.
     - Two slow tails: the Krummenacher leakage loop lifts AOUT by 1.2% of
       the step about 1.5 us later, and the CC servo returns the replica's
       charge with 20 us.
     - CKRUM doubled to 5.8 pF, the servo pair made of three units in
       series, and Cd trimmed to 70 units. The residual is -0.35 to -0.58%
       over the corners.
   * - The residual reached -1.9% at ss_hot.
     - A one-plate CF and the 5 fF units of Cd spread differently over the
       capacitor corners, so Cd/CF moved by 7%.
     - CF is six units of the shaper's cell, so the zero tracks tauF at
       every corner.
   * - After the supply ramp the gain was 13% low.
     - The pseudo-resistor that made the replica's low-pass input latched
       at 1.54 V when AOUT overshot during power-up, which left the replica
       output at 0.01 V.
     - The second input is a copy of the Krummenacher VREF stack. CC
       already blocks the replica's DC, so no tracking low-pass is needed.
   * - The shaper baseline was still 1.1 mV off 200 us after the ramp.
     - The CC servo settles with about 40 us.
     - The start-up run lasts 400 us, where the baseline is within 1 uV.
   * - The offset servo's tail XOT sat in triode at ss_cold (VDS 22 mV
       below VDSAT, 45 nA instead of 60 nA).
     - Three 0.42/20 um units in series need a VSG near 0.98 V at 30 nA
       and ss_cold, above a 0.65 V mirror node and below 1.7 V.
     - Servo stacks of 0.42/20 and 0.42/10 um, and a 4/2 um mirror load
       30 mV lower. XOT keeps 115 mV at ss_cold (``servo_headroom``) and
       322 mV or more over 30 samples at tt.
   * - The servo was noted as settling in about 40 us. The replica output
       returns with 12.5 us after 8000 e- (``tail`` at tt, first cut).
     - The three-unit stack has a gm near 0.36 uS against CC of 4.5 pF.
     - No change of CC. The dip it leaves is near e tauI / tauservo of the
       peak, so the shorter tauI keeps it at 28 to 45 e- with a servo of
       about 10 us.
   * - Gain of 17.9 (ss_cold) to 27.4 uV/e- (ff_cold) once every photon
       carried its stated charge.
     - Cf of 30 fF had been sized with photons of 1.25 times their charge.
     - Cf of five units, and tauO near 0.8 tauI, which lifts the peak by
       about 10% over equal time constants. The gain is 23.7 (ss_hot) to
       34.3 uV/e- (ff_cold) in ``pixel``.
   * - ENC of 200 e- rms at tt, 57 e- of it from the shaper's input pair
       and 50 e- from the replica mirror.
     - The pair's white noise at SUM at 1.5 uA a side, the mirror's
       current noise into SUM, and a 32 ns shaping time where parallel
       noise dominates.
     - The first stage runs at 2.5 uA a side and tauI is 20 ns (section
       2.1). ENC is 178 e- rms at tt in ``enc``.
   * - A dip of 4% of the peak 100 ns after 8000 e- at ff_hot, once tauO
       was shortened (``tail``).
     - The 4 uA sink of the output stage slewed while SHA fell, with Co
       fed through 50 kOhm.
     - Co of 32 units behind Ro of 91 kOhm and a 5 uA sink. The dip is
       0.3% at ff_hot.
   * - XSL2 had 44 mV above VDSAT at ff_hot.
     - The output device's VSG, which sets XSL2's VSD, fell to 0.30 V.
     - XSO at 4/0.5 um and 5 uA, XSL at 2.5/1 um. XSL2 keeps 139 mV.
   * - The gain depended on the fixture's threshold by up to 4.8% at
       ss_cold: 23.26 uV/e- with VTH 50 mV below the baseline, 24.38 with
       the discriminator idle.
     - The discriminator's input capacitance changes with its state, and
       SH carries only 160 fF of Co.
     - ``pixel``, ``tail`` and ``leakage`` measure the 2210 e- gain with VTH
       at half its peak, taken from a coarse first run.
   * - Over 30 mismatch samples at ss_cold the residual spreads from -0.94
       to +1.01% (outside CI, an interrupted ``tail`` run with
       ``--samples 30`` at every corner). At tt it spreads from -0.53 to
       +0.58%.
     - The spread sits within 0.5 us of the photon and follows the core's
       return time: AOUT's 1/e time is 185 ns in the +1.01% sample against
       171 ns nominal. A 4% mirror error, one replica unit 24% wider, XFB
       5% wider or one more unit of Cd each move the tail by less than
       30 e-.
     - Not fixed. ``tail_residual_mismatch`` holds tt. The single-unit
       Krummenacher tail and pair set tauF, while the replica averages six
       tail copies.

2.1 Shaping time
----------------

Parallel noise dominates the ENC, so tauI was shortened until the series
noise of the input device and of the shaper's input pair caught up with
it. The table below gives runs of the ``enc`` deck, outside CI, on copies
of the shaper with the 2.5 uA
first stage and Co of 64 units, and the final shaper. Below 20 ns the
ENC gains little, while the gain loses more to the charge amplifier's rise
and the drawn core's input capacitance will add series noise.

.. list-table::
   :header-rows: 1

   * - tauI, tauO (ns)
     - ENC at tt (e- rms)
     - ENC at ss_hot (e- rms)
   * - 32, 32 (first cut)
     - 200
     - 234
   * - 24, 21
     - 183
     - 211
   * - 21, 18
     - 180
     - 206
   * - 18, 16
     - 177
     - 202
   * - 20, 16 (final)
     - 178
     - 204

2.2 Filter capacitor
--------------------

The baseline filter XCBL is the shaper's only MOS capacitor. Its gate sits
on the baseline near 1 V and its drain, source and body on VSSA, so it is
inverted at every corner. Its Cgg at the operating point of the pixel,
from an operating-point run of the pixel outside CI, is listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - XCBL, two 10/10 um NMOS (pF)
     - 1.50
     - 1.52
     - 1.50
     - 1.51
     - 1.48

2.3 Saturation margins
----------------------

The table gives VDS above VDSAT at the operating point of the pixel with
1 nA of leakage, in mV, from ngspice's vds and vdsat of each device in the
same run. The
source-end units XOA1 and XOX1 of the diode-connected servo stacks run in
triode by design and are left out.

.. list-table::
   :header-rows: 1

   * - Device
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - XRA, replica pair on AOUT
     - 826
     - 731
     - 723
     - 931
     - 915
   * - XRB, replica pair on VREF
     - 863
     - 755
     - 787
     - 949
     - 971
   * - XRT, replica tail
     - 214
     - 190
     - 221
     - 200
     - 241
   * - XRD, mirror diode
     - 478
     - 542
     - 450
     - 511
     - 419
   * - XRM, mirror output
     - 443
     - 520
     - 390
     - 494
     - 366
   * - XOA2, servo stack
     - 463
     - 650
     - 479
     - 462
     - 277
   * - XOX2, servo stack
     - 472
     - 656
     - 495
     - 466
     - 291
   * - XOT, servo tail
     - 404
     - 115
     - 286
     - 509
     - 694
   * - XST, amplifier tail
     - 131
     - 163
     - 147
     - 112
     - 98
   * - XSI1, input on SUM
     - 821
     - 556
     - 649
     - 987
     - 1080
   * - XSI2, input on IBL
     - 918
     - 630
     - 740
     - 1089
     - 1203
   * - XSL1, load diode
     - 438
     - 625
     - 445
     - 441
     - 260
   * - XSL2, load
     - 341
     - 551
     - 354
     - 339
     - 139
   * - XSO, output device
     - 675
     - 528
     - 515
     - 835
     - 825
   * - XSS, output sink
     - 824
     - 910
     - 844
     - 807
     - 742
   * - XSD, IBSH pin diode
     - 561
     - 626
     - 545
     - 584
     - 503
   * - XBD, IBL pin diode
     - 586
     - 649
     - 572
     - 604
     - 527

3. Discriminator and trim DAC
=============================

The failures below were met on the block benches ``discriminator`` and
``trim_dac``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Delays of 240 and 138 ns with a mirror-loaded first stage.
     - The high-gain first stage saturates at rest and slews 0.5 to 1 V on
       a fraction of a microampere.
     - A resistor-loaded first stage with a gain near 7.
   * - 1.8 to 3.7 mV of extra offset from lvt diode loads.
     - Poor matching and large diode capacitance.
     - One shared diode with matched poly resistors.
   * - The output low level sat at 0.5 to 1 V with an NMOS second stage.
     - The inverter's NMOS stayed on during hits.
     - An lvt PMOS second stage with an NMOS mirror.
   * - The input pair entered triode at ss_cold.
     - 420 kOhm loads and a narrow shared diode.
     - 350 kOhm loads and a 4 um wide diode.
   * - The delay is 12 to 20 ns, not a few nanoseconds.
     - The first stage's time constant (350 kOhm and 17 fF) is set by the
       offset budget at 2 uA a stage.
     - Not fixed in this cut. Time over threshold is within its limit at
       every corner. At 4 uA a stage the delays fall to 7 to 10 ns.
   * - The LSB came out 7% high.
     - The output units run with 1.0 V on the drain against 0.39 V on the
       reference diode.
     - The reference count carries the 7%.

4. Testbenches
==============

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The loop benches read crossings near 90 MHz with margins of 450
       degrees.
     - The test-pulse source carried an AC value, which drove the loops
       during the loop runs. The continuous phase also gathered whole turns.
     - The AC value is set only in the ENC run, and the margin is read from
       the turn that holds the crossing.
   * - The first noise run saved no noise vectors.
     - A ``save`` for the gain transient also limited the noise analysis.
     - The saves are cleared before ``noise``.
   * - The leakage rows read 0 e- at 0 and 5 nA.
     - They compared operating points of a chain whose replica reaches SUM
       through CC, which no DC shift can cross.
     - Bench ``leakage``: the 2210 e- gain and the 8000 e- residual in
       transient at 0, 1 and 5 nA.
   * - The undershoot read 30 to 124 e- 1 us after 8000 e-, while the dip
       deepens until about 1.3 us and lasts beyond 12 us.
     - The window ended at the next photon of the pixel train.
     - Bench ``tail``: a lone 8000 e- photon watched for 12 us.
