ref_ramp: reference and bias lines while the storage node ramps at 0.5 V/us
.include $ROOT/benches/tag_load.spice

.param vdd=1.5

* STORAGE NODE
* 0 V to 1.8 V and down to 1.0 V at 0.5 V/us, from a 1 kohm source
vramp supply 0 pwl(0 0 3.6u 1.8 15u 1.8 16.6u 1.0 20u 1.0)
rsource supply vstore 1k

* BLOCKS
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref
xclamp vstore 0 ib_clamp vref ready clamp
xmon vstore 0 ib_mon vref ready en monitor
xtag 0 en 0 tag_load

* RECEIVER COPIES
* a second bias cell drives NMOS diodes sized as the monitor's and the
* clamp's, so the currents can be read without opening the real receivers
vramp2 supply2 0 pwl(0 0 3.6u 1.8 15u 1.8 16.6u 1.0 20u 1.0)
rsource2 supply2 vstore2 1k
xbias2 vstore2 0 ib_ref2 ib_clamp2 ib_mon2 ready2 bias
xvref2 vstore2 0 ib_ref2 vref2 vref
vmon ib_mon2 mon_diode 0
xmondiode mon_diode mon_diode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmonmirror vstore2 mon_diode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
vclamp ib_clamp2 clamp_diode 0
xclampdiode clamp_diode clamp_diode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xclampmirror vstore2 clamp_diode 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

.option method=gear

.control
set num_threads=1
save v(vstore) v(vref) v(ready) i(vmon) i(vclamp)
tran 1n 20u 0 2n uic

* SETTLED VALUE
* held at 1.8 V from 3.6 us, read over the last 2 us of the hold
meas tran vref_set avg v(vref) from=13u to=15u
meas tran imon_set avg i(vmon) from=13u to=15u
meas tran iclamp_set avg i(vclamp) from=13u to=15u

* RISING
let ready_margin = v(ready) - v(vstore)/2
meas tran t_ready when ready_margin=0 rise=1
meas tran vs_ready find v(vstore) at=t_ready
meas tran rise_max max v(vref) from=t_ready to=15u
meas tran rise_min min v(vref) from=t_ready to=15u

* FALLING
meas tran fall_max max v(vref) from=15u to=20u
meas tran fall_min min v(vref) from=15u to=20u
meas tran imon_min min i(vmon) from=15u to=17.5u
meas tran iclamp_min min i(vclamp) from=15u to=17.5u
meas tran vref_low avg v(vref) from=19u to=20u

let rise_dev = 100*max(rise_max/vref_set - 1, 1 - rise_min/vref_set)
let fall_dev = 100*max(fall_max/vref_set - 1, 1 - fall_min/vref_set)
let mon_ratio = imon_min/imon_set
let clamp_ratio = iclamp_min/iclamp_set
let imon_na = imon_set*1e9
let iclamp_na = iclamp_set*1e9
let t_ready_us = t_ready*1e6
echo "vref_rise_dev_pct = $&rise_dev"
echo "vref_fall_dev_pct = $&fall_dev"
echo "ib_mon_fall_ratio = $&mon_ratio"
echo "ib_clamp_fall_ratio = $&clamp_ratio"
echo "vref_set_v = $&vref_set"
echo "vref_low_v = $&vref_low"
echo "ib_mon_na = $&imon_na"
echo "ib_clamp_na = $&iclamp_na"
echo "t_ready_us = $&t_ready_us"
echo "v_ready_v = $&vs_ready"
.endc
.end
