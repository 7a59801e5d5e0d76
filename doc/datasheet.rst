=====================
Caepix datasheet
=====================

1. Description
==============

Caepix is the analog front end of one pixel of a hybrid photon-counting X-ray
detector on SKY130. It collects the hole charge of a silicon sensor pixel
(150 fF, 1 nA leakage) and gives the pixel counter one CMOS pulse on HIT for
every photon above a threshold. The reference photon is 8 keV (2210 e-), the
input range is 8000 e-, the supply is 1.7 to 1.9 V and the temperature range
is -20 to 70 C.

A charge amplifier integrates the input charge on CF, and a Krummenacher
network discharges CF with an exponential return and sinks the sensor
leakage. The feedback current IKRUM sets the return, and the pin RANGE runs
the network at four times IKRUM for sensors that leak up to 50 nA (section
9). A CR-RC shaper cancels
the return pole with a replica of the Krummenacher pair and forms a unipolar
pulse on SH. A two-stage open-loop discriminator compares SH with VTH, and a
5-bit current-steering DAC moves the baseline pixel by pixel to trim the
threshold. The signal path is shown below.

::

            TP --| CTEST                 +---------- CF -----------+
                   |                     |                         |
   sensor --> IN --+------ csa ------- AOUT ===== FB ------- krummenacher (IKRUM, RANGE)
                                         |                   VKRUM |
                                         v                         v
                   TRIM[4:0] -> trim_dac -> SUM -- shaper -- SHA ===== SHFB
                                                     |
                                                     +-- Ro, Co -- SH -- discriminator -- HIT
                                                                            ^
                                                                           VTH

The charge amplifier, its Krummenacher network, CF and CTEST form the drawn
core ``csa_core``. The shaper, discriminator and trim DAC are schematics with
estimated wire loads. Every block is a hand-written SPICE subcircuit of the
kit's devices, sized from gm/ID tables that the project sweeps.

The main figures at RANGE = 0 are listed below, from the CI run of commit
6174e29. Section 3 gives every figure at every corner, with its limit and
source, and section 9 sets the figures at RANGE = 1 beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Quantity
     - Value
     - Source
   * - Charge gain at the shaper peak
     - 26.7 uV/e- at tt, 22.2 to 31.7 over the corners
     - extracted core
   * - ENC
     - 150.7 e- rms at tt, 170.4 at worst
     - extracted core
   * - Time over a half-energy threshold
     - 52.2 ns at tt, 70.3 at worst
     - extracted core
   * - Threshold dispersion after trim
     - 15.1 e- rms
     - extracted core
   * - Analog power
     - 97.3 uW at tt
     - extracted core
   * - Input rate at 10% count loss
     - 2.12 Mcps at tt
     - model
   * - Model peak against the transistors
     - 0.69% at worst
     - model

2. Pins and biasing
===================

The pixel (``cells/pixel.spice``) has the pins below. The levels are those
that the testbench fixture (``benches/pixel_fixture.spice``) applies. Every
bias current flows from the testbench into its pin, where a diode-connected
NMOS to VSSA takes it and each block mirrors it.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level or current
     - Function
   * - IN
     - input
     - holes in, sensor of 150 fF with 1 nA leakage, up to 50 nA at
       RANGE = 1
     - charge amplifier input
   * - TP
     - input
     - 70.8 mV step for 2210 e-, through 50 Ohm
     - test pulse into CTEST (5 fF)
   * - VTH
     - input
     - SH baseline plus half the 2210 e- peak, through 10 kOhm with 1 pF
     - discriminator threshold
   * - TRIM0 to TRIM4
     - input
     - 0 V or VDDA, through 1 kOhm
     - trim code, TRIM0 is the LSB and code 16 is the middle
   * - RANGE
     - input
     - 0 V or VDDA, through 1 kOhm
     - Krummenacher range, 0 for the IKRUM pin current and 1 for four times
       it (section 9)
   * - IBCSA
     - bias
     - 3 uA
     - charge amplifier, mirrored 1:10 to the 30 uA input branch
   * - IKRUM
     - bias
     - 60 nA
     - Krummenacher tail, VREF stack, replica tail and offset servo tail
   * - IBSH
     - bias
     - 1 uA
     - shaper amplifier, 5 uA in its first stage and 5 uA in its output stage
   * - IBL
     - bias
     - 1 uA
     - shaper baseline near 1.0 V, through a pin diode and a 250 kOhm poly resistor
   * - IBDISC
     - bias
     - 1 uA
     - discriminator, 2 uA in each stage
   * - IDAC
     - bias
     - 24 nA
     - trim DAC reference of 15 units, LSB near 1.7 nA
   * - HIT
     - output
     - CMOS, 0 V to VDDA
     - one pulse for each photon above threshold, loaded by one counter flip-flop
   * - VDDA
     - supply
     - 1.7 to 1.9 V
     - analog supply
   * - VSSA
     - supply
     - 0 V
     - analog ground

No block is self-biased, so no start-up circuit is needed. The testbench
ramps the supply and every reference from 0 V, and 400 us later the shaper
baseline must lie within 1.2 mV (40 e-) of its operating point and the
2210 e- peak within 2% of its value (project rows ``startup`` and
``startup_gain``).

3. Electrical characteristics
=============================

Every figure comes from ``signoff run signoff/caepix.toml`` in the CI run
of commit 6174e29, at the five corners below. Mismatch rows use 30 fixed-seed
samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Process
     - VDDA (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.7
     - -20
     - high
   * - ss_hot
     - ss
     - 1.7
     - 70
     - high
   * - ff_cold
     - ff
     - 1.9
     - -20
     - low
   * - ff_hot
     - ff
     - 1.9
     - 70
     - low

The source column names the netlist behind each figure. Every transistor
bench runs ``csa_core`` from its extraction (with capacitance) and the
shaper, discriminator and trim DAC as schematics, which signoff's own table
calls a schematic run. Model figures come from the Verilog-A model, whose
parameters come from block runs on the extracted core. Rows marked stretch
are printed and gate nothing. Least and greatest are taken over every corner
or sample of a row. Rows run at RANGE = 1 say so after their name. The table
below lists every row of the run.

.. include:: results_table.rst

4. Pulse shape
==============

The shaper feeds Cd (330 fF, 66 units) and a replica transconductor into
its virtual ground SUM. The replica is twelve Krummenacher units a side
with six copies of the Krummenacher tail, so its transconductance and the
feedback resistance of the network come from one current and one device bin,
and the zero that it forms stays on the return pole over temperature and
process. The replica reaches SUM through CC (14.4 pF, 64 plates), and an
offset servo returns its DC current, so neither leakage nor the replica's
offset moves the baseline. Rf Cf (0.80 MOhm, 25 fF) sets tauI to 20 ns, and Ro Co
(91 kOhm, 160 fF) with the discriminator's input sets tauO near 16 ns. CF,
CTEST, Cd, Cf and Co are all units of one 5 fF cap_mim_m3_1 cell, so their
ratios hold over the capacitor corners.

The plot below shows SH after the first 2210 e- photon of the pixel
testbench's photon train at every corner, with its baseline taken off. The
peak comes 36 ns after the photon at tt, and the time over a
half-energy threshold is 52.2 ns at tt. AOUT returns with a 1/e time of
140 ns at tt for 2210 e- and 141 ns for 8000 e-. From 300 ns after the peak
of a lone 8000 e- photon, the largest deviation of SH from its baseline is
-0.30 to -0.45% of that peak over the corners (project row
``tail_residual``, limit 1%).

.. figure:: pulse_shapes.png
   :width: 100%

   Shaper output SH for 2210 e- at the five corners, extracted core with the
   schematic shaper. The plot names the run that made it.

The peak gain is (q/CF)(Cd/Cf)/e, reduced by the charge amplifier's rise,
and does not depend on tauF. IKRUM therefore moves the return and the
leakage capacity but not the gain.

5. Noise
========

ENC is the .noise output at SH, integrated over frequency and divided by
the gain of a 2210 e- transient in the same testbench. The sensor leakage is
a reverse-biased diode, so its shot noise is included. The series noise
comes mainly from the input device (eight fingers at 30 uA, gm/ID 19), in
white and 1/f parts. The parallel noise comes from the Krummenacher network,
whose leakage sink, pair and tail reach IN directly. The shaper's input pair
and the replica's mirror add noise at SUM.

ENC is 150.7 e- rms at tt and 170.4 e- rms at ss_hot. The
plot below gives the total at each corner with the largest contributions by
device. A name that ends in an asterisk stands for all units of one stack or
array, summed in power.

.. figure:: enc_contributions.png
   :width: 100%

   ENC and its largest device contributions at the five corners, extracted
   core with the schematic shaper.

6. Threshold trim
=================

The threshold is set by VTH against the shaper baseline, and the trim DAC
moves the baseline by sinking a binary-weighted current from SUM. The DAC
has 31 steps of one LSB near 1.7 nA, about 54 e- at the typical gain (the
mean step between the neighbouring codes that the trim measures).
Its unit cells are repeated instances, so each unit takes its own mismatch
draw.

The trim procedure runs on the whole pixel at tt for each of 30 fixed-seed
mismatch samples. One VTH is used for every sample, the nominal baseline
plus half the nominal 2210 e- amplitude, taken from the same netlist with
mismatch off. The threshold of a sample at a code is the injected charge at
which HIT first crosses VDDA/2, found by bisection to 4 e-. The code whose
threshold lies closest to 1105 e- is picked, and its neighbours are measured
to confirm it.

At the middle code (16) the spread is 324.3 e- rms. After trim it
is 15.1 e- rms, with codes 4 to 30 in use. The histogram below
shows both.

.. figure:: trim_histogram.png
   :width: 100%

   Threshold of every mismatch sample at code 16 and at its trimmed code,
   extracted core with the schematic shaper, discriminator and trim DAC.

7. Count rate
=============

The count rate comes from the Verilog-A model, driven by seeded Poisson
trains of 2210 e- photons with the threshold at half energy, at tt. Python
counts the threshold crossings of each train, and the counted rate NOUT is
fitted against the input rate NIN to the paralyzable form
NOUT = NIN exp(-NIN tau). The input rate at 10% count loss is then
-ln(0.9)/tau.

A first train at 2 Mcps gives a first estimate of tau, and the six fitted
trains are placed at NIN tau from 0.02 to 0.25 of it, around the 10% loss
point. Each train holds about 3000 photons (at most 4 ms of photons), with
its own fixed seed. At higher load the baseline sinks enough to shrink the
pulses, and the loss no longer follows the paralyzable form. A fit whose
largest relative residual exceeds 5% is refused, so the bench fails rather
than print a rate.

The fit gives tau = 49.8 ns and 2.12 Mcps at 10% count loss, with a largest
residual of 1.8%. The trains' statistical error is seen on a synthetic
paralyzable counter driven through the same rates and seeds: its fitted
dead time is 0.93 of the true one (``tests/test_count_rate.py``). The plot shows the mean rates of the trains, the fit and
the 10% loss point.

.. figure:: count_rate.png
   :width: 100%

   Counted against input rate at tt, Verilog-A model with parameters from
   the extracted core.

The same bench runs one 40 us Poisson train at 3 Mcps (seed 1, 116
photons) through the whole pixel on transistors and through the model. The
transistors count 97 photons (16.4% loss) and the model 99 (14.7% loss),
which is held within 5 points by the listed row ``train_loss_agreement``.

Under a steady rate the baseline between pulses sits below its quiet level,
because the replica path is AC-coupled and the mean of SH must equal its
quiet level. Under 1 Mcps of periodic 2210 e- photons on the transistors it
is 84 to 143 e- low (project row ``baseline_rate``, listed and gating
nothing). This is the rate times the pulse area, and only a baseline
restorer would hold it within the listed 40 e-.

A planted fault gives Co the plate of CC, so tauO grows to about 650 ns. The
model then counts 0.25 Mcps at 10% loss, and ``count_rate`` fails, as the
fault check of the same CI run shows.

8. Verilog-A model
==================

The Verilog-A model ``model/caepix.va`` describes the charge amplifier, the
Krummenacher network, the replica with its coupling capacitor and offset
servo, the shaper and a smooth discriminator as continuous-time equations.
It is compiled by OpenVAF and has no events, because OpenVAF compiles only
continuous-time models. Python counts the hits from its HIT output. The
model's terminals follow the pixel's nets, as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Terminal
     - Function
   * - ``in``
     - Charge input, loaded by the sensor in the testbench
   * - ``aout``
     - Charge amplifier output, joined to FB as in the pixel
   * - ``sum``, ``sha``, ``sh``
     - Shaper virtual ground, amplifier output and output after Ro and Co
   * - ``vth``, ``hit``
     - Threshold input and discriminator output, from VSSA to VDDA
   * - ``vdda``, ``vssa``
     - Supplies, which set the levels of ``hit``

The equations read like the circuit. The amplifier drives gm (V(in) - vin)
into AOUT, which carries its own load and Cd into SUM, with CF from AOUT to
IN. The Krummenacher pair returns imax tanh((V(aout) - vref)/vs) from IN,
with vs = imax rf so that its small-signal resistance is rf, and a sink held
on CKRUM by the leakage loop. The replica injects 2 krep imax tanh of the
same overdrive into its output node, which is held by the servo conductance
and coupled into SUM through CC. The shaper has Rf and Cf around a two-stage
amplifier, then Ro and Co. HIT is VDDA/2 (1 + tanh((V(seen) - V(vth))/vsoft)),
where ``seen`` is SH delayed by a 2 ns low-pass.

The ``model`` and ``rate`` benches take the parameters at each corner from
runs of the whole pixel on transistors, with the extracted core. They read
the operating point and the responses from IN to AOUT and from AOUT to SH
between 1 kHz and 1 GHz, and fit twelve parameters (cf, rf, gm, cload,
gleak, cd, krep, rfs, gservo, gma, goa and ro) to both responses below
30 MHz, on log-magnitude and phase. The shaper's part of the fit starts
from ro at one, four and sixteen times its design value and keeps the best,
because a start near the design value can end in a minimum that trades cd
and krep for a slow second pole. Nine parameters that the responses do
not separate from the fitted ones are held at their design values (cin,
gout, ckrum, cfs, cc, ca, gmo, goo and co), and imax is half the bench's
IKRUM. The fit misses the transistors' responses by 1.0% rms at
worst. The model's 2210 e- peak then lies within 0.69% of the
transistors' at every corner, against the specification's 5%, as the
following table shows.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors (mV)
     - Model (mV)
     - Difference (%)
     - Response misfit (% rms)
   * - tt
     - 58.95
     - 58.67
     - -0.47
     - 0.75
   * - ss_cold
     - 49.38
     - 49.55
     - +0.35
     - 0.63
   * - ss_hot
     - 49.05
     - 48.97
     - -0.17
     - 0.62
   * - ff_cold
     - 70.15
     - 69.79
     - -0.52
     - 0.91
   * - ff_hot
     - 67.48
     - 67.02
     - -0.69
     - 1.04

The transistor column is the 2210 e- peak of the whole pixel with VTH at
half its peak, from the same bench, and it agrees with the pixel testbench's
gain. The pulses that the bench leaves in its run folder also agree in
shape. The model's peak comes within 0.2 ns of the transistors' at every
corner (35.9 ns at tt, 46.1 ns at ss_hot, 27.3 ns at ff_cold), and its width
at half height within 0.5 ns (49.1, 66.2 and 35.5 ns).

9. Second IKRUM range
=====================

RANGE sets the current of the Krummenacher network. At RANGE = 0 it is the
IKRUM pin current (60 nA), and at RANGE = 1 four times it, so the network
absorbs up to 50 nA of sensor leakage and AOUT returns faster. The peak gain
does not depend on tauF to first order (section 4), and it is 4 to 5% higher
at RANGE = 1.

The switching sits on the bias side only. At RANGE = 1 three more units of
the IKRUM mirror, of the VREF stack's sink and of the XSHIFT pair are
switched in, and a diode and sink stack three units wide joins the leakage
path. The Krummenacher tail, the replica tails, VREF and the leakage path
thus scale together at one current density, while the pair and the replica
keep their units, so the zero stays on the return pole. The switched stacks'
gates (leak_range) are joined to leak by XLEAKPASS at RANGE = 1 and held at
VSSA otherwise, so no switch sits on IN, FB, AOUT, SUM or the replica's
signal path. Three CKRUM units on leak_range add 8.7 pF to the leakage
loop's hold at RANGE = 1 only, where that loop runs four times faster.

The offset servo does not follow RANGE. At 50 nA of leakage the replica,
with six times the pair's tail on the same AOUT and VREF, returns 300 nA
through the servo. Its tail therefore comes from an unswitched copy of the
IKRUM pin diode in the core, carried to the shaper on SERVO: two tails of
four units, 480 nA in all, with 3.2 MOhm between the servo pair's sources.
The pin and the port that the range adds are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Name
     - Blocks
     - Function
   * - RANGE
     - ``pixel``, ``csa_core``, ``krummenacher``
     - CMOS level, 0 V or VDDA: 0 for the IKRUM pin current, 1 for four
       times it
   * - SERVO
     - ``csa_core``, ``krummenacher``, ``shaper``
     - gate of the unswitched copy of the IKRUM pin diode, which biases the
       offset servo's tails

The figures at RANGE = 1 come from the CI run of commit 6174e29, on the
extracted core with the schematic shaper, with 1 nA of sensor leakage unless
a row names 50 nA. The table below sets each at its worst corner beside its
twin at RANGE = 0. A limit holds in both ranges unless the row says
otherwise. The 50 nA rows are run at RANGE = 1 only, since RANGE = 0 serves
1 nA, and the mismatch rows use 30 fixed-seed samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 14 20 20 16

   * - Quantity
     - Limit
     - RANGE = 0
     - RANGE = 1
     - Source
   * - Miscounts of the photon train (counts)
     - 0
     - 0 at every corner
     - 0 at every corner
     - extracted core
   * - Charge gain at the shaper peak (uV/e-)
     - 20 to 40
     - 22.2 (ss_hot) to 31.7 (ff_cold)
     - 23.0 (ss_hot) to 33.2 (ff_cold)
     - extracted core
   * - ENC (e- rms)
     - at most 250
     - 170.4 (ss_hot)
     - 245.6 (ss_hot)
     - extracted core
   * - Time over a half-energy threshold (ns)
     - at most 200
     - 70.3 (ss_hot)
     - 71.3 (ss_hot)
     - extracted core
   * - Charge amplifier phase margin (deg)
     - at least 55
     - 99.6 (ss_cold)
     - 95.1 (ff_cold)
     - extracted core
   * - Residual from 300 ns after an 8000 e- peak (%)
     - within 1
     - -0.45 (ss_cold)
     - -0.63 (ss_cold)
     - extracted core
   * - Same, 30 mismatch samples at tt (%)
     - within 1
     - -0.43 to +0.83
     - -0.51 to -0.45
     - extracted core
   * - Servo tail VDS above VDSAT (mV)
     - at least 50
     - 180.8 (ss_cold)
     - 99.6 (ss_cold)
     - extracted core
   * - Gain at 50 nA of leakage against 1 nA (%)
     - within 1
     - not run
     - +0.69 (ss_cold)
     - extracted core
   * - Residual as above, over 4 us, at 50 nA (%)
     - within 1
     - not run
     - -0.69 (ss_hot)
     - extracted core
   * - Leakage sink VDS above VDSAT at 50 nA, lesser stack (mV)
     - at least 50
     - not run
     - 272.2 (ff_hot)
     - extracted core
   * - Servo tail VDS above VDSAT at 50 nA (mV)
     - at least 50
     - not run
     - 142.6 (ss_cold)
     - extracted core
   * - Analog power at tt (uW)
     - at most 110 at RANGE = 0, printed at RANGE = 1
     - 97.3
     - 100.0
     - extracted core

AOUT returns with a 1/e time of 55 ns at tt for 2210 e-, against 140 ns at
RANGE = 0. The Krummenacher pair, its tail and the switched sink units carry
more current and reach IN directly, so their noise raises ENC by 34 to 47%
over the corners, and at ss_hot ENC comes within 2% of its limit.

A change of RANGE is a mode change. The baseline makes a large excursion
just after it, while VKRUM's hold, CKRUM and CC settle to the new currents.
The bench ``range_change`` switches RANGE on the extracted core with the
schematic shaper and sends a 2210 e- photon 20, 50, 100, 200, 350 and 500 us
after the change. It compares the baseline between photons and each peak
with a run settled in the new range. 500 us after each change, at tt and
ss_cold, the baseline must lie within 40 e- of its settled level and the
peak within 2% of its settled value (project rows ``range_baseline_up``,
``range_baseline_down``, ``range_gain_up`` and ``range_gain_down``). The
settling time is the time after the change from which the baseline between
photons stays within 40 e- of its settled level, and it has no limit. The
figures of the CI run of commit 6174e29 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 16 14 14 14

   * - Change
     - Corner
     - Baseline at 500 us (e-, within 40)
     - Peak at 500 us (%, within 2)
     - Settling time (us)
     - Peak at 20 us (%)
     - Peak at 50 us (%)
   * - 0 to 1
     - tt
     - -0.003
     - -0.0003
     - 193.8
     - -89.7
     - -5.1
   * - 0 to 1
     - ss_cold
     - -0.009
     - +0.004
     - 215.7
     - -89.5
     - -3.8
   * - 1 to 0
     - tt
     - +0.32
     - +0.006
     - 159.1
     - +2.2
     - +0.8
   * - 1 to 0
     - ss_cold
     - +0.40
     - -0.063
     - 169.8
     - +3.9
     - +0.9

A photon 20 us after a change to RANGE = 1 reaches only a tenth of its
settled peak. The baseline settles in less than half of the 500 us in every
case, so the 500 us covers the excursion. A configuration load that changes
RANGE is therefore followed by 500 us before counting.

10. Drawn core
==============

The core ``csa_core`` is drawn by the gdstk script ``layout/csa_core.py``,
which places and wires devices drawn by the helpers of ``layout/devices.py``.
The input device is drawn as eight fingers with end dummies inside a guard
ring. The Krummenacher pair is a common centroid (B A A B) in the well of its
common source, and its diffusion runs on through a shorted dummy at each end.
CF and CTEST are unit cells beside the input.

The units of the second IKRUM range sit beside the stacks that they extend.
The switched short units of the leakage path stand next to the pair, with the
switched sink's drain on the IN column of the pair, and their long units fill
a band of their own between the fixed long units and CKRUM. The three gate
capacitors on leak_range take two rows between that band and CKRUM, and
leak_range reaches their heads from the switched long units. The switched
copies of the VKRUM mirror, the servo's copy of the pin diode and the switched
copies of the VREF sink fill a band next to the mirror, and the switched copies
of the VREF drop continue the drop. The leak switch, the RANGE inverter and
the source switches sit at the ends of their rows. RANGE and range_b rise
along the VDDA and VKRUM channel in met2 and cross neither IN nor FB, and
SERVO and RANGE are labelled at the edges of the core.

Magic and the kit's KLayout deck find no DRC errors, netgen finds an LVS
match, and Magic extracts the capacitance for every bench. The core alone is
signed off by ``signoff run signoff/csa_core.toml``, which also holds the loop
margin on its extracted netlist. In the CI run of commit 6174e29 it gave
SIGNOFF PASS, with a margin of 99.6 deg or more at RANGE = 0 and 95.1 deg or
more at RANGE = 1 over the five corners. The core measures 42.7 by 162.8 um
(6,951 um2).

.. figure:: csa_core_layout.png
   :width: 70%

   Layout of ``csa_core``, rendered by ``layout/render.py``.

11. Changes from the 40 nm counting pixels
==========================================

The Krummenacher feedback follows the counting pixels in 40 nm CMOS of
"Self-presentation summary: development of integrated multichannel front-end
electronics for the detection of high-intensity ionizing radiation" (AGH
Krakow, in Polish), section 3 (modified Krummenacher feedback with a leakage
path) and section 4.1 (PXF40, run at IKRUM of 60 to 230 nA). Caepix keeps
the nominal IKRUM of 60 nA. The changes are listed below, each with its
reason.

.. list-table::
   :header-rows: 1
   :widths: 16 26 26 32

   * - Item
     - 40 nm pixel (section 4.1)
     - Caepix
     - Reason
   * - Devices
     - 40 nm core devices
     - 1.8 V devices of 150 nm minimum length, the Krummenacher pair, its
       tail, the VREF stack and the replica in pfet_01v8_lvt
     - These are the core devices of SKY130. The pfet_01v8 threshold near
       1.0 V leaves no headroom for the pair at 1.7 V, so the low-threshold
       device is used there.
   * - Peaking time
     - no shaper, a charge amplifier output about 20 ns long
     - CR-RC shaper with tauI of 20 ns and tauO near 16 ns
     - The 150 nm devices give less transconductance for their
       capacitance, so the amplifier's own rise is slower. A shaper lets
       the shaping time be chosen for noise, and the specification's rate
       of 0.5 Mcps at 10% loss allows a dead time of about 200 ns.
   * - CF
     - 1.2 fF and a programmable part, a few fF in all
     - 30 fF of six 5 fF cap_mim_m3_1 units
     - MIM is the kit's capacitor with a known spread, and its unit is
       near 5 fF. CF shares its unit with Cd, Cf and Co, so the zero tracks
       tauF over the capacitor corners. At 30 fF the pair stays in its
       small-signal range up to 8000 e-, and its channel delay stays well
       below tauF.
   * - Input stage
     - PMOS-input folded cascode at 20 or 60 uA
     - NMOS-input cascode at 30 uA with a PMOS current-source load
     - The series-noise analysis favoured the NMOS. At 30 uA and gm/ID of
       19 it reaches the transconductance with less gate capacitance than a
       PMOS, which lowers the white series noise against the 150 fF
       sensor. Its larger 1/f noise is carried in the noise budget.
   * - Response
     - bipolar with an overshoot in the FAST mode, unipolar in FAST_HC
     - unipolar, the return pole cancelled by a replica of the pair
     - A unipolar pulse crosses the threshold once, and a small photon
       after a large one keeps its height (project row ``pulse_pair``).
       The AC-coupled replica path costs a baseline shift under rate
       (section 7).
