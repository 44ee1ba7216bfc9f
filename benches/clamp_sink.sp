clamp_sink: clamp current against the multiplier output, storage node held at 1.95 V
.include $ROOT/spice/match.spice

.param vhold=1.95 prf_dbm=-2 rf_offset_db=0 vdd=1.5
.param dbm_total={prf_dbm+rf_offset_db}
.param va={sqrt(8*50*1e-3*pwr(10, dbm_total/10))}

* HELD NODE
vhold held 0 {vhold}
rhold held vstore 10

* SOURCE, MATCH AND MULTIPLIER
vsource src 0 sin(0 {va} 2.45g)
rsource src ant 50
xmatch ant rf 0 match
xmult rf mult_out 0 multiplier
vmult mult_out vstore 0

* chain precharged to its share of the held node
.ic v(mult_out)={vhold} v(xmult.h1)={vhold/8} v(xmult.h2)={2*vhold/8} v(xmult.h3)={3*vhold/8} v(xmult.h4)={4*vhold/8}
+ v(xmult.h5)={5*vhold/8} v(xmult.h6)={6*vhold/8} v(xmult.h7)={7*vhold/8}

* CLAMP WITH ITS BIAS AND REFERENCE
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref
xmon_diode ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
vclamp vstore clamp_in 0
xdut clamp_in 0 ib_clamp vref ready clamp

.control
set num_threads=1
save i(vmult) i(vclamp) v(xdut.shunt_gate)
* step is 1/40 of the RF period
tran 10.2p 2u 0 10.2p uic

* windows are whole RF periods: 3920 to 4410 and 4410 to 4900
meas tran i_mult_early avg i(vmult) from=1.6u to=1.8u
meas tran i_mult avg i(vmult) from=1.8u to=2u
meas tran i_clamp_early avg i(vclamp) from=1.6u to=1.8u
meas tran i_clamp avg i(vclamp) from=1.8u to=2u
meas tran v_gate avg v(xdut.shunt_gate) from=1.8u to=2u
let imult = i_mult*1e6
let iclamp = i_clamp*1e6
let ratio = i_clamp/i_mult
let drift = (i_mult - i_mult_early)/i_mult
let clamp_drift = (i_clamp - i_clamp_early)/i_clamp
echo "imult_ua = $&imult"
echo "iclamp_ua = $&iclamp"
echo "sink_ratio = $&ratio"
echo "imult_drift = $&drift"
echo "iclamp_drift = $&clamp_drift"
echo "shunt_gate_v = $&v_gate"
.endc
.end
