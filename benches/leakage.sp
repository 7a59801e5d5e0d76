Caepix leakage: gain and tail at 0, 1 and 5 nA of sensor leakage, and 50 nA at RANGE = 1
* =============================================================================
* leakage.sp           gain and 8000 e- tail against sensor leakage
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it
.csparam range_setting = range   $ the node RANGE would hide a vector named range

* -----------------------------------------------------------------------------
* Sink margin
* -----------------------------------------------------------------------------

* Copies of the top units of both sink stacks give VDSAT by name, since the
* extracted core renumbers its devices while its nets keep their names. The
* sources take the core's node voltages after a first operating point. The
* inner nets carry the extracted core's names (xfeedback_leak), since every
* sign-off run simulates the drawn core, so this part does not run on the
* core's schematic.
Vsinkdrain   sink_drain    0  0
Vsinkgate    sink_gate     0  0
Vsinksource  sink_source   0  0
Vrangegate   range_gate    0  0
Vrangesource range_source  0  0
Xsinkcopy    sink_drain   sink_gate   sink_source   0  sky130_fd_pr__nfet_01v8  W=0.5  L=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrangecopy   sink_drain   range_gate  range_source  0  sky130_fd_pr__nfet_01v8  W=1.5  L=1  ad=0.435 as=0.435 pd=3.58 ps=3.58

* -----------------------------------------------------------------------------
* Photon
* -----------------------------------------------------------------------------

.param tphoton = 0.2u
.param qphoton = 2210
.param watch   = 4u
.csparam tphoton = tphoton
.csparam watch = watch
Iphoton  0  IN  pwl(0 0 {tphoton} 0 {tphoton+edge} {qphoton*icharge} {tphoton+edge+width} {qphoton*icharge} {tphoton+2*edge+width} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xpix.sh) v(xpix.aout) v(IN) v(xpix.xcore.xfeedback_leak) v(xpix.xcore.xfeedback_sink1)
+ v(xpix.xcore.xfeedback_leak_range) v(xpix.xcore.xfeedback_sink_range1)
+ v(sink_drain) v(sink_source) v(range_source)
echo "$&range_setting" > range.txt

* Each run sets the sensor model and the threshold after its reset, since a
* reset restores both. A saturation current of 1 fA stands for no leakage.
* The threshold is half the 2210 e- peak at 1 nA, found by a coarse first
* run, and stays there at 0 and 5 nA.
alterparam qphoton = 2210
reset
altermod sensor is = 1n
let t_end = tphoton + 0.6u
tran 2n $&t_end 0 2n
let t_top = tphoton + 500n
meas tran base find v(xpix.sh) at=$&tphoton
meas tran top max v(xpix.sh) from=$&tphoton to=$&t_top
if top <= base
  echo "leakage: no reference peak"
  quit 1
end
let threshold = (base + top) / 2
set threshold = "$&threshold"

* 1 nA: reference photon, then 8000 e-
alterparam qphoton = 2210
reset
altermod sensor is = 1n
alter vvth dc = $threshold
let t_end = tphoton + 0.6u
tran 0.5n $&t_end 0 0.5n
wrdata reference_1na.dat v(xpix.sh)
echo "$&tphoton 2210" > reference_1na_photon.txt
meas tran aout find v(xpix.aout) at=$&tphoton
set aout_1na = "$&aout"
alterparam qphoton = 8000
reset
altermod sensor is = 1n
alter vvth dc = $threshold
let t_end = tphoton + watch
tran 3n $&t_end 0 3n
wrdata tail_1na.dat v(xpix.sh)
echo "$&tphoton 8000" > tail_1na_photon.txt

* 0 nA: reference photon, then 8000 e-
alterparam qphoton = 2210
reset
altermod sensor is = 1e-15
alter vvth dc = $threshold
let t_end = tphoton + 0.6u
tran 0.5n $&t_end 0 0.5n
wrdata reference_0na.dat v(xpix.sh)
echo "$&tphoton 2210" > reference_0na_photon.txt
meas tran aout find v(xpix.aout) at=$&tphoton
set aout_0na = "$&aout"
alterparam qphoton = 8000
reset
altermod sensor is = 1e-15
alter vvth dc = $threshold
let t_end = tphoton + watch
tran 3n $&t_end 0 3n
wrdata tail_0na.dat v(xpix.sh)
echo "$&tphoton 8000" > tail_0na_photon.txt

* 5 nA: reference photon, then 8000 e-
alterparam qphoton = 2210
reset
altermod sensor is = 5n
alter vvth dc = $threshold
let t_end = tphoton + 0.6u
tran 0.5n $&t_end 0 0.5n
wrdata reference_5na.dat v(xpix.sh)
echo "$&tphoton 2210" > reference_5na_photon.txt
meas tran aout find v(xpix.aout) at=$&tphoton
set aout_5na = "$&aout"
alterparam qphoton = 8000
reset
altermod sensor is = 5n
alter vvth dc = $threshold
let t_end = tphoton + watch
tran 3n $&t_end 0 3n
wrdata tail_5na.dat v(xpix.sh)
echo "$&tphoton 8000" > tail_5na_photon.txt

* 50 nA at RANGE = 1: reference photon, 8000 e-, then the sink and servo margins
if range_setting > 0.5
  alterparam qphoton = 2210
  reset
  altermod sensor is = 50n
  alter vvth dc = $threshold
  let t_end = tphoton + 0.6u
  tran 0.5n $&t_end 0 0.5n
  wrdata reference_50na.dat v(xpix.sh)
  echo "$&tphoton 2210" > reference_50na_photon.txt
  alterparam qphoton = 8000
  reset
  altermod sensor is = 50n
  alter vvth dc = $threshold
  let t_end = tphoton + watch
  tran 3n $&t_end 0 3n
  wrdata tail_50na.dat v(xpix.sh)
  echo "$&tphoton 8000" > tail_50na_photon.txt

  reset
  altermod sensor is = 50n
  alter vvth dc = $threshold
  op
  let in_op = v(IN)
  let leak_op = v(xpix.xcore.xfeedback_leak)
  let sink_op = v(xpix.xcore.xfeedback_sink1)
  let leak_range_op = v(xpix.xcore.xfeedback_leak_range)
  let sink_range_op = v(xpix.xcore.xfeedback_sink_range1)
  if leak_range_op < 0.2
    echo "leakage: the switched sink's gate is off at RANGE = 1"
    quit 1
  end
  alter vsinkdrain dc = $&in_op
  alter vsinkgate dc = $&leak_op
  alter vsinksource dc = $&sink_op
  alter vrangegate dc = $&leak_range_op
  alter vrangesource dc = $&sink_range_op
  op
  let sink_vds = v(sink_drain) - v(sink_source)
  let range_vds = v(sink_drain) - v(range_source)
  let sink_vdsat = @m.xsinkcopy.msky130_fd_pr__nfet_01v8[vdsat]
  let range_vdsat = @m.xrangecopy.msky130_fd_pr__nfet_01v8[vdsat]
  if sink_vdsat <= 0 | range_vdsat <= 0
    echo "leakage: no VDSAT from the sink copies"
    quit 1
  end
  let sink_margin_mv = (sink_vds - sink_vdsat) * 1e3
  let range_margin_mv = (range_vds - range_vdsat) * 1e3
  if range_margin_mv < sink_margin_mv
    let sink_margin_mv = range_margin_mv
  end
  let side_a_vds = @m.xpix.xshaper.xot1.msky130_fd_pr__pfet_01v8_lvt[vds]
  let side_a_vdsat = @m.xpix.xshaper.xot1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let side_x_vds = @m.xpix.xshaper.xot5.msky130_fd_pr__pfet_01v8_lvt[vds]
  let side_x_vdsat = @m.xpix.xshaper.xot5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  if abs(side_a_vdsat) <= 0 | abs(side_x_vdsat) <= 0
    echo "leakage: no VDSAT from the servo tails"
    quit 1
  end
  let side_a_margin_mv = (abs(side_a_vds) - abs(side_a_vdsat)) * 1e3
  let side_x_margin_mv = (abs(side_x_vds) - abs(side_x_vdsat)) * 1e3
  let servo_margin_50na_mv = side_a_margin_mv
  if side_x_margin_mv < servo_margin_50na_mv
    let servo_margin_50na_mv = side_x_margin_mv
  end
  echo "sink_margin_mv = $&sink_margin_mv"
  echo "servo_margin_50na_mv = $&servo_margin_50na_mv"
end

* quiescent AOUT against 1 nA
let aout_shift_0na_mv = ($aout_0na - $aout_1na) * 1e3
let aout_shift_5na_mv = ($aout_5na - $aout_1na) * 1e3
echo "aout_shift_0na_mv = $&aout_shift_0na_mv"
echo "aout_shift_5na_mv = $&aout_shift_5na_mv"
.endc

.end
