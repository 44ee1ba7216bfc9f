quiescent: bias, reference, clamp and monitor current at a held storage node
.include $ROOT/benches/tag_load.spice

.param vhold=1.5 vdd=1.5

* HELD NODE
* up to vhold, with en low where Ua is above vhold, then over Ua and back to
* vhold with en high. The first ramp is slow, so the divider tap sits at its
* DC ratio.
vhold vstore 0 pwl(0 0 200u {vhold} 240u {vhold} 241u 1.72 250u 1.72 251u {vhold} 290u {vhold})

* BLOCKS
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref
xclamp vstore 0 ib_clamp vref ready clamp
xmon vstore 0 ib_mon vref ready en monitor

* the tag's switch gate loads en, its resistor has no supply
xtag 0 en 0 tag_load

.control
set num_threads=1
save i(vhold) v(en) v(vstore)
tran 5n 290u 0 20n uic

meas tran i_low avg i(vhold) from=230u to=240u
meas tran i_high avg i(vhold) from=280u to=290u
meas tran en_low avg v(en) from=230u to=240u
meas tran en_high avg v(en) from=280u to=290u
let iq_low = -i_low*1e9
let iq_high = -i_high*1e9

* HIGHER STATE
* With Ua below vhold the en-low state does not exist at vhold, and the slow
* first ramp already raises en. Then only the en-high state counts. A first
* phase with en neither low nor high prints no figure.
let iq = iq_high
let low_valid = 0
if en_low < 0.2
  let low_valid = 1
  if iq_low > iq_high
    let iq = iq_low
  end
end
if en_high > 1.3
  if low_valid > 0 or en_low > 1.3
    echo "iq_na = $&iq"
  end
end
echo "iq_en_low_na = $&iq_low"
echo "iq_en_high_na = $&iq_high"
echo "en_low_v = $&en_low"
echo "en_high_v = $&en_high"
.endc
.end
