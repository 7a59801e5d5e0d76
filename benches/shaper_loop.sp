Caepix shaper loop gain
* =============================================================================
* shaper_loop.sp       shaper amplifier loop gain and phase margin
* =============================================================================

.include cells/csa_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

* -----------------------------------------------------------------------------
* Pixel blocks, cut between SHA and SHFB
* -----------------------------------------------------------------------------

Xcore    IN TP AOUT AOUT IBCSA IKRUM VKRUM VREF SERVO RANGE VDDA VSSA        csa_core
Xshaper  AOUT SUM SHA SHFB SH VKRUM VREF SERVO IBSH IBL VDDA VSSA      shaper
Xtrim    TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUM IDAC VDDA VSSA         trim_dac
Xdisc    SH VTH HIT IBDISC VDDA VSSA                              discriminator

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

Cw_aout  AOUT   VSSA  5f     $ estimated wire load, as in the pixel
Cw_sum   SUM    VSSA  3f     $ estimated wire load, as in the pixel
Cw_sh    SH     VSSA  3f     $ estimated wire load, as in the pixel
Cw_vkrum VKRUM  VSSA  5f     $ estimated wire load, as in the pixel
Cw_vref  VREF   VSSA  5f     $ estimated wire load, as in the pixel
Cw_servo SERVO  VSSA  5f     $ estimated wire load, as in the pixel

* series source and shunt current at the cut, switched between two AC runs
Vprobe   SHFB    SHA     dc 0  ac 0
Iprobe   0       SHFB    dc 0  ac 0

.csparam supply = vdd

.control
set num_threads=1

* operating point
op
let sha_op = v(SHA)
let sum_op = v(SUM)
let replica_shift = v(xshaper.replica_out) - v(xshaper.replica_diode)
if (sha_op < 0.7) | (sha_op > supply - 0.3) | (abs(sha_op - sum_op) > 0.1)
  echo "shaper_loop: operating point out of range, SHA $&sha_op V, SUM $&sum_op V"
  quit 1
end
if abs(replica_shift) > 0.25
  echo "shaper_loop: replica servo out of range, output $&replica_shift V from the diode"
  quit 1
end
echo "sha_quiescent_v = $&sha_op"

* threshold at the baseline plus half of a 2210 e- peak, as in the pixel
let threshold = v(SH) + 0.032
alter vvth dc = $&threshold

* voltage run, then current run
alter vprobe acmag=1
ac dec 40 10 10g
let voltage_ratio = -v(SHA)/v(SHFB)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10 10g
let current_share = i(vprobe)
let current_ratio = current_share/(1 - current_share)
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
let hz = real(frequency)
source benches/loop_margin.cir
.endc

.end
