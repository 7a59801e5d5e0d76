Caepix linearity: shaper peak from 1000 to 8000 e-
* =============================================================================
* inl.sp               peak amplitude against charge, 1000 to 8000 e-
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

.param tinj = 0.3u
.param qinj = 1000
Iinj 0 IN pwl(0 0 {tinj} 0 {tinj+edge} {qinj*icharge} {tinj+edge+width} {qinj*icharge} {tinj+2*edge+width} 0)

.control
set num_threads=1
save v(xpix.sh)
echo "charge peak" > peaks.txt
foreach charge 1000 2000 3000 4000 5000 6000 7000 8000
  alterparam qinj = $charge
  reset
  tran 0.2n 0.9u
  meas tran base find v(xpix.sh) at=0.29u
  meas tran top max v(xpix.sh) from=0.3u to=0.8u
  let height = top - base
  echo "$charge $&height" >> peaks.txt
  destroy
end
.endc

.end
