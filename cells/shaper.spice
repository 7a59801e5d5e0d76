* =============================================================================
* shaper.spice         pole-zero replica, CR-RC amplifier, baseline reference
* =============================================================================

.subckt shaper IN SUM SHA SHFB SH VKRUM VREF SERVO IBSH IBL VDDA VSSA

* -----------------------------------------------------------------------------
* Replica transconductor
* -----------------------------------------------------------------------------

* pair, A side on IN, wells on the common source
XRA1  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ Krummenacher unit, twelve a side at 15 nA each, as in the pair
XRA2  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA3  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA4  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA5  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA6  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA7  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA8  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA9  replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA10 replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA11 replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRA12 replica_diode  IN        replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair, B side on the Krummenacher VREF
XRB1  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matched to XRA
XRB2  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB3  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB4  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB5  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB6  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB7  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB8  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB9  replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB10 replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB11 replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRB12 replica_out    VREF      replica_source  replica_source  sky130_fd_pr__pfet_01v8_lvt  W=0.42  L=4  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tail, six copies of the VKRUM diode
XRT1  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT2  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT3  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT4  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT5  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM
XRT6  replica_source VKRUM     VDDA            VDDA            sky130_fd_pr__pfet_01v8_lvt  W=1     L=4  ad=0.29 as=0.29 pd=2.58 ps=2.58      $ tail unit, IKRUM

* mirror load
XRD   replica_diode  replica_diode  VSSA       VSSA            sky130_fd_pr__nfet_01v8      W=4     L=2  ad=1.16 as=1.16 pd=8.58 ps=8.58      $ low VGS for the servo tail's headroom, mirror pole near 9 MHz
XRM   replica_out    replica_diode  VSSA       VSSA            sky130_fd_pr__nfet_01v8      W=4     L=2  ad=1.16 as=1.16 pd=8.58 ps=8.58      $ matched to XRD

* -----------------------------------------------------------------------------
* Offset servo
* -----------------------------------------------------------------------------

* The replica output reaches SUM through CC alone, so none of the replica's
* DC current or offset reaches Rf. A pair senses the output against the
* mirror diode and returns the offset current, which sets a high-pass near
* 20 us on the replica path. The replica returns six times the leakage, up to
* 300 nA at RANGE = 1, so the tails come from the IKRUM pin in both ranges.
* Each side has its own tail, and the degeneration joins the two sources, so
* it carries only the imbalance and takes no headroom from the tails at rest.
* It holds the pair's gm near 0.6 uS, and CC grows with it.
XOB   SERVO          SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ servo bias diode, IKRUM from the core
XOT1  servo_a        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ four units of the bias diode a side, 480 nA against 300 nA of leakage imbalance
XOT2  servo_a        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT3  servo_a        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT4  servo_a        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT5  servo_x        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58      $ matched to XOT1 to XOT4
XOT6  servo_x        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT7  servo_x        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XOT8  servo_x        SERVO          VDDA           VDDA           sky130_fd_pr__pfet_01v8_lvt  W=1     L=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS1  servo_a        servo_middle   VSSA  sky130_fd_pr__res_high_po  W=0.35  L=1600                                                     $ 3.2 MOhm in two units, so gm stays under the single-tail 0.53 uS at 240 nA a side
XRS2  servo_middle   servo_x        VSSA  sky130_fd_pr__res_high_po  W=0.35  L=1600
XOA1  replica_diode  replica_diode  servo_a        servo_a        sky130_fd_pr__pfet_01v8_lvt  W=2     L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58      $ weak inversion, low VSG for XOT's headroom
XOX1  replica_out    replica_out    servo_x        servo_x        sky130_fd_pr__pfet_01v8_lvt  W=2     L=2   ad=0.58 as=0.58 pd=4.58 ps=4.58      $ matched to XOA1
XCC   replica_out    SUM            sky130_fd_pr__cap_mim_m3_1    W=10.45  L=10.45  mult=64 m=64                                            $ CC 14.4 pF, 64 plates of 225 fF, for the degenerated servo's 0.6 uS

* -----------------------------------------------------------------------------
* Input network
* -----------------------------------------------------------------------------

XCD   IN    SUM   sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=66 m=66   $ Cd 330 fF, six units under 2k CF for the simulated zero with the servo on the replica nodes
XCF   SHFB  SUM   sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=5 m=5     $ Cf 25 fF, gain centred near 28 uV/e-
XRF   SHFB  SUM   VSSA  sky130_fd_pr__res_high_po  W=0.35  L=803.3         $ Rf 0.80 MOhm, tauI 20 ns from the noise split

* -----------------------------------------------------------------------------
* Amplifier
* -----------------------------------------------------------------------------

* bias from IBSH, 1 uA
XSD   IBSH        IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ pin diode, 1 uA
XST1  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit
XST2  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit
XST3  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit
XST4  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit
XST5  amp_tail    IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ tail unit

* first stage, SUM inverting, baseline (IBL) non-inverting
XSI1  amp_diode   SUM         amp_tail    VSSA  sky130_fd_pr__nfet_01v8      W=5     L=1  ad=1.45 as=1.45 pd=10.58 ps=10.58    $ gm/ID 19 at 2.5 uA, series noise at SUM
XSI2  amp_first   IBL         amp_tail    VSSA  sky130_fd_pr__nfet_01v8      W=5     L=1  ad=1.45 as=1.45 pd=10.58 ps=10.58    $ matched to XSI1
XSL1  amp_diode   amp_diode   VDDA        VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2.5   L=1  ad=0.725 as=0.725 pd=5.58 ps=5.58    $ gm/ID 9, mirror pole near 100 MHz
XSL2  amp_first   amp_diode   VDDA        VDDA  sky130_fd_pr__pfet_01v8_lvt  W=2.5   L=1  ad=0.725 as=0.725 pd=5.58 ps=5.58    $ matched to XSL1

* output stage, 5 uA
* The sink carries the fall of SHA into Ro and Cf. At 4 uA it slewed at
* ff_hot and left a dip of 4% of the peak 100 ns after 8000 e-.
XSO   SHA         amp_first   VDDA        VDDA  sky130_fd_pr__pfet_01v8_lvt  W=4     L=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58    $ gm/ID 10 at 5 uA, VSG keeps XSL2 saturated at ff_hot
XSS1  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XSS2  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XSS3  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XSS4  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XSS5  SHA         IBSH        VSSA        VSSA  sky130_fd_pr__nfet_01v8      W=0.7   L=2  ad=0.203 as=0.203 pd=1.98 ps=1.98    $ load unit
XCM   amp_first   SHA         sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=2 m=2                                           $ Miller 10 fF

* -----------------------------------------------------------------------------
* Second pole
* -----------------------------------------------------------------------------

XRO   SHA   SH    VSSA  sky130_fd_pr__res_high_po  W=0.35  L=90              $ Ro 91 kOhm, high enough that the sink does not slew
XCO   SH    VSSA  sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=32 m=32  $ Co 160 fF, tauO near 16 ns with the discriminator, peak up 10%

* -----------------------------------------------------------------------------
* Baseline reference
* -----------------------------------------------------------------------------

* The IBL pin is the baseline. Its current flows straight through the pin
* diode and RBL, and with no mirror in between the baseline spread comes from
* the diode's VGS and RBL's match alone.
XBD   IBL            IBL            baseline_foot  VSSA  sky130_fd_pr__nfet_01v8  W=4   L=8   ad=1.16 as=1.16 pd=8.58 ps=8.58      $ pin diode, 1 uA, large for matching
XRBL  baseline_foot  VSSA           VSSA  sky130_fd_pr__res_high_po  W=0.69  L=529                                          $ RBL 250 kOhm, baseline near 1.0 V
XCBL  VSSA           IBL            VSSA  VSSA  sky130_fd_pr__nfet_01v8  W=10    L=10  ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2  $ gate on the baseline keeps it inverted, 1.48 pF at ff_hot and more elsewhere

.ends shaper
