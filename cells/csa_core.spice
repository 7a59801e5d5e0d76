* =============================================================================
* csa_core.spice       charge amplifier core with CF and CTEST
* =============================================================================

.subckt csa_core IN TP AOUT FB IBCSA IKRUM VKRUM VREF SERVO RANGE VDDA VSSA

* amplifier and feedback
Xamplifier  IN  AOUT  IBCSA  VDDA  VSSA          csa
Xfeedback   IN  FB    IKRUM  VKRUM VREF  SERVO RANGE VDDA  VSSA    krummenacher

* CF hangs on FB with the Krummenacher input, so that a probe between AOUT
* and FB opens every feedback path of the amplifier.
XCF         FB  IN   sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43  mult=6 m=6    $ 30 fF, six units of the shaper's cell
XCTEST      TP  IN   sky130_fd_pr__cap_mim_m3_1  W=1.43  L=1.43    $ 5 fF, one unit

.ends csa_core
