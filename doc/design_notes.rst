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
   * - With photons of their exact charge, ENC was 200 e- rms at tt and
       234 e- rms at ss_hot (``enc``), and the leakage sink alone gave
       129 e- at tt.
     - The sink, five 0.5/20 um units in series, made 1.7 times the shot
       noise of its 30 nA over the shaper's band. Above 1 MHz the channel
       capacitance of the long units shorts the nodes of the stack, so the
       top unit alone sets the noise, 2.4 times shot noise at 5 MHz. The
       1/f noise (6 e-) and the diode's noise through CKRUM (2 e-) are
       small.
     - Ten 0.5/1 um units on top of the five long ones, in the sink and in
       the diode. Over the band the stack gives 0.57 times shot noise at
       the same gm (214 nS). The sink falls to 79 e- at tt.
   * - The IKRUM pin diode, its copy and the VKRUM diode gave 34 e- at tt
       and 47 e- at ss_hot through the tail (``enc``).
     - Single 1/20 um units make 1.6 times shot noise, and the PMOS gate
       capacitor on VKRUM sat near threshold (0.56 to 0.67 pF).
     - Pin diode, copy and VREF stack sink are stacks of five long units,
       and VKRUM is held by 1.2 to 1.6 pF of MIM to VDDA. Their share falls
       to 13 e- at tt. The stacked copy also carries 60.3 nA where the
       single unit carried 61.7 nA, so the return (``pixel``) is 166 ns at
       tt and 120 ns at ff_cold, where 8000 e- draws 0.36 of IKRUM/2.
   * - The cascode bias line gave 29 e- at tt (``enc``).
     - Its noise moves the cascode node, whose capacitance couples it into
       AOUT.
     - The cascode gate is fed through five triode PMOS units (8 to
       11 MOhm) with a 0.75 pF gate capacitor. ENC is 158.6 e- rms at tt
       and 186.4 e- rms at ss_hot.
   * - A 50 000 e- photon leaves SH 3.8 to 5.0% of the 8000 e- peak below
       its baseline, and it takes 14.6 to 25.9 us to come back within 1%
       (``overload``, ff_cold and ss_hot).
     - The charge that the pair removes from IN passes XFB into CKRUM and
       raises the sink's current by gm Q/CKRUM, which the leakage loop
       returns with about 15 us. The same tail deepens the undershoot after
       8000 e-.
     - Not fixed in this cut. The return is monotonic with one baseline
       crossing at every corner, and the project's row holds it to 30 us.
       A larger CKRUM makes the tail shallower and longer, not shorter.
   * - The Krummenacher pair could not be drawn common-centroid.
     - XREF and XFB were one 0.42/4 um unit each.
     - Two units a side (XREF1 and XREF2, XFB1 and XFB2) drawn B A A B, and
       two units at the bottom of the VREF stack, so every unit still runs
       at 15 nA. The replica follows with twelve units a side on its six
       tail copies. The pair's gm rises by about 18% in moderate inversion,
       so the return (``pixel``) falls from 166 to 141 ns at tt.
   * - On the drawn core the residual after 8000 e- was -1.15% and the
       undershoot 133 e- at tt (``tail``), against -0.40% and 32 e- with the
       schematic core.
     - 13.9 fF on the pair's common source, 7.2 fF of it the well. The
       pair's end dummies had their gates on leak and their bodies on the
       well, and FB, VREF and leak ran over the well. The pair's own node
       time constant then shapes the return, which the schematic replica
       does not copy.
     - Dummies as separate strips tied wholly to the well, a well that
       covers only the pair and its tie, and the heads outside it. The node
       carries 7.6 fF, and ``tail`` gives -0.41% and 33 e- at tt.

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
   * - Under a 3 Mcps Poisson train of 2210 e- photons the SH baseline
       sinks by about 350 e- within 30 us, and the time over the
       half-energy threshold falls from 52 to 38 ns (``rate_train.py`` at
       its defaults of 3 Mcps, seed 1 and 40 us, tt, extracted core,
       outside CI).
     - The same sag as the listed baseline case at 1 Mcps (85 to 151 e-),
       which grows with the rate, from the AC coupling of the replica path.
     - Not fixed. The count loss of the train includes it, and the model
       must carry CC and the servo to see the same threshold under rate.
   * - The dip below the baseline after a lone 8000 e- photon reached 43 e-
       at ss_cold (``tail``) and 48 e- at the ff crossing with high
       passives, against the project's listed 40 e-.
     - The AC coupling returns the pulse's area over the servo's time
       constant, so the dip is near that area over 10 us.
     - CC doubled to 9 pF (forty plates), which moves the corner to about
       20 us. The dip is 19 to 31 e- over the corners and 35 e- at the ff
       crossing, the residual -0.23 to -0.40%, and the recovery from
       50 000 e- 15.9 us at ss_hot (``tail``, ``overload`` and
       ``crossings.toml`` runs of single corners, outside CI).
   * - The baseline between photons of a steady 1 Mcps train sits 85 to
       151 e- low (``pixel``), against the project's listed 40 e-.
     - No path carries DC from AOUT into SUM, so the mean of SH must equal
       its quiet level and the baseline sinks by the rate times the pulse
       area (about 110 e- at 1 Mcps). A DC-coupled replica would halve it,
       because the Krummenacher leakage loop takes the mean signal current
       as leakage and returns half of it through the sink.
     - Not fixed, listed. Doubling CC left -100.7 e- at tt (read 36 us into
       the train, where a 20 us servo has settled to 84%), and a
       DC-coupled replica in a scratch copy gave -57.0 e- at tt with its
       offset moving the baseline by 71 mV. Only a baseline restorer or a
       bipolar shape would meet 40 e-.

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
   * - Over 30 samples at tt one threshold needed code 31, the end of the
       range, and stayed 62 e- above its target (``trim``, 20 reference
       units).
     - The untrimmed spread is 230 e- rms, and the thresholds sit about
       120 e- above half energy on average, because HIT needs some overdrive.
       An LSB of 37 e- left 16 steps for 590 e-.
     - 15 reference units, for an LSB near 1.7 nA (about 50 e-). Codes 10
       to 26 are used and the trimmed spread is 14.4 e- rms.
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
   * - Every figure with leakage at a hot or cold corner ran at another
       leakage than its row states: 1 nA read 1.62 nA at 70 C and 0.49 nA
       at -20 C.
     - The sensor diode's model carried an EG of 0.1 eV, which scales its
       saturation current, and so the leakage, with temperature.
     - EG of zero beside XTI of zero, so the leakage is the stated value at
       every temperature.

5. Layout of the core
=====================

The failures below were met while the core was drawn by ``make layout``.
They were shown by ``signoff run`` with ``--only drc,lvs`` and by
``signoff extract`` on scratch configurations of the amplifier, the
Krummenacher network and the core, and by ``signoff sim`` of the ``enc``
and ``tail`` benches with the extracted core in place of its schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Magic's latch-up rule LU.2 failed in the middle of CKRUM.
     - The two 20/20 units had a p-tap only on their source side, more
       than 15 um away.
     - A p-tap row above the gate heads, its met1 split where the leak
       pins cross it.
   * - The first CF array extracted 2.55 fF between FB and IN beyond its six
       units, which would lower the gain by 8%.
     - All units stood on one met3 plate with top plates as large as CAPM,
       and Magic counts every met4 edge over met3 as FB to IN.
     - One plate per unit, 1.25 um apart, with 0.5 um top contacts and
       0.3 um straps across the gaps. The extracted FB to IN wiring is
       1.46 fF.
   * - The gain on the extracted core is 21.8 uV/e- at tt and 17.9 uV/e- at
       ss_hot, against 22.5 and 18.2 on the schematic; ENC rises from 199
       to 205 e- rms at tt and from 234 to 238 e- rms at ss_hot.
     - 15.4 fF of wiring on IN, 7.8 fF of it to VSSA, with a 26 um met3
       run from the input gate to the sink stack and seven separate plates,
       and 1.46 fF of extra FB to IN.
     - The network is mirrored under the amplifier with the pair's IN
       column straight below the input strap, and the plates stand beside
       the input. The extracted IN wiring is 10.2 fF, 0.90 fF of it to FB.
       On the extracted core the gain is 22.23 uV/e- at tt and 18.15 at
       ss_hot, against 22.09 and 17.89 on the schematic, and ENC is 161.9
       and 188.9 e- rms, against 159.1 and 186.8.
   * - After the amplifier was redrawn for the draw-ready netlist, LVS
       found one XHOLD half between VDDA and a net of its own.
     - The n-tap rail stopped 0.18 um short of the last XHOLD column.
     - The rail runs the full width of the right-hand column.
   * - In the same redraw, LVS found the four XFILTER gates floating.
     - The VDDA wire began 5 nm above the met1 pad on the filter head.
     - The wire starts at the pad centre.
   * - KLayout nsdm.1 and psdm.1 on the redrawn amplifier.
     - The implants of neighbouring devices stood 0.02 to 0.32 um apart
       (cascode and replica, the two load rows, the cascode gate filter and
       XHOLD), under the 0.38 um spacing.
     - Implant is drawn across each gap.
   * - KLayout npc.2, then npc.1 after the first fill.
     - The NPC of the replica head and the load head stood 0.17 um apart,
       as did the NPC of the poly joining the cascode bias head to the
       XHOLD head. The first fill ended where the XHOLD head began and left
       a 0.215 um neck.
     - NPC is drawn across each gap and overlaps the XHOLD head by 0.3 um.
   * - met1.4 and met1.5 in both decks where the mirror and triode sources
       drop onto the top of the input guard ring.
     - The met1 ended flush with the mcon.
     - The met1 runs 60 nm past the mcon.
   * - Magic's licon.14 and licon.9 + psdm.5a failed on every head bar of
       the stacked 0.5 um units in the redrawn Krummenacher network, and on
       the bars next to the p-taps.
     - At a 1.1 um row pitch the poly contacts stood 0.17 um from the next
       row's diffusion (rule 0.19 um), and 0.18 um from a p-tap (rule
       0.235 um to p-diffusion).
     - Rows of 0.5 um units at a 1.12 um pitch, and taps moved clear of the
       contacts. The move also cleared psdm.1 between the VREF hold and the
       tap below it.
   * - The kit's KLayout deck failed nsdm.1 between stacked rows and npc.2
       between the joined head bars of the sink and diode rows.
     - Each strip draws its own implant and NPC, which stood 0.35 um and
       0.02 um apart (rules 0.38 um and 0.27 um).
     - One nsdm over each block of rows, and NPC across each gap between
       joined bars.
   * - Metal1 minimum area (met1.6) failed on single-contact columns of the
       0.42 um and 0.5 um units.
     - One mcon gives a met1 pad of 0.075 square um, against a rule of
       0.083 square um.
     - Columns tied in li carry no met1. The others are stretched to
       0.33 um.
   * - Notches failed li.1 at the VKRUM diode's tie and met1.2 at the
       mirror's VKRUM output.
     - The tie and the strap ended 30 nm to 70 nm short of the edge of the
       shape they joined.
     - The tie spans the whole head li, and the strap has the height of the
       via pad.
   * - In the joined core, Magic's met1.2 and KLayout's m1.2 failed where
       the amplifier's VSSA rail is joined to the network's tap at the right
       end of the short units.
     - The joining bar ended 5 nm from the step where the tap's 0.29 um
       met1 meets the 0.26 um riser above it.
     - The bar runs 0.25 um into the tap's met1.
   * - Magic's capm.11 failed beside the IN via on the plates.
     - The via's own 0.5 um met3 pad faced a CAPM 1.06 um away. Magic takes
       any met3 edge that faces a CAPM within 1.34 um for unrelated metal,
       even on the plate's own net.
     - The via lands in the met3 that joins the plates, with no pad of its
       own.
   * - KLayout's capm.2b_a and Magic's capm.11 failed at the top of the FB
       spine on the right of the plates.
     - via2 and via3 pads were drawn there, where only met4 was needed.
     - That end of the spine stays in met4.
   * - The first joined core extracted 1.09 fF between FB and IN beyond the
       six CF units.
     - The FB runs lay in the 1.25 um gaps between plate rows, 0.46 um from
       the plates. A trial with 2.5 um gaps gave 0.92 fF, and the rest is
       the six top contacts.
     - Each top is contacted at its outer edge and reached from an FB spine
       on either side of the two columns, with met3 filling the gap between
       the columns. FB to IN is 0.90 fF.
   * - On the extracted core the ``tail`` bench at tt gave a residual of
       -1.15% and an undershoot of 133 e-, against -0.40% and 32 e- on the
       schematic core.
     - 13.9 fF of wiring on the pair's common source, which the shaper's
       replica does not see: 7.2 fF to VSSA, 2.6 fF to leak, 1.9 fF to FB
       and 1.8 fF to VREF. The shorted dummies had gate, drain and source on
       leak and their body on common. The gate heads, the well tap and the
       FB strap lay in a well 1.8 um tall, and the short units' leak heads
       stood 0.21 um below it.
     - Each dummy was drawn as a 1 um gate on its own diffusion with every
       terminal on common. A li strap under the row joins the common columns
       to an n-tap at each end, so the well is 0.96 um tall and
       the heads stand outside it. The short units moved down 0.48 um, and
       leak reaches their heads from a riser left of the well. Common
       carries 7.6 fF, and the bench gives -0.41% and 33 e-.
   * - KLayout psdm.1 between the p-tap at the right end of the short units
       and the amplifier's rail, once the short units moved down.
     - The two implants stood 20 nm apart.
     - psdm is drawn across the gap.
   * - The outer FB units of the pair ended their diffusion 0.36 um past the
       gate, at the leak columns, while the VREF units' diffusion ran on.
       The halves of the pair then differ in length-of-diffusion stress,
       which the extraction does not see.
     - The end dummies stood on diffusions of their own.
     - The pair's diffusion runs on through a 1 um dummy at each end, with
       gate, source and drain on leak, so every pair gate has a 0.36 um
       contacted region and another gate on both sides. LVS drops the
       shorted dummies. The taps stand 0.27 um beyond the new ends, and the
       well is 1.26 um shorter. Common carries 7.1 fF and leak 0.8 fF more,
       and ``tail`` gives a residual of -0.30% and an undershoot of 24 e- at
       tt.

6. Filter capacitors
====================

The filter capacitors of the core are biased into inversion or made of MIM,
so that they hold their value at every corner. The table gives the gate
capacitance of each at the operating point of the whole pixel, in pF, from
``signoff sim benches/crossings.toml filter_caps --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --schematic`` on the schematic. The two
first-cut devices at the bottom were read the same way from the first-cut
cells.

.. list-table::
   :header-rows: 1
   :widths: 18 14 24 8 8 8 8 8

   * - Device
     - Node
     - Kind
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - XCKRUM1, XCKRUM2
     - leak
     - nfet_01v8, two 20/20 um, to VSSA
     - 5.85
     - 5.93
     - 5.84
     - 5.88
     - 5.78
   * - XHOLDKRUM1 to 4
     - VKRUM
     - cap_mim_m3_1, four 13/13 um, to VDDA
     - 1.38
     - 1.56
     - 1.56
     - 1.21
     - 1.21
   * - XHOLDREF
     - VREF
     - pfet_01v8_lvt, 14/14 um, to VDDA
     - 1.33
     - 1.33
     - 1.33
     - 1.34
     - 1.33
   * - XHOLD (``csa``)
     - gate_load
     - pfet_01v8_lvt, 10/10 um, to VDDA
     - 0.753
     - 0.753
     - 0.746
     - 0.760
     - 0.754
   * - XCASHOLD (``csa``)
     - cascode_gate
     - nfet_01v8, 10/10 um, to VSSA
     - 0.758
     - 0.763
     - 0.758
     - 0.759
     - 0.752
   * - XHOLDKRUM, first cut
     - VKRUM
     - pfet_01v8_lvt, 14/14 um, to VDDA
     - 0.619
     - 0.560
     - 0.655
     - 0.573
     - 0.668
   * - XHOLD, first cut
     - gate_load
     - pfet_01v8, 10/10 um, to VDDA
     - 0.686
     - 0.700
     - 0.675
     - 0.698
     - 0.672

7. Crossings
============

Each block's shortest bench was run once, outside CI, at the crossings of
the specification's ranges that the locked corners do not cover, with
``make crossings`` on commit 74848b7 (the drawn core extracted, the other
blocks schematic). The crossings are defined in ``benches/crossings.toml``.
The table lists the figure that bears on each block and its worst value
over the four crossings, and the crossing where it falls.

.. list-table::
   :header-rows: 1
   :widths: 16 24 26 20 14

   * - Block
     - Crossing
     - Figure
     - Result
     - Status
   * - ``csa_core``
     - ss, 1.7 V, 70 C, res and cap low
     - ``csa_loop`` phase margin
     - 100.8 deg (55 or more)
     - met
   * - ``csa_core``
     - ss, 1.7 V, -20 C, typical passives
     - ``csa_loop`` AOUT and IN at rest
     - 0.727 V and 0.698 V
     - working
   * - ``shaper``
     - ss, 1.7 V, 70 C, res and cap low
     - ``shaper_loop`` phase margin
     - 67.8 deg (55 or more)
     - met
   * - ``shaper``
     - ff, 1.9 V, -20 C, res and cap high
     - ``tail`` residual after 8000 e-
     - -0.59% (within 1%)
     - met
   * - ``shaper``
     - ff, 1.9 V, -20 C, res and cap high
     - ``tail`` undershoot (listed)
     - 47.9 e- (40 or less)
     - missed, listed
   * - ``shaper``
     - ff, 1.9 V, -20 C, and ss, 1.7 V, 70 C, low passives
     - ``tail`` gain
     - 23.5 to 32.3 uV/e- (20 to 40)
     - met
   * - ``shaper``
     - ss, 1.7 V, -20 C, typical passives
     - ``tail`` servo tail above VDSAT
     - 119.9 mV (50 or more)
     - met
   * - ``discriminator``
     - ss, 1.7 V, -20 C, typical passives
     - input pair above VDSAT, XM4
     - 170 mV
     - working
   * - ``discriminator``
     - ss, 1.7 V, -20 C, typical passives
     - delay, rising input
     - 19.1 ns
     - working
   * - ``trim_dac``
     - ss, 1.7 V, -20 C, typical passives
     - DNL and INL
     - 0.060 and 0.030 LSB, LSB 1.276 nA
     - working

No block stopped working at a crossing. The undershoot at the ff crossing
with high passives joins the listed undershoot case.


8. Model and count rate
=======================

The Verilog-A model (``model/caepix.va``) carries the same nodes as the
pixel between IN and HIT. Its parameters come from the ``model`` and ``rate``
benches, which run the whole pixel on transistors at the corner, take the
responses from IN to AOUT and from AOUT to SH, and fit the model's own
linear equations to them below 30 MHz (``model/runner.py``). The table lists
what failed on the way.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first fit of the amplifier on its own drove CF towards zero and
       missed the response by 6% rms (tt, ``model`` bench).
     - AOUT is loaded by Cd into SUM, which is no virtual ground near the
       shaper's crossover, so no lone capacitor on AOUT fits above 3 MHz.
     - One fit of every node at once, from the pixel's responses. The misfit
       is 0.7% rms at tt.
   * - A one-stage shaper amplifier left the fit at 45% rms error in SH
       above 5 MHz (tt).
     - Its output impedance is that of the compensation capacitor, so it
       could not drive Ro and Co as the two-stage amplifier does.
     - A first stage into its own node and an output transconductance, as
       in the cell.
   * - A misspelt model parameter gave no error (unit test of the model
       bench).
     - ngspice prints only a warning for a parameter that the compiled
       model does not have, and keeps the default.
     - The runner fails on that warning.
   * - With fixed trains from 0.5 to 6 Mcps the dead-time fit kept a 1.7%
       residual at tt, but after a tenfold Rf the counts were refused as not
       paralyzable (13.6% residual).
     - The baseline sinks under rate, because the replica path is
       AC-coupled, so at high load the pulses shrink and the loss grows
       slower than exp(-NIN tau).
     - The fitted trains sit at NIN tau from 0.02 to 0.25 of a first
       estimate from a 2 Mcps train, around the 10% loss point.
   * - The rate bench refused a model waveform because its time did not
       increase.
     - The runner wrote times with 10 digits. In a millisecond train the
       solver's steps near two close photon edges fall below that
       resolution, so neighbouring points shared one time.
     - The runner writes 15 digits (``option numdgt=15``).

9. Second IKRUM range
=====================

At RANGE = 1 three unit copies of the IKRUM mirror, of the VREF sink and of
the XSHIFT pair are switched in at their supply end, and a diode and sink
stack three units wide share a gate node that a pass device joins to leak.
Every switch sits on the bias side, so IN, FB, AOUT, SUM and the replica see
none. The offset servo takes its tail from an unswitched copy of the pin
diode (port SERVO) in both ranges. Figures are from ``signoff sim`` on the
schematic with ``--samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The pair's tail carried 271 nA instead of 240 nA at RANGE = 1, and a
       servo tail of one 7/4 um device 253 nA instead of 420 nA (tt).
     - The kit bins these devices by width, so a 3 um NMOS or 7 um lvt PMOS
       does not copy a 1 um unit by its width ratio.
     - Unit copies where a ratio matters: three mirror stacks, three VREF
       sink stacks and seven XOT units. The leakage stacks keep one copy
       three units wide, because the switched sink only has to copy the
       switched diode, and one stack is the smaller drawing.
   * - VREF and AOUT sat 320 mV lower at RANGE = 1 (0.65 V against
       0.97 V at tt, ``csa_loop``).
     - XSHIFT carried four times its current while XLEVEL kept its density,
       so the drop above the level pair grew.
     - Three switched copies of the XSHIFT pair. AOUT sits at 0.96 V in both
       ranges.
   * - With a tail of 420 nA the undegenerated servo left an undershoot of
       62 e- after 8000 e- at RANGE = 0 (tt, ``tail``).
     - Seven times the tail gives the servo pair nearly three times the
       gm, so the high-pass of the replica path on CC moves up.
     - Degeneration of 1.5 MOhm a side and CC of 64 plates. Not fully
       mended, see the next two entries.
   * - With the degeneration in series with each side, the servo margin at
       ss_cold and RANGE = 1 was 21 mV (``tail``, limit 50). With 2.5 MOhm a
       side it fell to 2 mV.
     - At rest each side's 210 nA drops 0.3 V across its resistor, between
       the tail and the pair.
     - Two tails of four units, one a side, with 3.2 MOhm between the two
       sources. The resistor carries only the imbalance, so the margin at
       ss_cold and RANGE = 1 is 291 mV at 1 nA and 326 mV at 50 nA. The
       small-signal gm is that of 1.6 MOhm a side, a little under the old
       one at 240 nA a side.
   * - The undershoot after 8000 e- at RANGE = 0 is 38.9 e- at tt and
       76.4 e- at ff_hot (``tail``), against 19 to 31 e- before the range.
     - The servo's gm of about 0.5 uS against 0.45 uS in the single-range
       design, with CC at 64 plates. Degeneration beyond 1.6 MOhm a side
       pushes the replica output at 50 nA toward the mirror's VDSAT.
     - Mended with the two entries below. With Cd of 66 units and the
       replica mirror at 1/8 um the undershoot at RANGE = 0 is 28 to 36 e-
       over the corners (schematic).
   * - At ff_hot, RANGE = 1 and 50 nA the gain moved by -4.7% and the
       residual reached -1.47% (``leakage``).
     - The sensor model's EG of 0.1 eV made its leakage 1.62 times the
       stated value at 70 C and 0.49 times it at -20 C. At 81 nA the
       replica's imbalance is 486 nA, more than the servo's 420 nA tail, so
       the replica output fell to 69 mV, XRM left saturation (-15 mV) and
       the mirror no longer copied the A side.
     - EG and XTI of zero in the sensor model, so each run sees its stated
       leakage. The gain then moves by +0.46% and the residual is -0.65% at
       ff_hot and 50 nA. Every hot and cold figure with leakage changes
       with it.
   * - At RANGE = 1 a fast dip follows the peak, 78.8 e- at tt, 77.0 e- at
       ss_cold and 253.6 e- at ff_hot after 8000 e- (``tail``). At ss_cold
       it sets the residual, -0.98% at 1 nA and -1.01% at 50 nA, and at
       ss_hot -0.88% and -1.08% (``leakage``, limit 1%).
     - Two causes. The first part, at 0.2 us, decays with tauF, and it
       appeared at RANGE = 0 too (80.9 e- at tt on the extracted core): the
       servo's 480 nA on the replica nodes leaves the replica's Gm a few per
       cent under Cd/tauF, so the zero no longer meets the pole. Cd of 67
       units took it to 35.6 e- at RANGE = 0 and 73 units to 131 e-. The
       second part, near 1 us, is the leakage loop, which runs four times
       faster at RANGE = 1 and takes the slow end of the return for
       leakage.
     - Cd of 66 units, three CKRUM units on leak_range (8.7 pF more at
       RANGE = 1 only), and a replica mirror of 1/8 um. At RANGE = 1 the
       residual is -0.38 to -0.63% at 1 nA and -0.43 to -0.69% at 50 nA,
       and the undershoot 31 to 50 e- (``tail``, ``leakage``, every corner,
       schematic).
   * - ENC at RANGE = 1 was 255.2 e- at ss_hot (``enc``, limit 250).
     - The replica mirror (W 4, L 2 um) at four times its current gave
       70 e- and 67 e-, beside the switched sink and the pair.
     - The mirror at 1/8 um: 243.5 e- at ss_hot and 209 e- at tt. A mirror
       of 2/4 um gave 252.4 e-. The servo margin at ss_cold and RANGE = 1 is
       then 100 mV at 1 nA and 143 mV at 50 nA.
