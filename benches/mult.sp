mult: multiplier with the board match, storage node held
.include $ROOT/spice/match.spice

.param prf_dbm=-10 rf_offset_db=0 vdd=1.5 vhold=1.65
.param va={sqrt(8*50*1e-3*pwr(10,(prf_dbm+rf_offset_db)/10))}

* SOURCE AND MATCH
vsource src 0 sin(0 {va} 2.45g)
rsource src source 50
vant source ant 0
xmatch ant rf 0 match
vin rf rfin 0

* MULTIPLIER, STORAGE NODE HELD
xdut rfin vstore 0 multiplier
rhold vstore held 10
vhold held 0 {vhold}

* Start each hold node at its share of vhold, so the run needs only the match's ring-up.
.ic v(xdut.h1)={vhold*1/8} v(xdut.h2)={vhold*2/8} v(xdut.h3)={vhold*3/8} v(xdut.h4)={vhold*4/8}
+ v(xdut.h5)={vhold*5/8} v(xdut.h6)={vhold*6/8} v(xdut.h7)={vhold*7/8} v(vstore)={vhold}

.control
set num_threads=1
save v(src) v(ant) i(vant) v(rf) i(vin) i(vhold) v(vstore) v(xdut.h1) v(xdut.h7)
* step is 1/40 of the RF period
tran 10.2p 150n 0 10.2p

* LAST 40 RF PERIODS
let tstop = 150e-9
let tstart = tstop - 40/2.45e9
meas tran iout avg i(vhold) from=$&tstart to=$&tstop
let prf = v(rf)*i(vin)
meas tran pin avg prf from=$&tstart to=$&tstop
let pant = v(ant)*i(vant)
meas tran pmatch avg pant from=$&tstart to=$&tstop
let vsrc2 = v(src)*v(src)
meas tran vsrc2avg avg vsrc2 from=$&tstart to=$&tstop
meas tran vh8 avg v(vstore) from=$&tstart to=$&tstop
meas tran vh7 avg v(xdut.h7) from=$&tstart to=$&tstop
meas tran vh1 avg v(xdut.h1) from=$&tstart to=$&tstop

let iout_ua = iout*1e6
let pin_uw = pin*1e6
let pavail_uw = vsrc2avg/(4*50)*1e6
let pmatch_loss_uw = (pmatch - pin)*1e6
let stage_ratio = (vh8 - vh7)/vh1
echo "iout_ua = $&iout_ua"
echo "stage_ratio = $&stage_ratio"
echo "pin_uw = $&pin_uw"
echo "pavail_uw = $&pavail_uw"
echo "pmatch_loss_uw = $&pmatch_loss_uw"
.endc
.end
