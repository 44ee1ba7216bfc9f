overload_step: whole harvester in regulation at -10 dBm, stepped to -2 dBm, tag idle
.include $ROOT/spice/harvester.spice
.include $ROOT/spice/match.spice
.include $ROOT/benches/tag_load.spice

.param prf_dbm=-2 prf_low_dbm=-10 rf_offset_db=0 vdd=1.5 t_step=3.8u
.param va={sqrt(8*50*1e-3*pwr(10,(prf_dbm+rf_offset_db)/10))}
.param va_low={sqrt(8*50*1e-3*pwr(10,(prf_low_dbm+rf_offset_db)/10))}

* SOURCE AND MATCH
* the generator's envelope steps with a 3 ns edge once the node regulates
bsource src 0 v=({va_low} + ({va} - {va_low})*min(max((time - {t_step})/3e-9, 0), 1))*sin(2*pi*2.45e9*time)
rsource src ant 50
xmatch ant rf 0 match

* HARVESTER, TAG IDLE
xdut rf vstore en 0 harvester
xtag 0 en 0 tag_load

* PRECHARGE
* a bench supply holds the node at 1.75 V through a pfet until the reference has settled
* and lets go at 3 us, so the loop takes the node over from the -10 dBm source; the
* chain starts at its share of the same level
vpre pre 0 pwl(0 0 20n 1.75)
vpre_gate pre_gate 0 pwl(0 0 3u 0 3.005u 2.0)
xpre vstore pre_gate pre pre sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ic v(xdut.xmult.h1)=0.21875 v(xdut.xmult.h2)=0.4375 v(xdut.xmult.h3)=0.65625 v(xdut.xmult.h4)=0.875
+ v(xdut.xmult.h5)=1.09375 v(xdut.xmult.h6)=1.3125 v(xdut.xmult.h7)=1.53125

.control
set num_threads=1
save v(vstore) v(xdut.xclamp.shunt_gate)
* step is 1/40 of the RF period
tran 10.2p 4.6u 0 10.2p uic

meas tran v_peak max v(vstore) from=3.8u
meas tran v_before avg v(vstore) from=3.5u to=3.8u
meas tran v_end avg v(vstore) from=4.4u to=4.6u
meas tran gate_before avg v(xdut.xclamp.shunt_gate) from=3.5u to=3.8u
echo "v_peak_v = $&v_peak"
echo "v_before_step_v = $&v_before"
echo "v_end_v = $&v_end"
echo "shunt_gate_before_step_v = $&gate_before"
.endc
.end
