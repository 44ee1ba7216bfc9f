# Monitor: late release after a cold-start enable

## What failed

In the cold start at ss_cold (top_start, -11 dBm available, test tag load, schematic) the monitor released the tag at 1.027 V, about 0.2 V below Umin (1.238 V on the 1 V/ms ramp), and the storage node fell to 1.027 V against the 1.1 V floor of service_floor_start. top_start used to stop at 8 us, 1.7 us after the first enable at ss_cold and before the tap had crossed vref, so the row read 1.25 V there and passed. The bench now runs until 0.3 us after the first release, or until the node has settled for 1 us with the tag carried, and the row failed.

| top_start, old monitor, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| First enable | 4.015 us at 1.550 V | 6.339 us at 1.478 V | 2.730 us at 1.624 V |
| First release | 11.66 us at 1.250 V | 11.69 us at 1.027 V | none, tag carried |
| Lowest node (v_low_v) | 1.250 V | 1.027 V | 1.549 V |

## Cause

While en is low, MFP parks the fall node on vstore, so CF takes no charge on the cold start. When en rises only MFE (L 4 um) and the MFB diode discharge it, and a diode discharge slows down as its current falls. We replaced the multiplier by a current source fitted to its held output (13.5 pF, all four blocks, test load, scratch deck). At ss_cold the fall node was still near 0.2 V when the tap crossed vref at 8.23 us (1.241 V), so MF stayed off and the release rested on the standing 10 nA tail while the tag drained the node at about 0.09 V/us. en fell 3.65 us after the crossing, at 1.044 V. At tt the node falls slowly near Umin and the same delay cost 35 mV (tap crossing at 1.294 V, release at 1.259 V).

## Fix

- A one-shot resets the fall node when en rises. CK (4 fF) lifts kick by about 1 V, MK pulls fall to gnd within nanoseconds, and MKB (2 ib) bleeds kick away in about 0.4 us at ss_cold. CF still takes its charge only once, when en rises.
- MKP holds the fall copies off while kick is high. MKN with the current-source pull-up MKU (about 2 ib) inverts kick for its gate. MKP is L 1 um, because an L 0.15 um device leaked enough at ff_hot to lower Ua there by 7 mV.
- The input pair is W 1.84 um, L 2.17 um (was W 1.41 um, L 2.83 um), the same 4 um2 at W/L 0.85. Near a falling crossing at 1.1 V the boosted tail sits within about 60 mV of vstore at ss_cold and the copies run out of headroom. The wider pair needs less Vsg for the same current.
- C2 is 4.18 um square (was 4.17 um). The wider pair raised the nominal Ua by about 6 mV at tt, and C2 brings it back to 1.484 V.

The one-shot alone was not enough. The boost onset lifts the tail by 0.1 V to 0.2 V and kicks vref up by 15 mV to 30 mV through the gate of MI1. At ss_cold on the monitor bench en rose while out2 was still at 0.6 V, the kick pushed out1 back up, and en chattered once at Ua (hysteresis -0.8 mV, nominal). Near a falling crossing the same kick makes a false start of the first stage. MKP therefore delays the onset, and the short pulse keeps it well ahead of any release.

| top_start, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| First enable | 4.021 us at 1.552 V | 6.340 us at 1.478 V | 2.746 us at 1.632 V |
| First release | 9.81 us at 1.260 V | 8.74 us at 1.173 V | none, tag carried |
| Lowest node (v_low_v) | 1.260 V | 1.172 V | 1.548 V |

The release now comes 51 mV below Umin at tt and 67 mV below at ss_cold. On the stand-in the tap crosses vref 31 mV and 24 mV below the Umin of the slow ramp, because the divider is still settling from the step that C3 and MH give it at en rise, and the first stage then takes 1.3 us and 0.5 us on the slowly falling node. At ff_hot the multiplier carries the tag at 1.548 V, above Umin, as before.

| Bench (schematic, nominal) | tt | ss_cold | ff_hot |
|---|---|---|---|
| monitor, Ua | 1.484 V (was 1.483 V) | 1.430 V (1.429 V) | 1.495 V (1.487 V) |
| monitor, hysteresis | 173.0 mV (175.3 mV) | 190.3 mV (191.1 mV) | 163.9 mV (162.9 mV) |
| monitor_fast, decision_rise | 0.064 us (0.054 us) | 0.039 us (0.031 us) | 0.081 us (0.068 us) |
| monitor_fast, decision_fall | 0.112 us (0.123 us) | 0.135 us (0.051 us) | 0.049 us (0.085 us) |
| service, lowest node | 1.078 V (1.048 V) | 1.063 V (0.965 V) | 1.155 V (1.075 V) |
| ref_ramp, vref_fall_dev_pct | 8.4 % (12.2 %) | 8.3 % (16.5 %) | 8.1 % (9.4 %) |
| quiescent, iq_na | 150.9 (150.8) | | |

The service bench (RF off) still misses its floor at tt and ss_cold. There the charge stops at 4 us, the node starts to fall at 0.5 V/us with the copies already on, and the boost onset lifts the tail by 0.15 V to 0.2 V and vref by 30 mV to 45 mV. At ss_cold out1 rose to 0.46 V and fell back as vref recovered, and the release came 0.6 us later at 1.11 V. The reset only moves the fall node to gnd in time, and it cannot keep an onset away from a crossing that comes 0.5 us after the fall starts.

With 30 samples the monitor bench gives Ua from 1.357 V to 1.557 V at tt, 1.301 V to 1.503 V at ss_cold and 1.376 V to 1.566 V at ff_hot (was 1.352 V to 1.555 V at tt and 1.298 V to 1.502 V at ss_cold). The hysteresis of the samples runs from 148 mV to 196 mV at tt, 170 mV to 214 mV at ss_cold and 143 mV to 175 mV at ff_hot, and no sample chatters.

The old decision_fall of 0.051 us at ss_cold was not a fast comparator. On monitor_fast the old fall node came down from about 0.32 V and reached gnd only 0.7 us into the falling ramp. MF then turned on in one step, the tail kick lifted vref by about 55 mV, and the tap crossed the kicked vref at 1.305 V. With the fall node reset the boost is on from the start of the fall, and the tap crosses the undisturbed vref at 1.162 V.

## Tried and dropped

All on the stand-in deck or the monitor benches, schematic.

- The one-shot with MKB at one unit (pulse about 0.75 us at ss_cold on the stand-in). The onset came close to the release. On the stand-in at ss_cold it made a false start 0.9 us before the release, and the service bench at tt released at 1.145 V after a false start. top_start released at 1.235 V at ss_cold and 1.260 V at tt, with no internal nodes saved, so we could not tell whether the onset set the ss_cold release.
- MKP with its gate on out2, with no inverter. out2 droops as soon as out1 starts to rise, so MKP cut the boost when the release needed it. decision_fall was 0.616 us at ff_hot and the release on the stand-in at tt came 3.9 us after the tap crossing.
- An inverter with a weak pull-up (W 0.42 um, L 4 um on pbias) kept the copies off for 3 us at ss_cold, and the release came 1.9 us after the crossing.
- More fall copies (20), CF 80 fF, or MF at three units. decision_fall at ss_cold stayed at 0.160 us to 0.169 us, because the tail has no headroom left.
- MC1 at W 0.84 um (0.174 us at ss_cold, more gate on out1), and MCL at L 0.5 um (0.161 us).
- The pair at other shapes of the same area, with the reset in place (MKB at one unit) and C2 unchanged:

| Pair W/L | decision_fall tt / ss_cold / ff_hot | Ua at tt | First enable on the stand-in at tt |
|---|---|---|---|
| 1.41/2.83 | 0.130 / 0.169 / 0.085 us | 1.481 V | 4.440 us |
| 1.68/2.38 | 0.118 / 0.144 / 0.063 us | 1.486 V | 4.451 us |
| 1.84/2.17 | 0.112 / 0.134 / 0.049 us | 1.487 V | 4.457 us |
| 2.0/2.0 | 0.106 / 0.127 / 0.034 us | 1.490 V | 4.463 us |

The wider pairs raise Ua, and every millivolt costs about 3 ns of the cold start at tt. W/L 0.85 keeps 15 ns of margin on decision_fall at ss_cold, and C2 takes back the Ua shift at tt and ss_cold. At ff_hot the stack sets Ua, which stays 8 mV higher.

Every figure in this note is from the schematic. The stand-in figures come from a scratch deck run with `signoff sim`, the others from the sign-off benches named, run with `signoff sim` on scratch configurations while the cell stood as described.
