Caepix overload: return of the shaper output after a 50 000 e- photon
* =============================================================================
* overload.sp          recovery of the pixel from a 50 000 e- photon
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

* -----------------------------------------------------------------------------
* Photons
* -----------------------------------------------------------------------------

* reference photon of 8000 e-, then the overload photon on its own
.param tref   = 0.5u
.param tlarge = 2u
.param qref   = 8000
.param qlarge = 50000
.param ref_on = 0
.param large_on = 0
.param watch  = 100u
.csparam tref = tref
.csparam tlarge = tlarge
.csparam watch = watch

Iref    0  IN  pwl(0 0 {tref} 0 {tref+edge} {ref_on*qref*icharge} {tref+edge+width} {ref_on*qref*icharge} {tref+2*edge+width} 0)
Ilarge  0  IN  pwl(0 0 {tlarge} 0 {tlarge+edge} {large_on*qlarge*icharge} {tlarge+edge+width} {large_on*qlarge*icharge} {tlarge+2*edge+width} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* peak of the 8000 e- photon, the scale of the 1% band
alterparam ref_on = 1
reset
save v(xpix.sh)
let t_end = tref + 1u
tran 0.2n $&t_end
let t_base = tref - 10n
let t_top = tref + 500n
meas tran base find v(xpix.sh) at=$&t_base
meas tran top max v(xpix.sh) from=$&tref to=$&t_top
let reference_mv = (top - base) * 1e3
if reference_mv <= 0
  echo "overload: no 8000 e- pulse"
  quit 1
end
echo "reference_mv = $&reference_mv"
echo "$&reference_mv" > reference.txt

* The leakage loop returns the charge that CKRUM took during the discharge
* over tens of microseconds, so the window runs for 100 us.
alterparam ref_on = 0
alterparam large_on = 1
reset
save v(xpix.sh)
let t_end = tlarge + watch
tran 2n $&t_end 0 10n
wrdata overload.dat v(xpix.sh)
echo "$&tlarge" > photon.txt
.endc

.end
