Caepix filter capacitors at the operating point
* =============================================================================
* filter_caps.sp       gate capacitance of the core's filter devices
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

.control
set num_threads=1

* Device names are those of the schematic, so this bench runs with
* --schematic once the core is drawn.
op
let ckrum_pf = (@m.xpix.xcore.xfeedback.xckrum1.msky130_fd_pr__nfet_01v8[cgg] + @m.xpix.xcore.xfeedback.xckrum2.msky130_fd_pr__nfet_01v8[cgg]) * 1e12
let hold_ref_pf = @m.xpix.xcore.xfeedback.xholdref.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e12
let hold_load_pf = @m.xpix.xcore.xamplifier.xhold.msky130_fd_pr__pfet_01v8_lvt[cgg] * 1e12
let hold_cascode_pf = @m.xpix.xcore.xamplifier.xcashold.msky130_fd_pr__nfet_01v8[cgg] * 1e12
let hold_krum_pf = (@c.xpix.xcore.xfeedback.xholdkrum1.c1[capacitance] + @c.xpix.xcore.xfeedback.xholdkrum2.c1[capacitance] + @c.xpix.xcore.xfeedback.xholdkrum3.c1[capacitance] + @c.xpix.xcore.xfeedback.xholdkrum4.c1[capacitance]) * 1e12
echo "ckrum_pf = $&ckrum_pf"
echo "hold_krum_pf = $&hold_krum_pf"
echo "hold_ref_pf = $&hold_ref_pf"
echo "hold_load_pf = $&hold_load_pf"
echo "hold_cascode_pf = $&hold_cascode_pf"
echo "leak_v = $&v(xpix.xcore.xfeedback.leak)"
echo "vkrum_v = $&v(xpix.vkrum)"
echo "vref_v = $&v(xpix.vref)"
echo "gate_load_v = $&v(xpix.xcore.xamplifier.gate_load)"
echo "cascode_gate_v = $&v(xpix.xcore.xamplifier.cascode_gate)"
.endc

.end
