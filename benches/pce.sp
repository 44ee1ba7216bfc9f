pce: multiplier conversion efficiency at the best held output voltage
.include $ROOT/spice/match.spice

.param prf_dbm=-10 rf_offset_db=0 vdd=1.5 vhold=1.65
.param va={sqrt(8*50*1e-3*pwr(10,(prf_dbm+rf_offset_db)/10))}

* SOURCE AND MATCH
vsource src 0 sin(0 {va} 2.45g)
rsource src ant 50
xmatch ant rf 0 match

* MULTIPLIER, STORAGE NODE HELD
xdut rf vstore 0 multiplier
rhold vstore held 10
vhold held 0 {vhold}

.ic v(xdut.h1)={vhold*1/8} v(xdut.h2)={vhold*2/8} v(xdut.h3)={vhold*3/8} v(xdut.h4)={vhold*4/8}
+ v(xdut.h5)={vhold*5/8} v(xdut.h6)={vhold*6/8} v(xdut.h7)={vhold*7/8} v(vstore)={vhold}

.control
set num_threads=1
save v(src) v(vstore) i(vhold)
let tstop = 150e-9
let tstart = tstop - 40/2.45e9
let pce_pct = 0
let vbest_v = 0

* HELD VOLTAGE SWEEP
foreach level 0.8 1.0 1.2 1.4 1.65 1.95
  alterparam vhold = $level
  reset
  tran 10.2p 150n 0 10.2p
  let pout = v(vstore)*i(vhold)
  let vsrc2 = v(src)*v(src)
  meas tran pout_avg avg pout from=$&const.tstart to=$&const.tstop
  meas tran vsrc2_avg avg vsrc2 from=$&const.tstart to=$&const.tstop
  let pce = 100*pout_avg/(vsrc2_avg/(4*50))
  echo "pce at $level V: $&pce %"
  if pce > const.pce_pct
    let const.pce_pct = pce
    let const.vbest_v = $level
  end
end

echo "pce_pct = $&const.pce_pct"
echo "vbest_v = $&const.vbest_v"
.endc
.end
