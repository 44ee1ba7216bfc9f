clamp_charge: clamp charge on a cold-start ramp from 0 V to Ua, as an effective capacitance
.param vdd=1.5 rate=0.35e6 vtop=1.6

* COLD-START RAMP
vfast src_fast 0 pwl(0 0 {vtop/rate} {vtop})
rfast src_fast vstore_fast 10
xbias_fast vstore_fast 0 ib_ref_fast ib_clamp_fast ib_mon_fast ready_fast bias
xvref_fast vstore_fast 0 ib_ref_fast vref_fast vref
xmon_fast ib_mon_fast ib_mon_fast 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
vsense_fast vstore_fast clamp_fast 0
xdut_fast clamp_fast 0 ib_clamp_fast vref_fast ready_fast clamp

* SAME RAMP TEN TIMES SLOWER
* The clamp's DC current depends on the level, so it is taken from this copy at the same
* levels: ten times the fast charge less the slow charge leaves nine times the capacitive part.
vslow src_slow 0 pwl(0 0 {10*vtop/rate} {vtop})
rslow src_slow vstore_slow 10
xbias_slow vstore_slow 0 ib_ref_slow ib_clamp_slow ib_mon_slow ready_slow bias
xvref_slow vstore_slow 0 ib_ref_slow vref_slow vref
xmon_slow ib_mon_slow ib_mon_slow 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
vsense_slow vstore_slow clamp_slow 0
xdut_slow clamp_slow 0 ib_clamp_slow vref_slow ready_slow clamp

.control
set num_threads=1
save i(vsense_fast) i(vsense_slow) v(vstore_fast) v(vstore_slow) v(xdut_fast.shunt_gate)
tran 2n 46u 0 10n uic

meas tran t_fast when v(vstore_fast)=1.5
meas tran t_slow when v(vstore_slow)=1.5
meas tran q_fast integ i(vsense_fast) from=0 to=$&t_fast
meas tran q_slow integ i(vsense_slow) from=0 to=$&t_slow
meas tran gate_top max v(xdut_fast.shunt_gate) to=$&t_fast
let ceff = (10*q_fast - q_slow)/9/1.5*1e15
let idc = (q_slow - q_fast)/(t_slow - t_fast)*1e9
echo "ceff_ff = $&ceff"
echo "idc_na = $&idc"
echo "shunt_gate_v = $&gate_top"
.endc
.end
