service: release of the tag load with RF off
.include $ROOT/spice/harvester.spice
.include $ROOT/spice/match.spice
.include $ROOT/benches/tag_load.spice

.param prf_dbm=-10 rf_offset_db=0 vdd=1.5

* RF OFF
* the source stays in place as a 50 ohm termination
vsource src 0 0
rsource src ant 50
xmatch ant rf 0 match

* CHARGE
* a 6 uA charge, the mean of the charging budget, stops once vstore is past Ua at every corner
icharge 0 vstore pwl(0 0 10n 6u 4u 6u 4.01u 0)

* HARVESTER AND TAG
xdut rf vstore en 0 harvester
xtag vstore en 0 tag_load

.control
set num_threads=1
save v(vstore) v(en) v(xdut.vref)
tran 1n 10u 0 2n uic

* FIRST ENABLE AND RELEASE
* the charge stops at 4 us, so the release is the first fall of en after it
meas tran t_rise when v(en)=0.6 rise=1
meas tran v_enable find v(vstore) at=$&t_rise
meas tran t_release when v(en)=0.6 fall=1 td=4u
meas tran v_release find v(vstore) at=$&t_release
meas tran v_low min v(vstore) from=$&t_rise to=10u
echo "v_low_v = $&v_low"
echo "v_release_v = $&v_release"
echo "v_enable_v = $&v_enable"

* VREF WHILE THE NODE FALLS
* its level is taken just before the charge stops
meas tran vref_level avg v(xdut.vref) from=3.8u to=4u
let vref_error = abs(v(xdut.vref)/vref_level - 1)
meas tran vref_worst max vref_error from=4u to=$&t_release
let vref_dev_pct = vref_worst*100
echo "vref_dev_pct = $&vref_dev_pct"
.endc
.end
