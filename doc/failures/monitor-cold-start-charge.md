# Monitor: charge on the cold start and current into vref

## What failed

On the cold-start stand-in (ramp_t: a Norton source fitted to the multiplier charges 10.55 pF with bias, vref, clamp and monitor on the storage node) the monitor took 0.30 pC from 0 V until the node reached 1.49 V at tt. Harvester architecture, Budgets, allows about 0.7 pC for all four blocks up to Ua. With 0 V probes in the vref inputs (ramp_t2) the monitor pushed about 2 nA into vref, averaged over 50 mV steps, between 1.1 V and 1.5 V of the storage node, and up to 5.6 nA in single time steps. The vref output sinks only about 14 nA, so vref was lifted by a few millivolts.

## Cause

We split the monitor's supply into five groups with 0 V probes (scratch copy of ramp_t, tt). Up to 1.49 V the charge went to:

| Group | Charge |
|---|---|
| Rise boost (CS, MSD, the tail and out2 copies) | 0.108 pC |
| Divider (C1, C2, C3 and the diodes) | 0.066 pC |
| Bias (MB3, MT, MC2, MAP) | 0.063 pC |
| Fall sensor (CF, MFD, MFT) | 0.051 pC |
| Logic | 0.016 pC |

CF charged to the full storage node through MFB, although the fall boost only serves the release while en is high.

The current into vref is the gate current of MI1. Below the crossing MI2 takes the whole tail, so the tail follows the tap (tail = tap + Vsg) and rises at about a quarter of the storage-node slope. vref falls at the same time while it settles. Both move the gate-to-tail voltage of MI1, and its 8 um2 gate, mostly the depletion capacitance to its own well on the tail, carried the charge. The single-step peaks are numerical noise of the probe and average out over 50 mV.

The gate of MI2 was also part of the divider. It coupled the tap to the tail and lifted the tap by about 20 mV at 1.5 V on ramp_t, and Ua at tt and ss_cold, which the capacitors set, had been tuned with it in place.

## Fix

- The input pair is W 1.41 um, L 2.83 um (4 um2, the same W/L as before). The monitor now pushes 0.94 nA into vref on average between 1.1 V and 1.6 V (ramp_t2, tt), and 1.0 nA to 1.2 nA in the 50 mV steps from 1.15 V to 1.35 V.
- CF is parked on the storage node while en is low. MFP ties fall to vstore and MFE, in series above MFB, opens the clamp path. CF then takes no charge on the cold start and is charged once when en rises, which the tag load hardly notices. MFE is weak (W 0.42 um, L 4 um) so fall comes down slowly at en rise.
- CF is 58 fF (was 39 fF). With the smaller pair the fall boost kicks vref up less through MI1, which had helped the release, and decision_fall at tt had grown to 0.136 us.
- The divider capacitors are C1 98 fF, C2 35 fF and C3 4 fF (were 161 fF, 55 fF and 6 fF). C2 was retuned for Ua at tt and ss_cold with the smaller MI2 gate on the tap.
- The diodes above the tap are W 8.94 um and the three that MH shorts W 7.9 um (all were W 8.85 um). This restores the hysteresis at ff_hot, where the stack sets the ratio, and keeps Ua there near its old value.
- The tail has 8 rise copies (was 10).
- MA, which releases the guard on out2, is W 0.84 um, L 1 um (was W 0.42 um, L 0.5 um). With the new pair, sample 1 of the monitor bench at ss_cold made the decision at about 1.42 V, but the small MA carried less than MAP and held live high, so en never rose. The same W/L at four times the area removes that sample.

| ramp_t, schematic | Before | After |
|---|---|---|
| tt, ng 1, vstore at 1.49 V | 4.160 us | 4.142 us |
| tt, ng 1, first enable | 4.329 us at 1.544 V | 4.323 us at 1.548 V |
| tt, ng 1, monitor charge up to 1.49 V | 0.303 pC | 0.225 pC |
| tt, ng 1, vref at 1.45 V | 0.4073 V | 0.4061 V |
| ss_cold, ng 0.67, first enable | 6.395 us at 1.545 V | 6.286 us at 1.527 V |
| ss_cold, ng 0.67, monitor charge up to 1.49 V | 0.256 pC | 0.183 pC |
| ff_hot, ng 1.1, first enable | 4.099 us at 1.568 V | 4.069 us at 1.565 V |
| ff_hot, ng 1.1, monitor charge up to 1.49 V | 0.549 pC | 0.476 pC |
| tt, ng 0.5 | vstore settles at 1.235 V, en below 0.11 V | vstore settles at 1.240 V, en below 0.10 V |

| Bench (schematic, nominal) | tt | ss_cold | ff_hot |
|---|---|---|---|
| monitor, Ua | 1.489 V | 1.437 V | 1.492 V |
| monitor, hysteresis | 175.8 mV | 192.2 mV | 164.5 mV |
| monitor_fast, decision_rise | 0.060 us | 0.045 us | 0.068 us |
| monitor_fast, decision_fall | 0.123 us | 0.052 us | 0.084 us |

At tt the charge up to 1.49 V is now 0.096 pC in the rise boost, 0.065 pC in the bias, 0.043 pC in the divider, 0.018 pC in the logic and 0.004 pC in the fall sensor. The larger MA costs 0.019 us of the first enable at tt, because its gate slows the release of the guard.

With 30 samples the monitor bench gives Ua from 1.363 V to 1.551 V at ss_cold and from 1.406 V to 1.640 V at ff_hot, and early_en_v from 0.048 V to 0.057 V and from 0.003 V to 0.032 V. At tt, before the MA change, it gave Ua from 1.404 V to 1.622 V and early_en_v from 0.019 V to 0.030 V. The old pair gave 1.385 V to 1.546 V, 1.412 V to 1.619 V and 1.430 V to 1.607 V, so the top of the ff_hot spread is now 10 mV from the limit. quiescent gives iq_na = 150.8 at tt.

## Tried and dropped

- An input pair of 2 um2 (W 1 um, L 2 um) pushed only 0.46 nA into vref, and with C1 61 fF, C2 22 fF and C3 2.4 fF it took 0.216 pC and enabled at 4.297 us at tt. With 30 samples the monitor bench gave Ua from 1.348 V to 1.793 V at ss_cold and up to 1.655 V at ff_hot, with a sigma of 57 mV to 79 mV against about 45 mV before. The MIM mismatch of the smaller capacitors adds only about 10 mV of that, so the pair sets the spread.
- A small MI1 (W 1 um, L 2 um) beside the old MI2 (W 2 um, L 4 um), to keep the coupling of the tap. The shorter device is stronger at the same W/L, and Ua fell by 65 mV at tt and 86 mV at ff_hot.
- With C1 61 fF the nominal Ua at ss_cold sat 77 mV below tt (48 mV before), because the capacitors lead there and the diodes partly lead at tt. C1 98 fF keeps the corners together.
- MFE under MFB, with MFB on fall. Their middle node floated high while en was low, and its fall at en rise, with MFE at W 2 um, L 0.15 um, drove fall to -0.13 V. MF fired the fall boost into the tail, out2 fell back and en chattered at Ua on the monitor bench.
- CS halved (6.3 fF) with MSD at L 2 um, for the same copy current. It saved 0.02 pC at tt, but the first enable at ss_cold (ng 0.67) came at 6.754 us and 1.636 V. The tap crossed vref at the same node voltage as before, and the mirror side then charged too slowly to release the guard. With CS at 3.1 fF and MSD at L 4 um the first enable at tt came at 1.732 V.
- Six tail copies saved another 0.024 pC at tt and moved the first enable from 4.297 us to 4.318 us (2 um2 pair).
- The old pair and divider with only the parked CF and 8 tail copies enabled at 4.340 us at tt and 6.485 us at ss_cold, later than before, because the rise boost is then too weak for the 8 um2 pair.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch configurations made while the cell stood as described, except where a sign-off bench is named.
