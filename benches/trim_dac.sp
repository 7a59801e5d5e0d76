trim DAC bench: LSB, full scale, DNL and INL over the 32 codes
* =============================================================================
* trim_dac.sp          trim DAC transfer over every code
* =============================================================================

* supplies and reference
Vdd    VDDA    0      {vdd}
Vss    VSSA    0      0
Idac   VDDA    IDAC   24n

* virtual ground of the shaper
Vsum   IOUT    0      1.0

* trim register outputs
Vbit0  drive0  0      0
Vbit1  drive1  0      0
Vbit2  drive2  0      0
Vbit3  drive3  0      0
Vbit4  drive4  0      0
Rbit0  drive0  TRIM0  1k
Rbit1  drive1  TRIM1  1k
Rbit2  drive2  TRIM2  1k
Rbit3  drive3  TRIM3  1k
Rbit4  drive4  TRIM4  1k

* device under test
xdut   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT IDAC VDDA VSSA trim_dac

.control
set num_threads=1
save i(Vsum) i(Vdd) v(IDAC) v(VDDA)

* one operating point for each code
* Loop vectors are made before the first analysis, so they stay in the
* constant plot and outlive each new operating point.
let supply = 0
let sunk = vector(32)
let reference = vector(32)
let code = 0
let rest = 0
let bit = 0
let level = 0
op
let supply = v(VDDA)
while code < 32
  let rest = code
  let bit = 0
  while bit < 5
    let level = (rest - 2 * floor(rest / 2)) * supply
    alter Vbit$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let sunk[code] = -i(Vsum)
  let reference[code] = v(IDAC)
  let code = code + 1
end

* every point must be a real operating point
if vecmin(reference) < 0.1 or vecmax(reference) > 0.8
  echo "trim_dac: reference diode out of range"
  quit 1
end
if sunk[31] < 30e-9 or sunk[31] > 80e-9 or abs(sunk[0]) > 0.1e-9
  echo "trim_dac: end codes out of range"
  quit 1
end

* endpoint LSB, DNL and INL
let lsb = (sunk[31] - sunk[0]) / 31
let steps = (sunk[1,31] - sunk[0,30]) / lsb - 1
let codes = vector(32)
let line = (sunk - sunk[0]) / lsb - codes
let lsb_value = lsb * 1e9
let full_scale = sunk[31] * 1e9
let dnl = vecmax(abs(steps))
let inl = vecmax(abs(line))
echo "lsb_na = $&lsb_value"
echo "full_scale_na = $&full_scale"
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
.endc

.end
