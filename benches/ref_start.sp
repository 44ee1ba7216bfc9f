ref_start: bias and voltage reference waking on a 1 us ramp of the storage node
.include $ROOT/benches/tag_load.spice

.param vdd=1.5

* STORAGE NODE
* 0 V to vdd in 1 us from a 1 kohm source
vramp supply 0 pwl(0 0 1u {vdd})
rsource supply vstore 1k

* BLOCKS
xbias vstore 0 ib_ref_out ib_clamp ib_mon ready bias
vsense ib_ref_out ib_ref 0
xvref vstore 0 ib_ref vref vref

* RECEIVERS
* the clamp and the monitor take ib_clamp, ib_mon, vref and ready, and the
* tag switch gate loads en
xclamp vstore 0 ib_clamp vref ready clamp
xmon vstore 0 ib_mon vref ready en monitor
xtag 0 en 0 tag_load

* Gear integration, because the trapezoidal rule rings on i(vsense) by 2 %
* from step to step and that ringing alone crosses the settling band
.option method=gear

.control
set num_threads=1
save v(vstore) v(vref) v(ready) i(vsense)
tran 1n 12u 0 2n uic

* FINAL VALUES
meas tran ib_final avg i(vsense) from=10u to=12u
meas tran vref_final avg v(vref) from=10u to=12u
let ib_error = abs(i(vsense)/ib_final - 1)
let vref_error = abs(v(vref)/vref_final - 1)

* SETTLING
* last time either figure leaves the 2 % band
meas tran t_ib when ib_error=0.02 cross=last
meas tran t_vref when vref_error=0.02 cross=last
let t_settle = max(t_ib, t_vref)*1e6

* READY
* wake-up is the first time ib_ref reaches half its final value, because
* the ramp alone couples a few percent into the mirror before the core runs
let ib_half = ib_final*0.5
meas tran t_wake when i(vsense)=ib_half rise=1
let ready_margin = v(ready) - v(vstore)/2
meas tran t_ready_abs when ready_margin=0 rise=1
let t_ready = (t_ready_abs - t_wake)*1e6
meas tran v_wake find v(vstore) at=t_wake

let ib_na = ib_final*1e9
let t_wake_us = t_wake*1e6
echo "t_settle_us = $&t_settle"
echo "t_ready_us = $&t_ready"
echo "t_wake_us = $&t_wake_us"
echo "v_wake_v = $&v_wake"
echo "ib_ref_na = $&ib_na"
echo "vref_final_v = $&vref_final"
.endc
.end
