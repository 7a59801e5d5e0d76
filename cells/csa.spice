* =============================================================================
* csa.spice            charge amplifier, NMOS-input cascode
* =============================================================================

.subckt csa IN AOUT IBCSA VDDA VSSA

* signal branch
XINPUT1   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65  $ eight fingers, gm/ID 19 at 30 uA, series noise
XINPUT2   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65
XINPUT3   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65
XINPUT4   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65
XINPUT5   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65
XINPUT6   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65
XINPUT7   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65
XINPUT8   cascode      IN            VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=4.035 L=0.5  ad=1.17 as=1.17 pd=8.65 ps=8.65
XCASCODE1 AOUT         cascode_gate  cascode       VSSA  sky130_fd_pr__nfet_01v8  W=3.135 L=0.5  ad=0.909 as=0.909 pd=6.85 ps=6.85  $ four fingers, density of its bias replica
XCASCODE2 AOUT         cascode_gate  cascode       VSSA  sky130_fd_pr__nfet_01v8  W=3.135 L=0.5  ad=0.909 as=0.909 pd=6.85 ps=6.85
XCASCODE3 AOUT         cascode_gate  cascode       VSSA  sky130_fd_pr__nfet_01v8  W=3.135 L=0.5  ad=0.909 as=0.909 pd=6.85 ps=6.85
XCASCODE4 AOUT         cascode_gate  cascode       VSSA  sky130_fd_pr__nfet_01v8  W=3.135 L=0.5  ad=0.909 as=0.909 pd=6.85 ps=6.85
XLOAD     AOUT         gate_load     VDDA          VDDA  sky130_fd_pr__pfet_01v8  W=1.74  L=2    ad=0.5046 as=0.5046 pd=4.06 ps=4.06 mult=10 m=10  $ ten bias units, gm/ID 6

* load bias, 3 uA mirrored 1:10
XPIN      IBCSA        IBCSA         VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=2.06  L=2    ad=0.5974 as=0.5974 pd=4.7 ps=4.7    $ pin diode, 3 uA
XMIRROR   bias_load    IBCSA         VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=2.06  L=2    ad=0.5974 as=0.5974 pd=4.7 ps=4.7    $ 1:1 copy
XBIAS     bias_load    bias_load     VDDA          VDDA  sky130_fd_pr__pfet_01v8  W=1.74  L=2    ad=0.5046 as=0.5046 pd=4.06 ps=4.06  $ one tenth of the load

* load gate filter
* The 1:10 mirror would multiply the bias branch noise by ten in power, so the
* load gate is fed through a triode NMOS resistor with a gate capacitor. The
* units are 0.5 um wide because the ss model of a 0.42/20 nfet gives NaN near
* VDS = 0.
XFILTER1  bias_load    VDDA          filter1       VSSA  sky130_fd_pr__nfet_01v8  W=0.5   L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 0.3 MOhm a unit
XFILTER2  filter1      VDDA          filter2       VSSA  sky130_fd_pr__nfet_01v8  W=0.5   L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 0.3 MOhm a unit
XFILTER3  filter2      VDDA          filter3       VSSA  sky130_fd_pr__nfet_01v8  W=0.5   L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 0.3 MOhm a unit
XFILTER4  filter3      VDDA          gate_load     VSSA  sky130_fd_pr__nfet_01v8  W=0.5   L=20   ad=0.145 as=0.145 pd=1.58 ps=1.58    $ about 0.3 MOhm a unit
XHOLD1    VDDA         gate_load     VDDA          VDDA  sky130_fd_pr__pfet_01v8_lvt  W=5     L=10   ad=1.45 as=1.45 pd=10.58 ps=10.58  $ two halves, inverted, 0.75 pF at ss_hot, pole near 180 kHz
XHOLD2    VDDA         gate_load     VDDA          VDDA  sky130_fd_pr__pfet_01v8_lvt  W=5     L=10   ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode bias
XCASBIAS1 casbias1     gate_load     VDDA          VDDA  sky130_fd_pr__pfet_01v8  W=1.74  L=2    ad=0.5046 as=0.5046 pd=4.06 ps=4.06  $ bias unit, three in series give 1 uA
XCASBIAS2 casbias2     gate_load     casbias1      VDDA  sky130_fd_pr__pfet_01v8  W=1.74  L=2    ad=0.5046 as=0.5046 pd=4.06 ps=4.06  $ bias unit, three in series give 1 uA
XCASBIAS3 bias_cascode gate_load     casbias2      VDDA  sky130_fd_pr__pfet_01v8  W=1.74  L=2    ad=0.5046 as=0.5046 pd=4.06 ps=4.06  $ bias unit, three in series give 1 uA
XREPLICA  bias_cascode bias_cascode  cascode_copy  VSSA  sky130_fd_pr__nfet_01v8  W=0.42  L=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cascode density at 1 uA
XTRIODE   cascode_copy bias_cascode  VSSA          VSSA  sky130_fd_pr__nfet_01v8  W=0.42  L=10   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ triode drop, cascode node near 0.3 V

* cascode gate filter
* Noise on the bias line moves the cascode node, whose capacitance couples it
* into AOUT, so the cascode gate is fed through a triode PMOS resistor and
* held by a gate capacitor to VSSA.
XCASFILTER1 bias_cascode VSSA          casfilter1    VDDA  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 1.5 to 2.2 MOhm a unit
XCASFILTER2 casfilter1   VSSA          casfilter2    VDDA  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCASFILTER3 casfilter2   VSSA          casfilter3    VDDA  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCASFILTER4 casfilter3   VSSA          casfilter4    VDDA  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCASFILTER5 casfilter4   VSSA          cascode_gate  VDDA  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCASHOLD    VSSA         cascode_gate  VSSA          VSSA  sky130_fd_pr__nfet_01v8      W=10    L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58        $ inverted, 0.75 pF at ff_hot, pole near 25 kHz

.ends csa
