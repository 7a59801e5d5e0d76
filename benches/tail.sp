Caepix tail: a lone 8000 e- photon watched for 12 us
* =============================================================================
* tail.sp              tail and undershoot of a lone 8000 e- photon
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

* -----------------------------------------------------------------------------
* Photon
* -----------------------------------------------------------------------------

.param tphoton = 0.2u
.param qphoton = 2210
.param watch   = 12u
.csparam tphoton = tphoton
.csparam watch = watch
Iphoton  0  IN  pwl(0 0 {tphoton} 0 {tphoton+edge} {qphoton*icharge} {tphoton+edge+width} {qphoton*icharge} {tphoton+2*edge+width} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xpix.sh)

* threshold at half the 2210 e- peak, from a coarse first run, since the
* discriminator's input loads SH differently on either side of its threshold
alterparam qphoton = 2210
reset
let t_end = tphoton + 0.6u
tran 2n $&t_end 0 2n
let t_top = tphoton + 500n
meas tran base find v(xpix.sh) at=$&tphoton
meas tran top max v(xpix.sh) from=$&tphoton to=$&t_top
if top <= base
  echo "tail: no reference peak"
  quit 1
end
let threshold = (base + top) / 2
set threshold = "$&threshold"

* reference photon at that threshold, for the gain
reset
alter vvth dc = $threshold
tran 0.5n $&t_end 0 0.5n
wrdata reference.dat v(xpix.sh)
echo "$&tphoton 2210" > reference_photon.txt

* servo tail headroom and current split at the operating point
alterparam qphoton = 8000
reset
alter vvth dc = $threshold
op
* Each side's tail is four parallel units on one drain, so one unit a side
* gives that side's margin, and the worse side is the figure.
let side_a_vds = @m.xpix.xshaper.xot1.msky130_fd_pr__pfet_01v8_lvt[vds]
let side_a_vdsat = @m.xpix.xshaper.xot1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let side_x_vds = @m.xpix.xshaper.xot5.msky130_fd_pr__pfet_01v8_lvt[vds]
let side_x_vdsat = @m.xpix.xshaper.xot5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
if abs(side_a_vdsat) <= 0 | abs(side_x_vdsat) <= 0
  echo "tail: no VDSAT from the servo tails"
  quit 1
end
let side_a_margin_mv = (abs(side_a_vds) - abs(side_a_vdsat)) * 1e3
let side_x_margin_mv = (abs(side_x_vds) - abs(side_x_vdsat)) * 1e3
let servo_margin_mv = side_a_margin_mv
if side_x_margin_mv < servo_margin_mv
  let servo_margin_mv = side_x_margin_mv
end
let tail_id = 0
let tail_id = tail_id + abs(@m.xpix.xshaper.xot1.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_id = tail_id + abs(@m.xpix.xshaper.xot2.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_id = tail_id + abs(@m.xpix.xshaper.xot3.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_id = tail_id + abs(@m.xpix.xshaper.xot4.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_id = tail_id + abs(@m.xpix.xshaper.xot5.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_id = tail_id + abs(@m.xpix.xshaper.xot6.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_id = tail_id + abs(@m.xpix.xshaper.xot7.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_id = tail_id + abs(@m.xpix.xshaper.xot8.msky130_fd_pr__pfet_01v8_lvt[id])
if tail_id <= 0
  echo "tail: no servo tail current"
  quit 1
end
let servo_share = abs(@m.xpix.xshaper.xox1.msky130_fd_pr__pfet_01v8_lvt[id]) / tail_id
echo "servo_margin_mv = $&servo_margin_mv"
echo "servo_share = $&servo_share"

* 8000 e- photon from the operating point
let t_end = tphoton + watch
tran 3n $&t_end 0 3n
wrdata tail.dat v(xpix.sh)
echo "$&tphoton 8000" > tail_photon.txt
.endc

.end
