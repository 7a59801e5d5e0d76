* =============================================================================
* krummenacher.spice   Krummenacher feedback, leakage path, VREF stack
* =============================================================================

.subckt krummenacher IN FB IKRUM VKRUM VREF VDDA VSSA

* pair and tail, wells on the common source
XTAIL       common   VKRUM   VDDA     VDDA    sky130_fd_pr__pfet_01v8_lvt  W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58          $ tail copy, IKRUM
XREF        IN       VREF    common   common  sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ Krummenacher unit
XFB         leak     FB      common   common  sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ Krummenacher unit

* leakage path, held on CKRUM
* The diode and the sink are five long units in series, so that their low gm
* stretches the CKRUM time constant and shrinks the overshoot of the return.
XDIODE1     leak     leak    diode1   VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ long unit, low gm
XDIODE2     diode1   leak    diode2   VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ long unit, low gm
XDIODE3     diode2   leak    diode3   VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ long unit, low gm
XDIODE4     diode3   leak    diode4   VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ long unit, low gm
XDIODE5     diode4   leak    VSSA     VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ long unit, low gm
XSINK1      IN       leak    sink1    VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ copy of the diode unit
XSINK2      sink1    leak    sink2    VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ copy of the diode unit
XSINK3      sink2    leak    sink3    VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ copy of the diode unit
XSINK4      sink3    leak    sink4    VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ copy of the diode unit
XSINK5      sink4    leak    VSSA     VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ copy of the diode unit
XCKRUM      VSSA     leak    VSSA     VSSA    sky130_fd_pr__nfet_01v8      W=20   L=20  ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=2 m=2  $ CKRUM, about 5.8 pF

* tail bias
XPIN        IKRUM    IKRUM   VSSA     VSSA    sky130_fd_pr__nfet_01v8      W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pin diode, 60 nA, long for low noise
XMIRROR     VKRUM    IKRUM   VSSA     VSSA    sky130_fd_pr__nfet_01v8      W=1    L=20  ad=0.29 as=0.29 pd=2.58 ps=2.58          $ 1:1 copy
XKRUM       VKRUM    VKRUM   VDDA     VDDA    sky130_fd_pr__pfet_01v8_lvt  W=1    L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58          $ VKRUM diode
XHOLDKRUM   VDDA     VKRUM   VDDA     VDDA    sky130_fd_pr__pfet_01v8_lvt  W=14   L=14  ad=4.06 as=4.06 pd=28.58 ps=28.58        $ filters the bias noise off the tail

* reference level
* The top pair of the stack drops a little more than the tail needs, and the
* bottom unit repeats the pair's VSG at 30 nA, so VREF tracks the headroom.
XSTACKSINK  VREF     IKRUM   VSSA     VSSA    sky130_fd_pr__nfet_01v8      W=0.5  L=20  ad=0.145 as=0.145 pd=1.58 ps=1.58        $ 30 nA, half of the pin diode
XSHIFT1     shift1   VREF    VDDA     VDDA    sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop near 0.3 V
XSHIFT2     shift    VREF    shift1   VDDA    sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ drop near 0.3 V
XLEVEL      VREF     VREF    shift    shift   sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=4   ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ Krummenacher unit at 30 nA
XHOLDREF    VDDA     VREF    VDDA     VDDA    sky130_fd_pr__pfet_01v8_lvt  W=14   L=14  ad=4.06 as=4.06 pd=28.58 ps=28.58        $ filters the stack noise off VREF

.ends krummenacher
