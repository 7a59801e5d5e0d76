Caepix charge amplifier loop gain
* =============================================================================
* csa_loop.sp          charge amplifier loop gain and phase margin
* =============================================================================

.include cells/csa_core.spice

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vdda     VDDA    0       {vdd}
Vssa     VSSA    0       0
Ibcsa    VDDA    IBCSA   3u
Ikrum    VDDA    IKRUM   60n

* -----------------------------------------------------------------------------
* Sensor and test pulse line
* -----------------------------------------------------------------------------

Cdet     IN      0       150f      $ sensor pixel, estimated load
Ileak    0       IN      1n
Vtp      TPS     0       0
Rtp      TPS     TP      50

* -----------------------------------------------------------------------------
* Shaper load on AOUT
* -----------------------------------------------------------------------------

* Stand-in for the shaper until its cell exists: Cd into a virtual ground held
* at the shaper baseline, and the replica gates.
XCd      AOUT    SUMREF  sky130_fd_pr__cap_mim_m3_1  W=13.27  L=13.27   $ 360 fF, Cd
Vsum     SUMREF  0       1.0
Cgates   AOUT    0       70f       $ estimated replica gate load
Cvkrum   VKRUM   0       80f       $ estimated load, six replica tail gates

* -----------------------------------------------------------------------------
* Core and loop probe
* -----------------------------------------------------------------------------

Xcore    IN TP AOUT FB IBCSA IKRUM VKRUM VDDA VSSA    csa_core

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
  echo "csa_loop: the loop gain never crosses unity"
  quit 1
end
if abs(loop_phase[0]) > 45
  echo "csa_loop: loop gain is not positive at the lowest frequency"
  quit 1
end

let upper = found
let lower = found - 1
let share = ln(loop_mag[lower])/(ln(loop_mag[lower]) - ln(loop_mag[upper]))
let crossing = exp(ln(hz[lower]) + share*(ln(hz[upper]) - ln(hz[lower])))
let crossing_phase = loop_phase[lower] + share*(loop_phase[upper] - loop_phase[lower])
let margin = 180 + crossing_phase
let crossing_mhz = crossing/1e6

echo "unity_gain_mhz = $&crossing_mhz"
echo "phase_margin_deg = $&margin"
.endc

.end
