# Clamp: slow to turn on from a cold start

## What failed

In the sign-off run of 2026-12-25, clamp_sink at ss_cold, -2 dBm, read a sink ratio of 0.0046 against at least 1 (schematic). The shunt gate averaged 0.245 V over 1.8 us to 2.0 us, so the shunt was off. A scratch copy of the bench run to 4 us gave 0.298 V and 0.0016 over 3.8 us to 4.0 us, so the failure is not the reference settling late. At tt and ff_hot the same bench passes (349 and 124). The overload cases fail at every corner for the same reason: at tt the node sits at 1.98 V with the shunt gate at 0.22 V just before the -10 to -2 dBm step.

## Cause

With the node held at 1.95 V from 0 V, the tap is about 48 mV above vref at ss_cold once the reference has settled, but the shunt gate can only rise on the OTA's tail current of a few nanoamps. The gate carries the Miller capacitor C10 (53 fF) and the gate of M19 (W = 60 um). A scratch deck with vstore stepped to 1.95 V through 100 ohm, with bias, vref and monitor in place and no RF, gave the shunt gate at 0.03 V at 2 us, 0.10 V at 4 us and 0.20 V at 8 us at ss_cold, and 0.27 V, 0.34 V and 0.58 V at tt. M20 boosts the tail only once the shunt gate is already up, and the slew path (C11, M21, M25) has bled off by then. The tail is not boosted by the input overdrive, which the plan asks for.

## What was tried

- An overdrive detector, a PMOS copy of the tail bias against an NMOS copy of the mirror diode, driving an NMOS from pbias to gnd. Its own reference followed the boosted pbias, so the tail latched on at 1.65 V and drew milliamps.
- The same detector with an independent PMOS reference fed from ib. At ss_cold it did not trip at 1.95 V, because the mirror node stayed near 0.44 V. With the NMOS copy at a quarter or an eighth of the mirror diode, vref read 0.37 V to 0.46 V at 8 us at ss_cold instead of 0.39 V, and the shunt gate stayed below 0.06 V.
- A sense pair on the OTA tail, with its own 2 to 1 load, that drives a current into the shunt gate once the tap is well above vref (see the note on the clamp's overdrive sense). The OTA tail itself was left alone, because a tail that rises by 0.1 V lifts vref by tens of millivolts.

| Bench (schematic), with the sense pair | tt | ss_cold | ff_hot | Cell as it stands |
|---|---|---|---|---|
| clamp_sink, sink_ratio | 330 | 38.6 | 98.3 | 349, 0.0046, 124 |
| clamp_loop pm_deg, -10 and -2 dBm | 99.3, 105.3 | 95.9, 102.8 | 104.8, 109.7 | 93 to 109 |
| clamp_loop step_overshoot_pct, worst | 1.32 | 0.08 | 4.87 | 4.5 at ff_hot |
| clamp_draw, 30 samples, worst | 644 uA | 579 uA | 756 uA | 70.6 nA at ff_hot |
| clamp_charge, ceff_ff | 439 | not run | not run | 442 at tt |

clamp_idle fails in sample 3 at every corner with the sense pair, so none of the three attempts was kept. The overload, top_hold and quiescent benches were not run with it. The fix is open and stands in signoff/pending under clamp_sink, main_hold and the overload rows.

Every figure in this note is from the schematic, in runs of `signoff sim` on the sign-off benches or on scratch decks, except where the sign-off run is named.
