* =============================================================================
* discriminator.spice  two-stage open-loop comparator with output inverter
* =============================================================================

.subckt discriminator INP INN OUT IBDISC VDDA VSSA

* bias and first tail
XM1   IBDISC  IBDISC  VSSA    VSSA  sky130_fd_pr__nfet_01v8     W=1    L=2   ad=0.29 as=0.29 pd=2.58  ps=2.58               $ 1 uA reference, gm/ID 14
XM2   tail1   IBDISC  VSSA    VSSA  sky130_fd_pr__nfet_01v8     W=1    L=2   ad=0.29 as=0.29 pd=2.58  ps=2.58 mult=2 m=2    $ two units of XM1, 2 uA

* input pair
XM3   first_p INP     tail1   VSSA  sky130_fd_pr__nfet_01v8     W=4    L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58               $ gm/ID 21, offset against input capacitance
XM4   first_n INN     tail1   VSSA  sky130_fd_pr__nfet_01v8     W=4    L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58               $ matched to XM3

* first-stage load
* The pair shares one diode and sees poly resistors, so the load adds almost
* no offset. The diode gate also biases the second tail.
XM5   top     top     VDDA    VDDA  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58               $ 2 uA, VSG low enough for the pair at ss_cold
XR1   top     first_p VSSA          sky130_fd_pr__res_high_po   w=0.35 l=350                                                    $ 350 kOhm, first-stage gain near 7
XR2   top     first_n VSSA          sky130_fd_pr__res_high_po   w=0.35 l=350                                                    $ matched to XR1

* second stage
XM6   tail2   top     VDDA    VDDA  sky130_fd_pr__pfet_01v8_lvt W=4    L=1   ad=1.16 as=1.16 pd=8.58  ps=8.58               $ copy of XM5, 2 uA
XM7   mirror  first_p tail2   VDDA  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58               $ gm/ID 15, short for a fast first stage
XM8   second  first_n tail2   VDDA  sky130_fd_pr__pfet_01v8_lvt W=4    L=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58               $ matched to XM7
XM9   mirror  mirror  VSSA    VSSA  sky130_fd_pr__nfet_01v8     W=1    L=2   ad=0.29 as=0.29 pd=2.58  ps=2.58               $ 1 uA, gm/ID 14
XM10  second  mirror  VSSA    VSSA  sky130_fd_pr__nfet_01v8     W=1    L=2   ad=0.29 as=0.29 pd=2.58  ps=2.58               $ matched to XM9

* output inverter
XM11  OUT     second  VSSA    VSSA  sky130_fd_pr__nfet_01v8     W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42               $ minimum, light load on the second stage
XM12  OUT     second  VDDA    VDDA  sky130_fd_pr__pfet_01v8     W=0.42 L=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42               $ minimum, off at the second-stage high level

* wiring
Cw_first_p  first_p  VSSA  1f  $ estimated wire load
Cw_first_n  first_n  VSSA  1f  $ estimated wire load
Cw_second   second   VSSA  1f  $ estimated wire load

.ends discriminator
