overload: whole harvester in a -2 dBm start from 0 V and in a -10 dBm to -2 dBm step, tag idle
.include $ROOT/spice/harvester.spice
.include $ROOT/spice/match.spice
.include $ROOT/benches/tag_load.spice

.param prf_dbm=-2 prf_low_dbm=-10 rf_offset_db=0 vdd=1.5 t_step=2.5u
.param dbm_total={prf_dbm+rf_offset_db}
.param va={sqrt(8*50*1e-3*pwr(10, dbm_total/10))}
.param va_low={sqrt(8*50*1e-3*pwr(10, (prf_low_dbm+rf_offset_db)/10))}

* START FROM 0 V AT -2 DBM
vstart src_start 0 sin(0 {va} 2.45g)
rstart src_start ant_start 50
xmatch_start ant_start rf_start 0 match
xstart rf_start vstore_start en_start 0 harvester
xtag_start 0 en_start 0 tag_load

* STEP FROM -10 DBM TO -2 DBM
* the generator's envelope steps with a 3 ns edge once the node regulates
bstep src_step 0 v=({va_low} + ({va} - {va_low})*min(max((time - {t_step})/3e-9, 0), 1))*sin(2*pi*2.45e9*time)
rstep src_step ant_step 50
xmatch_step ant_step rf_step 0 match
xstep rf_step vstore_step en_step 0 harvester
xtag_step 0 en_step 0 tag_load

* PRECHARGE OF THE STEP CASE
* a bench supply lifts the node to 1.75 V through a pfet and lets go at 1 us, so every
* divider tap starts at its share; the chain starts at its share of the same level
vpre pre 0 pwl(0 0 20n 1.75)
vpre_gate pre_gate 0 pwl(0 0 1u 0 1.005u 2.0)
xpre vstore_step pre_gate pre pre sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ic v(xstep.xmult.h1)=0.21875 v(xstep.xmult.h2)=0.4375 v(xstep.xmult.h3)=0.65625 v(xstep.xmult.h4)=0.875
+ v(xstep.xmult.h5)=1.09375 v(xstep.xmult.h6)=1.3125 v(xstep.xmult.h7)=1.53125

.control
set num_threads=1
save v(vstore_start) v(vstore_step) v(xstep.xclamp.shunt_gate) v(xstart.xclamp.shunt_gate)
* step is 1/40 of the RF period
tran 10.2p 4.5u 0 10.2p uic

meas tran peak_start max v(vstore_start)
meas tran peak_step max v(vstore_step) from=2.5u
meas tran level_before avg v(vstore_step) from=2u to=2.5u
meas tran level_start_end avg v(vstore_start) from=4u to=4.5u
meas tran level_step_end avg v(vstore_step) from=4u to=4.5u
meas tran gate_before avg v(xstep.xclamp.shunt_gate) from=2u to=2.5u
echo "v_peak_v = $&peak_start"
echo "v_peak_v = $&peak_step"
echo "v_before_step_v = $&level_before"
echo "v_end_start_v = $&level_start_end"
echo "v_end_step_v = $&level_step_end"
echo "shunt_gate_before_step_v = $&gate_before"
.endc
.end
