Caepix leakage: gain and tail at 0, 1 and 5 nA of sensor leakage
* =============================================================================
* leakage.sp           gain and 8000 e- tail against sensor leakage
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
.param watch   = 4u
.csparam tphoton = tphoton
.csparam watch = watch
Iphoton  0  IN  pwl(0 0 {tphoton} 0 {tphoton+edge} {qphoton*icharge} {tphoton+edge+width} {qphoton*icharge} {tphoton+2*edge+width} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(xpix.sh) v(xpix.aout)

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

* quiescent AOUT against 1 nA
let aout_shift_0na_mv = ($aout_0na - $aout_1na) * 1e3
let aout_shift_5na_mv = ($aout_5na - $aout_1na) * 1e3
echo "aout_shift_0na_mv = $&aout_shift_0na_mv"
echo "aout_shift_5na_mv = $&aout_shift_5na_mv"
.endc

.end
