* =============================================================================
* pixel.spice          Caepix pixel front end, top level
* =============================================================================

.subckt pixel IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA

* core, loop closed at AOUT
Xcore   IN TP AOUT AOUT IBCSA IKRUM VKRUM VREF SERVO RANGE VDDA VSSA    csa_core

* shaper, loop closed at SHA
Xshaper AOUT SUM SHA SHA SH VKRUM VREF SERVO IBSH IBL VDDA VSSA   shaper

* threshold trim into the virtual ground
Xtrim   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUM IDAC VDDA VSSA          trim_dac

* discriminator
Xdisc   SH VTH HIT IBDISC VDDA VSSA                               discriminator

* routing between blocks
Cw_aout   AOUT   VSSA  5f     $ estimated wire load, core to shaper
Cw_sum    SUM    VSSA  3f     $ estimated wire load, DAC to virtual ground
Cw_sh     SH     VSSA  3f     $ estimated wire load, shaper to discriminator
Cw_vkrum  VKRUM  VSSA  5f     $ estimated wire load, tail bias to replica
Cw_vref   VREF   VSSA  5f     $ estimated wire load, reference level to replica
Cw_servo  SERVO  VSSA  5f     $ estimated wire load, servo bias to the shaper

.ends pixel
