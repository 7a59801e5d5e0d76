* =============================================================================
* krummenacher.spice   Krummenacher feedback, leakage path, VREF stack
* =============================================================================

.subckt krummenacher IN FB IKRUM VKRUM VREF SERVO RANGE VDDA VSSA

* pair and tail, wells on the common source
XTAIL         common   VKRUM    VDDA     VDDA     sky130_fd_pr__pfet_01v8_lvt W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail copy, IKRUM
XREF1         IN       VREF     common   common   sky130_fd_pr__pfet_01v8_lvt W=0.42  L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Krummenacher unit, two a side for a common centroid
XREF2         IN       VREF     common   common   sky130_fd_pr__pfet_01v8_lvt W=0.42  L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFB1          leak     FB       common   common   sky130_fd_pr__pfet_01v8_lvt W=0.42  L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ Krummenacher unit, matched to XREF
XFB2          leak     FB       common   common   sky130_fd_pr__pfet_01v8_lvt W=0.42  L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* range select
XRANGEN       range_b  RANGE    VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter, minimum size
XRANGEP       range_b  RANGE    VDDA     VDDA     sky130_fd_pr__pfet_01v8     W=0.84  L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width for the hole mobility

* leakage path, held on CKRUM
* The sink's noise reaches IN in full. Long units alone are quiet below 1 MHz,
* but above it their channel capacitance shorts the nodes of the stack and the
* top unit gives 2.4 times shot noise at 5 MHz. Ten short units on top keep
* the low gm of the long ones and give 0.57 times shot noise over the band.
XDIODESHORT1  leak     leak     diode1   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58 $ short unit, small node capacitance
XDIODESHORT2  diode1   leak     diode2   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT3  diode2   leak     diode3   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT4  diode3   leak     diode4   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT5  diode4   leak     diode5   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT6  diode5   leak     diode6   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT7  diode6   leak     diode7   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT8  diode7   leak     diode8   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT9  diode8   leak     diode9   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODESHORT10 diode9   leak     diode10  VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODELONG1   diode10  leak     diode11  VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, low gm for a slow leakage loop
XDIODELONG2   diode11  leak     diode12  VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODELONG3   diode12  leak     diode13  VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODELONG4   diode13  leak     diode14  VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XDIODELONG5   diode14  leak     VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT1   IN       leak     sink1    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the diode stack
XSINKSHORT2   sink1    leak     sink2    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT3   sink2    leak     sink3    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT4   sink3    leak     sink4    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT5   sink4    leak     sink5    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT6   sink5    leak     sink6    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT7   sink6    leak     sink7    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT8   sink7    leak     sink8    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT9   sink8    leak     sink9    VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKSHORT10  sink9    leak     sink10   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=1   ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKLONG1    sink10   leak     sink11   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of the diode stack
XSINKLONG2    sink11   leak     sink12   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKLONG3    sink12   leak     sink13   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKLONG4    sink13   leak     sink14   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSINKLONG5    sink14   leak     VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XCKRUM1       VSSA     leak     VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=20    L=20  ad=5.8 as=5.8 pd=40.58 ps=40.58 $ CKRUM with XCKRUM2, 5.78 pF at ff_hot
XCKRUM2       VSSA     leak     VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=20    L=20  ad=5.8 as=5.8 pd=40.58 ps=40.58

* leakage path, three more units a stack at RANGE = 1
* The switched stacks' gates meet leak through XLEAKPASS, so no switch sits in
* IN and the sink copy's drain stays on IN in both ranges. At RANGE = 0 their
* gates rest on VSSA, and CKRUM sees only the pass device's junction.
XLEAKPASS     leak_range RANGE  leak     VSSA     sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, long for low off leakage from leak
XLEAKOFF      leak_range range_b VSSA    VSSA     sky130_fd_pr__nfet_01v8     W=0.42  L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the switched gates off
XDIODERANGE1  leak     leak_range diode_range1 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three units in one, same density as the diode stack
XDIODERANGE2  diode_range1 leak_range diode_range2 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE3  diode_range2 leak_range diode_range3 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE4  diode_range3 leak_range diode_range4 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE5  diode_range4 leak_range diode_range5 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE6  diode_range5 leak_range diode_range6 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE7  diode_range6 leak_range diode_range7 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE8  diode_range7 leak_range diode_range8 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE9  diode_range8 leak_range diode_range9 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE10 diode_range9 leak_range diode_range10 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE11 diode_range10 leak_range diode_range11 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long units, three in one
XDIODERANGE12 diode_range11 leak_range diode_range12 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE13 diode_range12 leak_range diode_range13 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE14 diode_range13 leak_range diode_range14 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XDIODERANGE15 diode_range14 leak_range VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE1   IN       leak_range sink_range1 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the switched diode stack
XSINKRANGE2   sink_range1 leak_range sink_range2 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE3   sink_range2 leak_range sink_range3 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE4   sink_range3 leak_range sink_range4 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE5   sink_range4 leak_range sink_range5 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE6   sink_range5 leak_range sink_range6 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE7   sink_range6 leak_range sink_range7 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE8   sink_range7 leak_range sink_range8 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE9   sink_range8 leak_range sink_range9 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE10  sink_range9 leak_range sink_range10 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=1    ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE11  sink_range10 leak_range sink_range11 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long units, three in one
XSINKRANGE12  sink_range11 leak_range sink_range12 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE13  sink_range12 leak_range sink_range13 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE14  sink_range13 leak_range sink_range14 VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58
XSINKRANGE15  sink_range14 leak_range VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=1.5   L=20   ad=0.435 as=0.435 pd=3.58 ps=3.58

* CKRUM at RANGE = 1
* Four times the stack current makes the leakage loop four times faster, and
* it then takes the slow part of a pulse's return for leakage (residual
* -1.02% at ss_cold). Gate capacitors on leak_range join CKRUM with the
* switched stacks and rest discharged at RANGE = 0.
XCKRANGE1     VSSA     leak_range VSSA   VSSA     sky130_fd_pr__nfet_01v8     W=20    L=20  ad=5.8 as=5.8 pd=40.58 ps=40.58 $ three CKRUM units, 8.7 pF more at RANGE = 1
XCKRANGE2     VSSA     leak_range VSSA   VSSA     sky130_fd_pr__nfet_01v8     W=20    L=20  ad=5.8 as=5.8 pd=40.58 ps=40.58
XCKRANGE3     VSSA     leak_range VSSA   VSSA     sky130_fd_pr__nfet_01v8     W=20    L=20  ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail bias
* The pin diode and its copy are stacks of long units, which are quiet below
* the VKRUM filter's corner, where their noise reaches the tail.
XPIN1         IKRUM    IKRUM    pin1     VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin diode, 60 nA
XPIN2         pin1     IKRUM    pin2     VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIN3         pin2     IKRUM    pin3     VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIN4         pin3     IKRUM    pin4     VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XPIN5         pin4     IKRUM    VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRROR1      VKRUM    IKRUM    mirror1  VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy
XMIRROR2      mirror1  IKRUM    mirror2  VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRROR3      mirror2  IKRUM    mirror3  VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRROR4      mirror3  IKRUM    mirror4  VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRROR5      mirror4  IKRUM    VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE1   VKRUM       IKRUM  mirror_range1_1 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three more unit copies, 4 IKRUM into the VKRUM diode at RANGE = 1
XMIRRORRANGE2   mirror_range1_1 IKRUM  mirror_range1_2 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE3   mirror_range1_2 IKRUM  mirror_range1_3 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE4   mirror_range1_3 IKRUM  mirror_range1_4 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE5   mirror_range1_4 IKRUM  mirror_switch VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE6   VKRUM       IKRUM  mirror_range2_1 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE7   mirror_range2_1 IKRUM  mirror_range2_2 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE8   mirror_range2_2 IKRUM  mirror_range2_3 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE9   mirror_range2_3 IKRUM  mirror_range2_4 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE10  mirror_range2_4 IKRUM  mirror_switch VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE11  VKRUM       IKRUM  mirror_range3_1 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE12  mirror_range3_1 IKRUM  mirror_range3_2 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE13  mirror_range3_2 IKRUM  mirror_range3_3 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE14  mirror_range3_3 IKRUM  mirror_range3_4 VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORRANGE15  mirror_range3_4 IKRUM  mirror_switch VSSA  sky130_fd_pr__nfet_01v8  W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIRRORSWITCH mirror_switch RANGE VSSA VSSA     sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source switch for all three copies, drop under a millivolt
XSERVO1       SERVO    IKRUM    servo1   VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unswitched 1:1 copy, IKRUM to the shaper's servo bias
XSERVO2       servo1   IKRUM    servo2   VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSERVO3       servo2   IKRUM    servo3   VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSERVO4       servo3   IKRUM    servo4   VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XSERVO5       servo4   IKRUM    VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=1     L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58
XKRUM         VKRUM    VKRUM    VDDA     VDDA     sky130_fd_pr__pfet_01v8_lvt W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VKRUM diode
XHOLDKRUM1    VKRUM    VDDA                       sky130_fd_pr__cap_mim_m3_1      W=13    L=13                          $ VKRUM hold with three more plates, 1.21 pF at ff
XHOLDKRUM2    VKRUM    VDDA                       sky130_fd_pr__cap_mim_m3_1      W=13    L=13
XHOLDKRUM3    VKRUM    VDDA                       sky130_fd_pr__cap_mim_m3_1      W=13    L=13
XHOLDKRUM4    VKRUM    VDDA                       sky130_fd_pr__cap_mim_m3_1      W=13    L=13

* reference level
* The top pair of the stack drops a little more than the tail needs, and the
* bottom unit repeats the pair's VSG at 30 nA, so VREF tracks the headroom.
XSTACKSINK1   VREF     IKRUM    stack1   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 30 nA, half of the pin diode
XSTACKSINK2   stack1   IKRUM    stack2   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKSINK3   stack2   IKRUM    stack3   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKSINK4   stack3   IKRUM    stack4   VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKSINK5   stack4   IKRUM    VSSA     VSSA     sky130_fd_pr__nfet_01v8     W=0.5   L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE1    VREF        IKRUM  stack_range1_1 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three more unit copies, 120 nA at RANGE = 1
XSTACKRANGE2    stack_range1_1 IKRUM  stack_range1_2 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE3    stack_range1_2 IKRUM  stack_range1_3 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE4    stack_range1_3 IKRUM  stack_range1_4 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE5    stack_range1_4 IKRUM  stack_switch VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE6    VREF        IKRUM  stack_range2_1 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE7    stack_range2_1 IKRUM  stack_range2_2 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE8    stack_range2_2 IKRUM  stack_range2_3 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE9    stack_range2_3 IKRUM  stack_range2_4 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE10   stack_range2_4 IKRUM  stack_switch VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE11   VREF        IKRUM  stack_range3_1 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE12   stack_range3_1 IKRUM  stack_range3_2 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE13   stack_range3_2 IKRUM  stack_range3_3 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE14   stack_range3_3 IKRUM  stack_range3_4 VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKRANGE15   stack_range3_4 IKRUM  stack_switch VSSA  sky130_fd_pr__nfet_01v8  W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58
XSTACKSWITCH  stack_switch RANGE VSSA VSSA      sky130_fd_pr__nfet_01v8     W=0.42  L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ source switch for all three copies, drop under a millivolt
XSHIFT1       shift1   VREF     VDDA     VDDA     sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop near 0.3 V
XSHIFT2       shift    VREF     shift1   VDDA     sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drop near 0.3 V
XSHIFTSWITCH  shift_switch range_b VDDA VDDA     sky130_fd_pr__pfet_01v8     W=0.84  L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ source switch of the three copies, drop under a millivolt
XSHIFTRANGE1  shift_range1 VREF     shift_switch VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three more copies at RANGE = 1, so the drop keeps its density
XSHIFTRANGE2  shift        VREF     shift_range1 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHIFTRANGE3  shift_range2 VREF     shift_switch VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHIFTRANGE4  shift        VREF     shift_range2 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHIFTRANGE5  shift_range3 VREF     shift_switch VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSHIFTRANGE6  shift        VREF     shift_range3 VDDA sky130_fd_pr__pfet_01v8_lvt W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLEVEL1       VREF     VREF     shift    shift    sky130_fd_pr__pfet_01v8_lvt W=0.42  L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two Krummenacher units at 15 nA each, as in the pair
XLEVEL2       VREF     VREF     shift    shift    sky130_fd_pr__pfet_01v8_lvt W=0.42  L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHOLDREF      VDDA     VREF     VDDA     VDDA     sky130_fd_pr__pfet_01v8_lvt W=14    L=14  ad=4.06 as=4.06 pd=28.58 ps=28.58 $ VREF hold, inverted, 1.33 pF at ff_hot

.ends krummenacher
