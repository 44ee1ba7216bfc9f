monitor: supply monitor thresholds on a slow ramp of the storage node
.include $ROOT/benches/tag_load.spice

.param vdd=1.5

* STORAGE NODE
* 0 V to 1.8 V and back to 1.0 V at 1 V/ms, from a 1 kohm source
vramp supply 0 pwl(0 0 1.8m 1.8 2.6m 1.0)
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
save v(vstore) v(en)
tran 10n 2.6m 0 50n uic

* THRESHOLDS
* en crossing half the storage node marks each decision. The search starts
* at 0.8 V, because below it every gate is in deep subthreshold and en sits
* near vstore/2 with no decision made.
let en_margin = v(en) - v(vstore)/2
meas tran t_awake when v(vstore)=0.8 rise=1
meas tran t_up when en_margin=0 rise=1 td=t_awake
meas tran ua_v find v(vstore) at=t_up
meas tran t_down when en_margin=0 fall=1 td=t_up
meas tran umin_v find v(vstore) at=t_down

* EARLY ENABLE
let v_early = ua_v - 0.005
meas tran t_early when v(vstore)=v_early rise=1
meas tran early_en_v max v(en) from=0 to=t_early

let hyst = (ua_v - umin_v)*1000
echo "ua_v = $&ua_v"
echo "umin_v = $&umin_v"
echo "hyst_mv = $&hyst"
echo "early_en_v = $&early_en_v"
.endc
.end
