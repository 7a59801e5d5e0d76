Caepix linearity: shaper peak from 1000 to 8000 e-
* =============================================================================
* inl.sp               peak amplitude against charge, 1000 to 8000 e-
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param tinj = 0.3u
Iinj 0 IN pulse(0 0 {tinj} 1n 1n {width} 1)
.csparam icharge = icharge

.control
set num_threads=1
save v(xpix.sh)
set scale = "$&icharge"
echo "charge peak" > peaks.txt
foreach charge 1000 2000 3000 4000 5000 6000 7000 8000
  let amplitude = $charge * $scale
  alter @iinj[pulse] = [ 0 $&amplitude 0.3u 1n 1n 4n 1 ]
  tran 0.2n 0.9u
  meas tran base find v(xpix.sh) at=0.29u
  meas tran top max v(xpix.sh) from=0.3u to=0.8u
  let height = top - base
  echo "$charge $&height" >> peaks.txt
  destroy
end
.endc

.end
