top_hold: whole harvester from 0 V at -10 dBm with the tag idle
.include $ROOT/spice/harvester.spice
.include $ROOT/spice/match.spice
.include $ROOT/benches/tag_load.spice

.param prf_dbm=-10 rf_offset_db=0 vdd=1.5
.param va={sqrt(8*50*1e-3*pwr(10,(prf_dbm+rf_offset_db)/10))}

* SOURCE AND MATCH
vsource src 0 sin(0 {va} 2.45g)
rsource src ant 50
xmatch ant rf 0 match

* HARVESTER, TAG IDLE
* the tag's switch gate loads en, its resistor has no supply
xdut rf vstore en 0 harvester
xtag 0 en 0 tag_load

.control
set num_threads=1
save v(vstore) v(en) v(xdut.xclamp.shunt_gate)
* step is 1/40 of the RF period
tran 10.2p 12u 0 10.2p uic

meas tran t_rise when v(en)=0.6 rise=1
meas tran v_enable find v(vstore) when v(en)=0.6 rise=1
meas tran v_top max v(vstore)
meas tran v_bottom min v(vstore) from=7u to=12u
meas tran vg_before max v(xdut.xclamp.shunt_gate) to=$&t_rise
let t_enable = t_rise*1e6
echo "v_store_v = $&v_top"
echo "v_store_v = $&v_bottom"
echo "v_enable_v = $&v_enable"
echo "t_enable_us = $&t_enable"
echo "vg_shunt_before_enable_v = $&vg_before"
.endc
.end
