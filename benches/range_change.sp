Caepix range change: baseline and gain within 500 us of each RANGE change
* =============================================================================
* range_change.sp      baseline and gain after each RANGE change
* =============================================================================

.include cells/csa_core.spice
.include cells/pixel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/pixel_fixture.spice

Xpix IN TP VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE IBCSA IKRUM IBSH IBL IBDISC IDAC HIT VDDA VSSA pixel

.param range = 0        $ Krummenacher range: 0 at the IKRUM pin current, 1 at four times it

* -----------------------------------------------------------------------------
* Photons
* -----------------------------------------------------------------------------

.param settled_on = 0
.param train_on   = 0
.param tsettled   = 5u      $ lone photon of the settled run
.param tchange    = 5u      $ RANGE edge of the change run
.param watch      = 500u
.param tail_end   = 1.5u    $ run kept this long after the last photon

* photons of the change run, after the RANGE edge
.param p1 = 20u   p2 = 50u   p3 = 100u   p4 = 200u   p5 = 350u   p6 = 500u
.csparam tsettled = tsettled
.csparam tchange = tchange
.csparam watch = watch
.csparam tail_end = tail_end
.csparam p1=p1 p2=p2 p3=p3 p4=p4 p5=p5 p6=p6

Isettled  0  IN  pwl(0 0 {tsettled} 0 {tsettled+edge} {settled_on*2210*icharge} {tsettled+edge+width} {settled_on*2210*icharge} {tsettled+2*edge+width} 0)
Itrain    0  IN  pwl(0 0
+ {tchange+p1} 0 {tchange+p1+edge} {train_on*2210*icharge} {tchange+p1+edge+width} {train_on*2210*icharge} {tchange+p1+2*edge+width} 0
+ {tchange+p2} 0 {tchange+p2+edge} {train_on*2210*icharge} {tchange+p2+edge+width} {train_on*2210*icharge} {tchange+p2+2*edge+width} 0
+ {tchange+p3} 0 {tchange+p3+edge} {train_on*2210*icharge} {tchange+p3+edge+width} {train_on*2210*icharge} {tchange+p3+2*edge+width} 0
+ {tchange+p4} 0 {tchange+p4+edge} {train_on*2210*icharge} {tchange+p4+edge+width} {train_on*2210*icharge} {tchange+p4+2*edge+width} 0
+ {tchange+p5} 0 {tchange+p5+edge} {train_on*2210*icharge} {tchange+p5+edge+width} {train_on*2210*icharge} {tchange+p5+2*edge+width} 0
+ {tchange+p6} 0 {tchange+p6+edge} {train_on*2210*icharge} {tchange+p6+edge+width} {train_on*2210*icharge} {tchange+p6+2*edge+width} 0)

* A photon's peak comes within 0.1% of a 0.5 ns fixed step with these
* truncation settings at any maximum step, and the baseline moves over tens
* of us, so the maximum step of 100 ns is set for the quiet baseline alone.
.options trtol=1 reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(xpix.sh)

let tmax = 100n
let t_top = tsettled + 500n
let t_settled_end = tsettled + tail_end
let t_change_end = tchange + watch + tail_end

foreach after 1 0
  if $after eq 1
    set direction = up
    set before = 0
  else
    set direction = down
    set before = 1
  end

  * threshold at half the 2210 e- peak in the new range, from a coarse run
  alterparam range = $after
  alterparam range_to = $after
  alterparam settled_on = 1
  alterparam train_on = 0
  reset
  tran 2n $&t_settled_end 0 2n
  meas tran base find v(xpix.sh) at=$&tsettled
  meas tran top max v(xpix.sh) from=$&tsettled to=$&t_top
  if top <= base
    echo "range_change: no coarse peak, $direction"
    quit 1
  end
  let threshold = (base + top) / 2
  set threshold = "$&threshold"

  * settled level and gain in the new range
  reset
  alter vvth dc = $threshold
  tran $&tmax $&t_settled_end 0 $&tmax
  wrdata settled_{$direction}.dat v(xpix.sh)
  echo "$&tsettled 2210" > settled_{$direction}_photon.txt

  * settled in the old range, RANGE switched at tchange
  alterparam range = $before
  alterparam t_range = $&tchange
  alterparam settled_on = 0
  alterparam train_on = 1
  reset
  alter vvth dc = $threshold
  tran $&tmax $&t_change_end 0 $&tmax
  wrdata change_{$direction}.dat v(xpix.sh)
  echo "$&tchange $before $after" > change_{$direction}_range.txt
  set photons = change_{$direction}_photons.txt
  let t = tchange + p1
  echo "$&t 2210" > $photons
  let t = tchange + p2
  echo "$&t 2210" >> $photons
  let t = tchange + p3
  echo "$&t 2210" >> $photons
  let t = tchange + p4
  echo "$&t 2210" >> $photons
  let t = tchange + p5
  echo "$&t 2210" >> $photons
  let t = tchange + p6
  echo "$&t 2210" >> $photons
  alterparam t_range = 1
end
.endc

.end
