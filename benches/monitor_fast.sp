monitor_fast: supply monitor decision delay on a 0.5 V/us ramp of the storage node
.include $ROOT/benches/tag_load.spice

.param vdd=1.5

* STORAGE NODE
* 0 V to 1.8 V at 0.5 V/us, held, then down to 1.0 V at 0.5 V/us, from a 1 kohm source
vramp supply 0 pwl(0 0 3.6u 1.8 5.6u 1.8 7.2u 1.0)
rsource supply vstore 1k

* BLOCKS
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref
xmon vstore 0 ib_mon vref ready en monitor

* NEIGHBOUR LOADS
xclampdiode ib_clamp ib_clamp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* the clamp's input gate, as an inverted gate capacitor
xclampgate vstore vref vstore vstore sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* the tag's switch gate loads en, its resistor has no supply
xtag 0 en 0 tag_load

.control
set num_threads=1
save v(vstore) v(en) v(vref) v(xmon.inp)
tran 1n 8u 0 1n uic

* DECISIONS
* en crossing half the storage node marks each decision, as in the monitor bench
let en_margin = v(en) - v(vstore)/2
meas tran t_awake when v(vstore)=0.8 rise=1
meas tran t_up when en_margin=0 rise=1 td=t_awake
meas tran ua_fast_v find v(vstore) at=t_up
meas tran t_down when en_margin=0 fall=1 td=t_up
meas tran umin_fast_v find v(vstore) at=t_down

* TAP CROSSINGS
* vref is still moving on this ramp, so each crossing is taken against the
* real vref. The rising search starts at 1.1 V, above the bias wake-up and
* ready, and the falling one at the end of the hold.
let tap_margin = v(xmon.inp) - v(vref)
meas tran t_search when v(vstore)=1.1 rise=1
meas tran t_tap_up when tap_margin=0 rise=1 td=t_search
meas tran t_tap_down when tap_margin=0 fall=1 td=5.6u
meas tran ua_tap_v find v(vstore) at=t_tap_up
meas tran umin_tap_v find v(vstore) at=t_tap_down

let delay_rise = (t_up - t_tap_up)*1e6
let delay_fall = (t_down - t_tap_down)*1e6
echo "en_delay_rise_us = $&delay_rise"
echo "en_delay_fall_us = $&delay_fall"
echo "ua_fast_v = $&ua_fast_v"
echo "umin_fast_v = $&umin_fast_v"
echo "ua_tap_v = $&ua_tap_v"
echo "umin_tap_v = $&umin_tap_v"
.endc
.end
