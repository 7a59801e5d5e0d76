* =============================================================================
* loop_margin.cir      unity crossing and phase margin of a loop
* =============================================================================
* Sourced by the loop testbenches after their two AC runs have left loop_mag,
* loop_phase (degrees) and hz in the current plot.

.control

* last downward crossing of unity, searched by hand since a failed meas
* would keep an old value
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
  echo "loop: the loop gain never crosses unity"
  quit 1
end
if abs(loop_phase[0]) > 45
  echo "loop: loop gain is not positive at the lowest frequency"
  quit 1
end

* interpolation on log frequency
let upper = found
let lower = found - 1
let share = ln(loop_mag[lower])/(ln(loop_mag[lower]) - ln(loop_mag[upper]))
let crossing = exp(ln(hz[lower]) + share*(ln(hz[upper]) - ln(hz[lower])))
let crossing_phase = loop_phase[lower] + share*(loop_phase[upper] - loop_phase[lower])

* The continuous phase can gather whole turns; margin counts from the turn
* that holds the crossing.
let crossing_phase = crossing_phase - 360*ceil(crossing_phase/360)
let margin = 180 + crossing_phase
let crossing_mhz = crossing/1e6

echo "unity_gain_mhz = $&crossing_mhz"
echo "phase_margin_deg = $&margin"
.endc
