clamp_draw: clamp current from a held storage node, ready high

.param vhold=1.65 vdd=1.5

* HELD NODE
* ramp to vhold, the 0 V source reads the clamp's own current
vhold held 0 pwl(0 0 1u {vhold})
rhold held vstore 100
vsense vstore vclamp 0

* BIAS AND REFERENCE
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref

* monitor's bias branch stands in as an NMOS diode
xmon_diode ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1

* CLAMP
xdut vclamp 0 ib_clamp vref ready clamp

.control
set num_threads=1
save i(vsense) v(vstore) v(vref) v(ready) v(xdut.shunt_gate)
tran 10n 30u 0 50n uic

meas tran i_clamp avg i(vsense) from=25u to=30u
meas tran v_ref avg v(vref) from=25u to=30u
meas tran v_ready min v(ready) from=25u to=30u
meas tran v_gate avg v(xdut.shunt_gate) from=25u to=30u
let idraw = i_clamp*1e9
echo "idraw_na = $&idraw"
echo "vref_v = $&v_ref"
echo "ready_v = $&v_ready"
echo "shunt_gate_v = $&v_gate"
meas tran v_store avg v(vstore) from=25u to=30u
echo "vstore_v = $&v_store"
.endc
.end
