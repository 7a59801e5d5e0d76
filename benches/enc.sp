Caepix ENC: noise at the shaper output over the charge gain
* =============================================================================
* enc.sp               equivalent noise charge at the shaper output
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

* KLU gives wrong .noise results here, so the sparse solver is kept
.option sparse

.param tcal = 0.5u
.csparam tcal = tcal
Ical    0  IN  pwl(0 0 {tcal} 0 {tcal+edge} {2210*icharge} {tcal+edge+width} {2210*icharge} {tcal+2*edge+width} 0)

.control
set num_threads=1

* threshold at half of a first 2210 e- peak
* The discriminator's input capacitance loads SH and changes with its state,
* so the gain and the noise are taken with VTH where the pixel runs.
save v(xpix.sh)
let t_end = tcal + 1u
let t_base = tcal - 10n
let t_top = tcal + 500n
tran 0.2n $&t_end
meas tran base_pre find v(xpix.sh) at=$&t_base
meas tran top_pre max v(xpix.sh) from=$&tcal to=$&t_top
if top_pre <= base_pre
  echo "enc: no shaper pulse"
  quit 1
end
let threshold = (base_pre + top_pre) / 2
set threshold = "$&threshold"

* charge gain from a 2210 e- photon
alter vvth dc = $threshold
tran 0.2n $&t_end
meas tran base find v(xpix.sh) at=$&t_base
meas tran top max v(xpix.sh) from=$&tcal to=$&t_top
let volts_per_e = (top - base) / 2210
if volts_per_e <= 0
  echo "enc: no shaper pulse"
  quit 1
end
let gain_uv_e = volts_per_e * 1e6
echo "gain_uv_e = $&gain_uv_e"
set volts_per_e = "$&volts_per_e"

* output noise over the shaper's band, with one summary point so that the
* integrated plot also holds every device's share
delete all
alter vtp acmag=1
noise v(xpix.sh) vtp dec 20 100 1g 1
* the integrated noise is the current plot after the analysis
let enc_e = onoise_total / $volts_per_e
echo "noise_uv = $&onoise_total"
echo "enc_e = $&enc_e"

* device shares for enc_post.py
set filetype=ascii
write noise_totals.raw
echo "$volts_per_e" > gain.txt
.endc

.end
