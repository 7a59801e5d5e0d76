Caepix shaper loop gain
* =============================================================================
* shaper_loop.sp       shaper amplifier loop gain and phase margin
* =============================================================================

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vdda     VDDA    0       {vdd}
Vssa     VSSA    0       0
Ibsh     VDDA    IBSH    1u
Ibl      VDDA    IBL     1u

* VKRUM as the Krummenacher cell makes it: its diode unit carrying IKRUM
XKRUM    VKRUM   VKRUM   VDDA    VDDA    sky130_fd_pr__pfet_01v8_lvt  W=1  L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
Ikrum    VKRUM   0       60n

* -----------------------------------------------------------------------------
* Core output and trim stand-ins
* -----------------------------------------------------------------------------

* AOUT at its quiescent level behind the core's closed-loop output resistance
Vaout    AOUT    0       0.8
Raout    AOUT    IN      5k

* trim DAC at its middle code
Itrim    SUM     0       14n
Cw_sum   SUM     VSSA    10f       $ estimated DAC output and wire load

* discriminator as the load on SH, its threshold set after the operating point
Xdisc    SH      VTH     HIT     IBDISC  VDDA    VSSA    discriminator
Vth      VTH     0       1.0
Ibdisc   VDDA    IBDISC  1u
Cw_sh    SH      VSSA    3f        $ estimated wire load

* -----------------------------------------------------------------------------
* Shaper and loop probe
* -----------------------------------------------------------------------------

Xshaper  IN SUM SHA SHFB SH VKRUM IBSH IBL VDDA VSSA    shaper

* Series source and shunt current at the cut, switched between two AC runs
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
let threshold = v(SH) + 0.033
alter vth dc = $&threshold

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

* Search the last downward crossing of unity by hand, because a failed meas
* would keep an old value.
let points = length(loop_mag)
let found = -1
let k = 1
while k < points
  if (loop_mag[k-1] >= 1) & (loop_mag[k] < 1)
    let found = k
  end
  let k = k + 1
end
if found < 1
  echo "shaper_loop: the loop gain never crosses unity"
  quit 1
end
if abs(loop_phase[0]) > 45
  echo "shaper_loop: loop gain is not positive at the lowest frequency"
  quit 1
end

let upper = found
let lower = found - 1
let share = (log(loop_mag[lower]))/(log(loop_mag[lower]) - log(loop_mag[upper]))
let crossing = exp(log(hz[lower]) + share*(log(hz[upper]) - log(hz[lower])))
let crossing_phase = loop_phase[lower] + share*(loop_phase[upper] - loop_phase[lower])
let margin = 180 + crossing_phase
let crossing_mhz = crossing/1e6

echo "unity_gain_mhz = $&crossing_mhz"
echo "phase_margin_deg = $&margin"
.endc

.end
