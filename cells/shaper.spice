* =============================================================================
* shaper.spice         pole-zero replica, CR-RC amplifier, baseline reference
* =============================================================================

.subckt shaper IN SUM SHA SHFB SH VKRUM VREF IBSH IBL VDDA VSSA

* -----------------------------------------------------------------------------
* Replica transconductor
* -----------------------------------------------------------------------------

* pair, A side on IN, wells on the common source
XRA1  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRA2  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRA3  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRA4  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRA5  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRA6  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit

* pair, B side on the Krummenacher VREF
XRB1  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRB2  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRB3  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRB4  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRB5  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit
XRB6  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit

* tail, six copies of the VKRUM diode
XRT1  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT2  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT3  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT4  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT5  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT6  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM

* mirror load
XRD   replica_diode  replica_diode  VSSA       VSSA            sky130_fd_pr__nfet_01v8      W=0.95  L=2  ad=0.2755 as=0.2755 pd=2.48 ps=2.48  $ mirror pole near 30 MHz
XRM   replica_out    replica_diode  VSSA       VSSA            sky130_fd_pr__nfet_01v8      W=0.95  L=2  ad=0.2755 as=0.2755 pd=2.48 ps=2.48  $ matched to XRD

* -----------------------------------------------------------------------------
* Offset servo
* -----------------------------------------------------------------------------

* The replica output reaches SUM through CC alone, so none of the replica's
* DC current or offset reaches Rf. A weak pair senses the output against the
* mirror diode and returns the offset current, which sets a high-pass near
* 40 us on the replica path.
XOA1  servo_a1       replica_diode  offset_source  offset_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ three in series, low gm for a slow servo
XOA2  servo_a2       replica_diode  servo_a1       offset_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOA3  replica_diode  replica_diode  servo_a2       offset_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOX1  servo_x1       replica_out    offset_source  offset_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matched to XOA
XOX2  servo_x2       replica_out    servo_x1       offset_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOX3  replica_out    replica_out    servo_x2       offset_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=20  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOT   offset_source  VKRUM          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, servo range of IKRUM
XCC   replica_out    SUM            sky130_fd_pr__cap_mim_m3_1    W=10.45  L=10.45  mult=20 m=20                                            $ CC 4.5 pF, twenty 225 fF plates

* -----------------------------------------------------------------------------
* Input network
* -----------------------------------------------------------------------------

XCD   IN    SUM   sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=70 m=70   $ Cd 350 fF, two units under 2k CF for the simulated zero
XCF   SHFB  SUM   sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=6 m=6     $ Cf 30 fF, gain near 30 uV/e-
XRF   SHFB  SUM   VSSA  sky130_fd_pr__res_high_po  W=0.35  L=1071          $ Rf 1.07 MOhm, tauI 32 ns

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------

* bias from IBSH, 1 uA
XSD   IBSH        IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ pin diode, 1 uA
XST1  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit
XST2  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit
XST3  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit

* first stage, SUM inverting, baseline (IBL) non-inverting
XSI1  amp_diode   SUM         amp_tail    VSSA  sky130_fd_pr__nfet_01v8      W=3     L=1  ad=0.87 as=0.87 pd=6.58 ps=6.58      $ gm/ID 19 at 1.5 uA
XSI2  amp_first   IBL         amp_tail    VSSA  sky130_fd_pr__nfet_01v8      W=3     L=1  ad=0.87 as=0.87 pd=6.58 ps=6.58      $ matched to XSI1
XSL1  amp_diode   amp_diode   VDDA        VDDA  sky130_fd_pr__pfet_01v8_lvt  W=1.1   L=1  ad=0.319 as=0.319 pd=2.78 ps=2.78    $ gm/ID 8, mirror pole above 100 MHz
XSL2  amp_first   amp_diode   VDDA        VDDA  sky130_fd_pr__pfet_01v8_lvt  W=1.1   L=1  ad=0.319 as=0.319 pd=2.78 ps=2.78    $ matched to XSL1

* output stage, 4 uA
XSO   SHA         amp_first   VDDA        VDDA  sky130_fd_pr__pfet_01v8_lvt  W=5.9   L=0.5  ad=1.711 as=1.711 pd=12.38 ps=12.38  $ gm/ID 12 at 4 uA, short for a small gate load
XSS1  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XSS2  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XSS3  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XSS4  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XCM   amp_first   SHA         sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=2 m=2                                           $ Miller 10 fF

* -----------------------------------------------------------------------------
* Second pole
* -----------------------------------------------------------------------------

XRO   SHA   SH    VSSA  sky130_fd_pr__res_high_po  W=0.35  L=99.3            $ Ro 100 kOhm
XCO   SH    VSSA  sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=64 m=64  $ Co 320 fF, tauO 32 ns

* -----------------------------------------------------------------------------
* Baseline reference
* -----------------------------------------------------------------------------

* The IBL pin is the baseline. Its current flows straight through the pin
* diode and RBL, and with no mirror in between the baseline spread comes from
* the diode's VGS and RBL's match alone.
XBD   IBL            IBL            baseline_foot  VSSA  sky130_fd_pr__nfet_01v8  W=4   L=8   ad=1.16 as=1.16 pd=8.58 ps=8.58      $ pin diode, 1 uA, large for matching
XRBL  baseline_foot  VSSA           VSSA  sky130_fd_pr__res_high_po  W=0.69  L=529                                          $ RBL 250 kOhm, baseline near 1.0 V
XCBL  VSSA           IBL            VSSA  VSSA  sky130_fd_pr__nfet_01v8  W=10    L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2  $ filter near 1.7 pF

.ends shaper
