discriminator bench: delay, supply and systematic offset
* =============================================================================
* discriminator.sp     discriminator delay, supply and systematic offset
* =============================================================================

* supplies and bias
Vdd    VDDA    0      {vdd}
Vss    VSSA    0      0
Vhalf  half    0      {vdd/2}
Ibias  VDDA    IBDISC 1u

* shaper output network
* The source rests at the 1.000 V baseline, steps to 10 mV above VTH at 200 ns
* and to 10 mV below VTH at 600 ns, so both edges cross VTH at 0.31 mV/ns.
Vsh    shaper  0      dc 1.000 ac 1 pwl(0 1.000 200n 1.000 201n 1.043 600n 1.043 601n 1.023 1000n 1.023)
Ro     shaper  sh     100k
Co     sh      VSSA   320f
Vsense sh      INP    0

* threshold line
Vth    vth     0      1.033
Rth    vth     INN    10k
Cth    INN     VSSA   1p      $ estimated VTH line load

* device under test
xdut   INP INN OUT IBDISC VDDA VSSA discriminator

* counter clock input
Cw_out OUT     VSSA   5f      $ estimated wire load
XL1    count   OUT    VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XL2    count   OUT    VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86

.control
set num_threads=1
save v(INP) v(INN) v(OUT) v(half) i(Vdd) i(Vsense) v(xdut.first_p) v(xdut.first_n) v(xdut.tail1) v(xdut.tail2) v(xdut.second)

* operating point at rest
op
print v(xdut.tail1) v(xdut.first_p) v(xdut.first_n) v(xdut.tail2) v(xdut.second) v(OUT)
if v(OUT) > 0.1 * v(half)
  echo "discriminator: OUT is not low at rest"
  quit 1
end

* saturation margins of the pair and tail at rest
let margin_m2 = (@m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_m3 = (@m.xdut.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let margin_m4 = (@m.xdut.xm4.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm4.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "tail_margin_mv = $&margin_m2"
echo "pair_margin_p_mv = $&margin_m3"
echo "pair_margin_n_mv = $&margin_m4"

* input capacitance at the threshold
alter Vsh dc = 1.033
ac lin 1 1meg 1meg
let input_cap = imag(i(Vsense) / v(INP)) / (2 * pi * 1e6) * 1e15
echo "input_ff = $&input_cap"
alter Vsh dc = 1.000

* delays and idle supply
tran 0.1n 1000n 0 0.2n
let cross_rise = -1
let cross_fall = -1
let out_rise = -1
let out_fall = -1
let idle = 0
let out_before = -1
let out_high = -1
meas tran cross_rise when v(INP)=v(INN) rise=1 from=200n to=590n
meas tran out_rise   when v(OUT)=v(half) rise=1 from=200n to=590n
meas tran cross_fall when v(INP)=v(INN) fall=1 from=600n to=990n
meas tran out_fall   when v(OUT)=v(half) fall=1 from=600n to=990n
meas tran idle       avg i(Vdd) from=100n to=190n
meas tran out_before find v(OUT) at=190n
meas tran out_high   find v(OUT) at=590n
if cross_rise < 0 or out_rise < 0 or cross_fall < 0 or out_fall < 0
  echo "discriminator: a crossing was not found"
  quit 1
end
if out_before < -0.5 or out_before > 0.1 * v(half) or out_high < 1.9 * v(half) or idle >= 0
  echo "discriminator: OUT levels or idle current not measured"
  quit 1
end
let delay_rise = (out_rise - cross_rise) * 1e9
let delay_fall = (out_fall - cross_fall) * 1e9
let supply = -idle * 1e6
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "supply_ua = $&supply"

* switching point with matched inputs
dc Vsh 1.018 1.048 0.01m
let switch_inp = -1
meas dc switch_inp find v(INP) when v(OUT)=v(half) cross=1
if switch_inp < 0
  echo "discriminator: no switching point in the sweep"
  quit 1
end
let offset = (switch_inp - v(INN)[0]) * 1e3
echo "offset_mv = $&offset"
.endc

.end
