overload_start: whole harvester in a -2 dBm start from 0 V, tag idle
.include $ROOT/spice/harvester.spice
.include $ROOT/spice/match.spice
.include $ROOT/benches/tag_load.spice

.param prf_dbm=-2 rf_offset_db=0 vdd=1.5
.param va={sqrt(8*50*1e-3*pwr(10,(prf_dbm+rf_offset_db)/10))}

* SOURCE AND MATCH
vsource src 0 sin(0 {va} 2.45g)
rsource src ant 50
xmatch ant rf 0 match

* HARVESTER, TAG IDLE
xdut rf vstore en 0 harvester
xtag 0 en 0 tag_load

.control
set num_threads=1
save v(vstore) v(xdut.xclamp.shunt_gate)
* step is 1/40 of the RF period
tran 10.2p 3u 0 10.2p uic

* 3 us holds the first approach, its peak and the start of regulation
meas tran v_peak max v(vstore)
meas tran v_end avg v(vstore) from=2.5u to=3u
meas tran gate_end avg v(xdut.xclamp.shunt_gate) from=2.5u to=3u
echo "v_peak_v = $&v_peak"
echo "v_end_v = $&v_end"
echo "shunt_gate_end_v = $&gate_end"
.endc
.end
