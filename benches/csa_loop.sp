Caepix charge amplifier loop gain
* =============================================================================
* csa_loop.sp          charge amplifier loop gain and phase margin
* =============================================================================

.include cells/csa_core.spice

* the shaper's input is the core's real load; these definitions stand where
* the sign-off configuration does not list the blocks
.include cells/shaper.spice
.include cells/trim_dac.spice
.include cells/discriminator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

* -----------------------------------------------------------------------------
* Pixel blocks, cut between AOUT and FB
* -----------------------------------------------------------------------------

Xcore    IN TP AOUT FB IBCSA IKRUM VKRUM VREF SERVO RANGE VDDA VSSA          csa_core
Xshaper  AOUT SUM SHA SHA SH VKRUM VREF SERVO IBSH IBL VDDA VSSA       shaper
Xtrim    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUM IDAC VDDA VSSA         trim_dac
Xdisc    SH VTH HIT IBDISC VDDA VSSA                              discriminator

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

Cw_aout  AOUT   VSSA  5f     $ estimated wire load, as in the pixel
Cw_sum   SUM    VSSA  3f     $ estimated wire load, as in the pixel
Cw_sh    SH     VSSA  3f     $ estimated wire load, as in the pixel
Cw_vkrum VKRUM  VSSA  5f     $ estimated wire load, as in the pixel
Cw_vref  VREF   VSSA  5f     $ estimated wire load, as in the pixel
Cw_servo SERVO  VSSA  5f     $ estimated wire load, as in the pixel

* Middlebrook's double injection: a series voltage run and a shunt current
* run at the cut, combined as T = (Tv Ti - 1)/(Tv + Ti + 2). The probe is a
* 0 V source, so the operating point is that of the closed loop.
Vprobe   FB      AOUT    dc 0  ac 0
Iprobe   0       FB      dc 0  ac 0

.csparam supply = vdd

.control
set num_threads=1

* operating point
op
let aout_op = v(AOUT)
let in_op = v(IN)
if (aout_op < 0.4) | (aout_op > supply - 0.35) | (in_op < 0.3) | (in_op > 1.0)
  echo "csa_loop: operating point out of range, AOUT $&aout_op V, IN $&in_op V"
  quit 1
end
echo "aout_quiescent_v = $&aout_op"
echo "in_quiescent_v = $&in_op"

* voltage run, then current run
alter vprobe acmag=1
ac dec 40 1 1g
let voltage_ratio = -v(AOUT)/v(FB)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let current_share = i(vprobe)
let current_ratio = current_share/(1 - current_share)
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
let hz = real(frequency)
source benches/loop_margin.cir

* The loop gain stays near unity from 20 to 100 MHz at ss_cold, so a small
* change moves the crossing a long way. The margin is also taken at every
* frequency where the gain lies within 6 dB of unity.
let band_margin = 360
let k = 0
while k < points
  if (loop_mag[k] >= 0.5) & (loop_mag[k] <= 2)
    let here = 180 + loop_phase[k] - 360*ceil(loop_phase[k]/360)
    if here < band_margin
      let band_margin = here
    end
  end
  let k = k + 1
end
if band_margin > 359
  echo "csa_loop: no point within 6 dB of unity"
  quit 1
end
echo "phase_margin_6db_deg = $&band_margin"

* Below the crossing the phase passes 180 degrees while the gain is still
* high. The least gain at such a passage is the drop that a large signal
* would need to make the loop ring.
let passages = 0
let conditional = 1e6
let k = 1
while k < found
  let turn_before = floor((loop_phase[k-1] - 180)/360)
  let turn_after = floor((loop_phase[k] - 180)/360)
  if turn_before ne turn_after
    let passages = passages + 1
    if 20*log10(loop_mag[k]) < conditional
      let conditional = 20*log10(loop_mag[k])
    end
  end
  let k = k + 1
end
echo "conditional_passages = $&passages"
if passages > 0
  echo "conditional_gain_db = $&conditional"
end
.endc

.end
