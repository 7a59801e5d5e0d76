* =============================================================================
* pixel_fixture.spice  supplies, references, sensor and counter input
* =============================================================================

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------

.param start    = 1         $ 0: supplies ramp from 0 V, 1: from the operating point
.param ramp     = 2u
.param ileak    = 1n
.param electron = 1.602177e-19
.param edge     = 1n        $ rise and fall of a photon's current pulse
.param width    = 4n        $ flat top of a photon's current pulse
.param icharge  = {electron/(width+edge)}   $ the trapezoid's area is its height times width plus edge
.param tp_on    = 0
.param tp_step  = 70.8m     $ 2210 e- on a 5 fF CTEST
.param ttp      = 0.5u
.param trim0 = 0  trim1 = 0  trim2 = 0  trim3 = 0  trim4 = 1

* -----------------------------------------------------------------------------
* Supplies and references
* -----------------------------------------------------------------------------

Vdda    VDDA   0      pwl(0 {start*vdd} {ramp} {vdd})
Vssa    VSSA   0      0

Ibcsa   VDDA   IBCSA  pwl(0 {start*3u}   {ramp} 3u)
Ikrum   VDDA   IKRUM  pwl(0 {start*60n}  {ramp} 60n)
Ibsh    VDDA   IBSH   pwl(0 {start*1u}   {ramp} 1u)
Ibl     VDDA   IBL    pwl(0 {start*1u}   {ramp} 1u)
Ibdisc  VDDA   IBDISC pwl(0 {start*1u}   {ramp} 1u)
Idac    VDDA   IDAC   pwl(0 {start*24n}  {ramp} 24n)

* threshold line
Vvth    VTHS   0      1.0
Rvth    VTHS   VTH    10k
Cvth    VTH    0      1p

* trim code from register outputs
Vtrim0  T0     0      pwl(0 {start*vdd*trim0} {ramp} {vdd*trim0})
Vtrim1  T1     0      pwl(0 {start*vdd*trim1} {ramp} {vdd*trim1})
Vtrim2  T2     0      pwl(0 {start*vdd*trim2} {ramp} {vdd*trim2})
Vtrim3  T3     0      pwl(0 {start*vdd*trim3} {ramp} {vdd*trim3})
Vtrim4  T4     0      pwl(0 {start*vdd*trim4} {ramp} {vdd*trim4})
Rtrim0  T0     TRIM0  1k
Rtrim1  T1     TRIM1  1k
Rtrim2  T2     TRIM2  1k
Rtrim3  T3     TRIM3  1k
Rtrim4  T4     TRIM4  1k

* Krummenacher range from its register output
Vrange  RNG    0      pwl(0 {start*vdd*range} {ramp} {vdd*range})
Rrange  RNG    RANGE  1k

* test pulse, a step of tp_step through CTEST when tp_on is 1
Vtp     TPS    0      pwl(0 0 {ttp} 0 {ttp+edge} {tp_on*tp_step})
Rtp     TPS    TP     50

* -----------------------------------------------------------------------------
* Sensor: 150 fF and its leakage
* -----------------------------------------------------------------------------

* The leakage is a reverse-biased diode rather than a current source, so it
* carries its shot noise into .noise. EG and XTI are zero so that it holds
* its stated value over temperature: an EG of 0.1 eV gave 0.49 times it at
* -20 C and 1.62 times it at 70 C.
Cdet    IN     0      150f
Vhv     HV     0      20
Dleak   IN     HV     sensor
.model sensor d(is={ileak} n=1 xti=0 eg=0 cjo=0 bv=1000)

* -----------------------------------------------------------------------------
* Counter input on HIT
* -----------------------------------------------------------------------------

* one toggling counter bit
Xbit  HIT NEXT VSSA VSSA VDDA VDDA COUNT sky130_fd_sc_hd__dfxtp_1
Xnext COUNT VSSA VSSA VDDA VDDA NEXT     sky130_fd_sc_hd__inv_1
