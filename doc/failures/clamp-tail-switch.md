# Clamp tail switched on at ready kicked vref

## What failed

The clamp pushed current into vref through its input pair while the storage node rose. In a scratch deck with a Norton stand-in of the multiplier at tt (4.6 uA less 0.36 uA/V into 10.55 pF, bias, vref, clamp and monitor in place, a 0 V source between vref and the clamp input), the clamp pushed 9 nA into vref when ready rose at vstore 1.1 V and 3.7 nA on average from 1.1 V to 1.6 V. The vref output sinks only about 14 nA, so this lifted vref by millivolts in the cold start.

In a -2 dBm start the same path lifted vref by a quarter of a volt. In a copy of overload_start at tt with vref and ov_gate saved (schematic), vref went from 0.495 V to 0.764 V within 0.1 us of ready, at vstore 1.65 V. The tap then crossed vref only at 2.3 V, which set the 2.38 V peak. The step case failed the same way: before the step the OTA had not yet pulled the shunt gate up (1.98 V and 0.22 V at tt), and clamp_sink at ss_cold read 0.0046.

## Cause

M13 held the OTA tail off until ready. The tail node, with both n-wells of the pair on it, sat near 0.4 V below ready and then had to climb to a gate-source voltage above the tap. The pair's gate-to-well and gate-to-source capacitance carried that step onto vref through M16, which is off while the tap is below vref. At -2 dBm the slew path had already pulled pbias down, so the tail jumped at once, from 0.41 V to 1.06 V in the stand-in with its source scaled by 4.5, and vref with it from 0.49 V to 0.76 V. At -10 dBm the tail charged on its few nanoamps for over a microsecond, which both pushed current into vref and left the OTA without output current during the cold catch.

## Fix

M13 is removed and M14 runs from vstore, so the tail follows the tap with a constant gate-source voltage from the moment the bias wakes. The shunt gate is still held low by M24 until ready, so an early tail does not turn the shunt on. The tail now draws its 5 nA from wake-up, which adds about 0.02 pC to the clamp's charge in the cold start.

With the tail running, the OTA holds the shunt gate down through M18 until the tap crosses vref, and then slews it on 5 nA. Before the change the shunt gate had already drifted up on the Miller current while the tail was still charging, and the shunt caught the node as soon as the tap crossed. With C10 at 5x5 um, top_hold at tt (schematic) read a highest level of 1.9513 V against at most 1.95 V. C10 is now 6x6 um, so its current at the cold start's rate lifts the shunt gate against the tail ahead of the crossing. First approach in the stand-in cold start (source at 1, 0.67 and 1.1 times the tt fit):

| Cell | tt | ss_cold | ff_hot |
|---|---|---|---|
| Tail switched at ready, C10 5x5 | 1.805 V | 1.857 V | 1.819 V |
| Tail from wake-up, C10 5x5 | 1.949 V | 1.914 V | 1.890 V |
| Tail from wake-up, C10 6x6 | 1.866 V | 1.863 V | no overshoot, 1.780 V at 14 us |

A longer tail device (M14 L 1.5 um) also held the first approach, but then the -10 dBm node sat at 1.94 V before the step to -2 dBm in the stand-in of overload_step.

| Run (schematic) | Before | After (tail from wake-up, C10 6x6) |
|---|---|---|
| Stand-in at tt, current into vref, vstore 1.1 V to 1.6 V, mean | 3.7 nA | 1.5 nA |
| Same, clamp input on a fixed 0.40 V, mean | 3.5 nA | 0.9 nA |
| Stand-in at tt, clamp charge to 1.49 V, first rise of en | 0.686 pC, 4.329 us | 0.735 pC, 4.334 us |
| Stand-in at tt, vref at vstore 1.45 V | 0.4073 V | 0.4063 V |
| overload_start, tt | 2.38 V | 2.089 V |
| overload_step, tt, ff_hot | 2.36 V, 1.929 V | 1.836 V, 2.008 V |
| top_hold at tt, highest and lowest level, t_enable_us | not rerun | 1.870 V, 1.750 V, 4.294 us |
| clamp_sink, tt, ss_cold, ff_hot | 349, 0.0046, 124 | 365, 584, 119 |
| clamp_draw, 30 samples, worst at tt, ss_cold, ff_hot | 25.7 nA, 19.7 nA, 70.6 nA | 20.6 nA, 16.7 nA, 59.9 nA |
| clamp_loop pm_deg at -10 and -2 dBm, tt, ss_cold, ff_hot | 99.2 and 108.5, 96.3 and 106.4, 103.2 and 112.1 | 96.0 and 100.0, 93.4 and 98.4, 100.2 and 103.2 |
| clamp_loop step_overshoot_pct, worst at tt, ss_cold, ff_hot | 1.24, 0.06, 4.6 | 1.20, 0.058, 4.13 |
| clamp_charge ceff_ff, tt, ss_cold, ff_hot | 438 fF, 490 fF, 360 fF | 469 fF, 525 fF, 343 fF |

With C10 still at 5x5 the same change gave 2.164 V and 1.973 V in overload_start at ss_cold and ff_hot (2.55 V at ss_cold before), and 2.169 V and 2.134 V in overload_step at ss_cold and ff_hot (2.44 V at ss_cold before).

overload_step at ff_hot held at 1.929 V before the change and misses at 2.008 V after it. The node has not settled before the step (1.957 V against 1.867 V). A stand-in of that bench (node held at 1.75 V until 3 us, source at 1.4 times the tt fit, then 5 times) gives 1.918 V before and 2.006 V after, so it reproduces the run. Before the change the kick at ready left the shunt gate at 0.32 V while the bench held the node, and it decayed only slowly on the tail current, so the shunt was nearly on when the bench let go. With the tail from wake-up it sits at 0.15 V. C10 of 8x8 um gives 1.925 V in the stand-in, but lifts the shunt gate in the ff_hot cold start, where the clamp then takes 1.17 pC instead of 0.72 pC. This is open.

The remaining current into vref follows the tap, which rises at 2/9 of the node's rate, and the fall of vref itself after its start-up kick. With a settled vref it is below 1 nA.

The "before" figures for overload_start at tt, overload_step at tt and ss_cold and clamp_sink at ss_cold are those of signoff/pending. overload_step at ff_hot and clamp_charge were rerun on the cell as it stood before the change, and the others come from the earlier clamp notes. Every figure in this note is from the schematic, in runs of `signoff sim` on the sign-off benches or on scratch decks, made while the cell stood as described, not from the sign-off run.
