Caepix pixel: start-up, idle power, gain, photon train, baseline
* =============================================================================
* pixel.sp             whole pixel: start-up, power, photon train
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it
.csparam range_setting = range   $ the node RANGE would hide a vector named range

* -----------------------------------------------------------------------------
* Photons
* -----------------------------------------------------------------------------

.param settle   = 400u
.param cal_on   = 0
.param train_on = 0
.param rate_on  = 0
.csparam settle = settle

* train: time from the start of the run, charge in electrons
.param t1 = 1u      q1 = 2210
.param t2 = 2u      q2 = 500
.param t3 = 3u      q3 = 8000
.param t4 = 4u      q4 = 2210
.param t5 = 6u      q5 = 8000
.param t6 = 6.2u    q6 = 2210
.param tcal = 0.5u
.csparam ttp=ttp
.csparam t1=t1 t2=t2 t3=t3 t4=t4 t5=t5 t6=t6 q1=q1 q2=q2 q3=q3 q4=q4 q5=q5 q6=q6 tcal=tcal

Ical    0  IN  pwl(0 0 {tcal} 0 {tcal+edge} {cal_on*2210*icharge} {tcal+edge+width} {cal_on*2210*icharge} {tcal+2*edge+width} 0)
Itrain  0  IN  pwl(0 0
+ {t1} 0 {t1+edge} {train_on*q1*icharge} {t1+edge+width} {train_on*q1*icharge} {t1+2*edge+width} 0
+ {t2} 0 {t2+edge} {train_on*q2*icharge} {t2+edge+width} {train_on*q2*icharge} {t2+2*edge+width} 0
+ {t3} 0 {t3+edge} {train_on*q3*icharge} {t3+edge+width} {train_on*q3*icharge} {t3+2*edge+width} 0
+ {t4} 0 {t4+edge} {train_on*q4*icharge} {t4+edge+width} {train_on*q4*icharge} {t4+2*edge+width} 0
+ {t5} 0 {t5+edge} {train_on*q5*icharge} {t5+edge+width} {train_on*q5*icharge} {t5+2*edge+width} 0
+ {t6} 0 {t6+edge} {train_on*q6*icharge} {t6+edge+width} {train_on*q6*icharge} {t6+2*edge+width} 0)

* one 2210 e- photon at the end of the start-up run
Iramp   0  IN  pwl(0 0 {settle} 0 {settle+edge} {(1-start)*2210*icharge} {settle+edge+width} {(1-start)*2210*icharge} {settle+2*edge+width} 0)

* 1 Mcps of 2210 e- photons, periodic, for the baseline under rate
Irate   0  IN  pulse(0 {rate_on*2210*icharge} 1u {edge} {edge} {width} 1u)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* At RANGE = 1 the deck takes only the figures of that range's rows: the
* power from an idle run at the operating point, the gain and the photon
* train. Start-up, test pulse and rate stay with RANGE = 0, which keeps the
* CPU time of the five extra runs down.
* Window times are made before the first analysis, so that they live in
* the const plot and every later analysis sees them.
let t_end = 0
let t_base = 0
let t_top = 0

if range_setting < 0.5

  * start-up from 0 V, idle supply current, one photon at the end
  alterparam start = 0
  reset
  save v(vdda) i(vdda) v(xpix.sh) v(xpix.aout)
  let t_end = settle + 1u
  tran 20n $&t_end
  let t_idle = settle - 5u
  let t_late = settle - 10n
  let t_early = settle - 10u
  let t_top = settle + 500n
  meas tran idle_a avg i(vdda) from=$&t_idle to=$&t_late
  meas tran sh_ramp find v(xpix.sh) at=$&t_late
  meas tran sh_early find v(xpix.sh) at=$&t_early
  meas tran aout_ramp find v(xpix.aout) at=$&t_late
  meas tran top_ramp max v(xpix.sh) from=$&settle to=$&t_top
  let power_uw = -idle_a * 1e6 * v(vdda)[length(v(vdda)) - 1]
  echo "power_uw = $&power_uw"
  let startup_drift_mv = (sh_ramp - sh_early) * 1e3
  echo "startup_drift_mv = $&startup_drift_mv"
  set sh_ramp = "$&sh_ramp"
  set aout_ramp = "$&aout_ramp"
  let peak_ramp = top_ramp - sh_ramp
  set peak_ramp = "$&peak_ramp"

else

  * idle supply current from the operating point
  alterparam start = 1
  reset
  save v(vdda) i(vdda)
  tran 20n 10u
  meas tran idle_a avg i(vdda) from=5u to=10u
  let power_uw = -idle_a * 1e6 * v(vdda)[length(v(vdda)) - 1]
  echo "power_uw = $&power_uw"
end

* operating point
alterparam start = 1
alterparam cal_on = 1
reset
op
set sh_op = "$&v(xpix.sh)"
echo "in_v = $&v(in)"
echo "aout_v = $&v(xpix.aout)"
echo "sum_v = $&v(xpix.sum)"
echo "sh_v = $&v(xpix.sh)"
echo "vkrum_v = $&v(xpix.vkrum)"
echo "vref_v = $&v(xpix.vref)"
set aout_op = "$&v(xpix.aout)"
if range_setting < 0.5
  let startup_error_mv = ($sh_ramp - $sh_op) * 1e3
  echo "startup_error_mv = $&startup_error_mv"
  let startup_aout_mv = ($aout_ramp - $aout_op) * 1e3
  echo "startup_aout_mv = $&startup_aout_mv"
end

* The discriminator loads SH differently on either side of its threshold,
* so the calibration runs with VTH at half the 2210 e- peak of a coarse run.
save v(xpix.sh)
let t_end = tcal + 1.5u
tran 2n $&t_end
let t_base = tcal - 10n
let t_top = tcal + 500n
meas tran base_pre find v(xpix.sh) at=$&t_base
meas tran top_pre max v(xpix.sh) from=$&tcal to=$&t_top
if top_pre <= base_pre
  echo "pixel: no calibration peak"
  quit 1
end
let vth_pre = (base_pre + top_pre) / 2
set vth_pre = "$&vth_pre"
alter vvth dc = $vth_pre

* calibration photon
tran 0.2n $&t_end
let t_base = tcal - 10n
let t_top = tcal + 500n
meas tran base find v(xpix.sh) at=$&t_base
meas tran top max v(xpix.sh) from=$&tcal to=$&t_top
let peak = top - base
if peak <= 0
  echo "pixel: no calibration peak"
  quit 1
end
let gain_uv_e = peak / 2210 * 1e6
set peak_cal = "$&peak"
echo "gain_uv_e = $&gain_uv_e"
let vth_set = base + peak / 2
let e_per_v = 2210 / peak
echo "$&vth_set $&base $&e_per_v" > threshold.txt

set vth_set = "$&vth_set"
set e_per_v = "$&e_per_v"

if range_setting < 0.5

  * The start-up photon ran on the coarse step and at the fixture's threshold
  * of the start-up run, so it is compared with the same photon on the same
  * step and threshold from the operating point.
  alter vvth dc = 1.0
  tran 20n $&t_end
  let t_base = tcal - 10n
  let t_top = tcal + 500n
  meas tran base_coarse find v(xpix.sh) at=$&t_base
  meas tran top_coarse max v(xpix.sh) from=$&tcal to=$&t_top
  let startup_gain_pct = ($peak_ramp / (top_coarse - base_coarse) - 1) * 100
  echo "startup_gain_pct = $&startup_gain_pct"

  * test pulse through CTEST against the calibration photon
  alterparam cal_on = 0
  alterparam tp_on = 1
  reset
  alter vvth dc = $vth_pre
  save v(xpix.sh)
  tran 0.2n $&t_end
  let t_base = ttp - 10n
  let t_top = ttp + 500n
  meas tran base_tp find v(xpix.sh) at=$&t_base
  meas tran top_tp max v(xpix.sh) from=$&ttp to=$&t_top
  let testpulse_error_pct = ((top_tp - base_tp) / $peak_cal - 1) * 100
  echo "testpulse_error_pct = $&testpulse_error_pct"
  alterparam tp_on = 0
end

* photon train at half the calibration peak
alterparam cal_on = 0
alterparam train_on = 1
reset
alter vvth dc = $vth_set
save v(vdda) v(xpix.sh) v(hit) v(xpix.aout)
let t_end = t6 + 1.3u
tran 0.2n $&t_end
wrdata train.dat v(vdda) v(hit) v(xpix.sh) v(xpix.aout)
echo "$&t1 $&q1" > photons.txt
echo "$&t2 $&q2" >> photons.txt
echo "$&t3 $&q3" >> photons.txt
echo "$&t4 $&q4" >> photons.txt
echo "$&t5 $&q5" >> photons.txt
echo "$&t6 $&q6" >> photons.txt

if range_setting < 0.5
  * baseline under 1 Mcps
  alterparam train_on = 0
  alterparam rate_on = 1
  reset
  save v(xpix.sh)
  tran 2n 40u
  meas tran rate_base avg v(xpix.sh) from=36.95u to=36.99u
  let baseline_shift_rate_e = (rate_base - $sh_op) * $e_per_v
  echo "baseline_shift_rate_e = $&baseline_shift_rate_e"
end
.endc

.end
