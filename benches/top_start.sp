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

* END OF RUN
* Bench-side timers that only read the harvester. armed charges while en is
* high. done charges at 1 V/us once en is back below 0.2 V, so a run with a
* release stops 0.3 us after it, when the node rises again. carried charges
* at 1 V/us while en is high and the node falls slower than 1 mV/us, and is
* reset otherwise, so a run in which the multiplier carries the tag stops
* once the node has settled for 1 us. Two 100 ns low-passes take the RF
* ripple out of the slope.
barmed 0 armed i = v(en) > 0.6 ? 1u : 0
carmed armed 0 1p
bdone 0 done i = (v(armed) > 0.05 && v(en) < 0.2) ? 1u : 0
cdone done 0 1p
bcopy copy 0 v = v(vstore)
rlow1 copy low1 100k
clow1 low1 0 1p
rlow2 low1 low2 100k
clow2 low2 0 1p
bslope slope 0 v = 1e-6*ddt(v(low2))
bcarried 0 carried i = (v(armed) > 0.05 && v(en) > 0.6 && v(slope) > -1m) ? 1u : -1m*v(carried)
ccarried carried 0 1p

.control
set num_threads=1
save v(vstore) v(en) v(done) v(carried)
stop when v(done) > 0.3
stop when v(carried) > 1
* step is 1/40 of the RF period
tran 10.2p 20u 0 10.2p uic

* FIRST ENABLE
* en is held below 0.2 V until Ua, so 0.6 V marks its first rise
meas tran t_rise when v(en)=0.6 rise=1
meas tran v_enable find v(vstore) when v(en)=0.6 rise=1
meas tran v_high max v(vstore)
let t_enable = t_rise*1e6
echo "t_enable_us = $&t_enable"
echo "v_enable_v = $&v_enable"
echo "v_high_v = $&v_high"

* LOWEST NODE IN SERVICE
* Only a run that ended on one of the two timers has seen its lowest node.
let last = length(time) - 1
let t_end = time[last]
meas tran v_low min v(vstore) from=t_rise to=t_end
if v(done)[last] > 0.3
  meas tran t_fall when v(en)=0.6 fall=1 td=t_rise
  meas tran v_release find v(vstore) at=t_fall
  let t_release = t_fall*1e6
  echo "t_release_us = $&t_release"
  echo "v_release_v = $&v_release"
  echo "v_low_v = $&v_low"
end
if v(carried)[last] > 1
  let t_carried = t_end*1e6
  echo "t_carried_us = $&t_carried"
  echo "v_low_v = $&v_low"
end
.endc
.end
