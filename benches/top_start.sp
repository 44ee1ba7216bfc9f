top_start: whole harvester from 0 V at -10 dBm with the test tag load
.include $ROOT/spice/harvester.spice
.include $ROOT/spice/match.spice
.include $ROOT/benches/tag_load.spice

.param prf_dbm=-10 rf_offset_db=0 vdd=1.5
.param va={sqrt(8*50*1e-3*pwr(10,(prf_dbm+rf_offset_db)/10))}

* SOURCE AND MATCH
vsource src 0 sin(0 {va} 2.45g)
rsource src ant 50
xmatch ant rf 0 match

* HARVESTER AND TAG
xdut rf vstore en 0 harvester
xtag vstore en 0 tag_load

.control
set num_threads=1
save v(vstore) v(en)
* step is 1/40 of the RF period
tran 10.2p 8u 0 10.2p uic

* en is held below 0.2 V until Ua, so 0.6 V marks its first rise
meas tran t_rise when v(en)=0.6 rise=1
meas tran v_enable find v(vstore) when v(en)=0.6 rise=1
meas tran v_low min v(vstore) from=$&t_rise to=8u
meas tran v_high max v(vstore)
let t_enable = t_rise*1e6
echo "t_enable_us = $&t_enable"
echo "v_enable_v = $&v_enable"
echo "v_low_v = $&v_low"
echo "v_high_v = $&v_high"

* en low at the end shows that the release fell inside the run
meas tran en_end find v(en) at=7.99u
echo "en_end_v = $&en_end"
.endc
.end
