# Monitor: enable soon after ready at a low storage node

## What failed

In the sign-off run of 2026-12-25 the first enable at ss_cold came at 1.165 V in both top_start and top_hold, against 1.35 V to 1.65 V (schematic). The monitor bench, which ramps at 1 V/ms, reads Ua at 1.443 V at ss_cold, so the error belongs to the fast ramp of a cold start.

## Cause

A scratch deck that charges 10.55 pF from a Norton stand-in of the multiplier, scaled for ss_cold, with all four blocks in place (schematic), shows the sequence:

| Time | vstore | vref | tap (inp) | tail | out1 | out2 | en |
|---|---|---|---|---|---|---|---|
| 4.60 us | 1.157 V | 0.434 V | 0.303 V | 0.50 V | 0.12 V | 0.00 V | 0 |
| 4.70 us | 1.173 V | 0.453 V | 0.310 V | 0.56 V | 0.14 V | 0.25 V | 0 |
| 4.80 us | 1.192 V | 0.470 V | 0.319 V | 0.65 V | 0.16 V | 0.69 V | 0 |
| 4.85 us | 1.201 V | 0.482 V | 0.360 V | 0.71 V | 0.17 V | 0.86 V | high |

ready rose at 4.65 us. The tap is well below vref, so out1 should sit high and hold out2 low. With vstore near 1.17 V and vref lifted to 0.45 V, the tail only reaches 0.5 V to 0.7 V, the input pair carries almost nothing, and out1 stays at 0.12 V to 0.17 V. MC1 is then too weak against the rise-boost copies on out2, which are released by ready and carry CS dv/dt each while the node rises, so out2 goes high and en follows. The same deck with vref replaced by an ideal 0.39 V source still enabled at 1.194 V (bias-kick-overdrive.md), so the headroom of the first stage at low vstore and the boost on out2 cause it, and the high vref makes it worse.

## Fix

A guard now holds out2 low until the mirror side of the first stage carries current. MA, a short copy of ML1, pulls the node live down against the weak MAP, and MZ (lvt) clamps out2 to gnd while live is high. MAR sets live to vstore until ready, so the guard is already on when ready releases the stage. In the below state MC1 holds out2 low as before. Near the crossing the mirror side takes over the tail, live falls, and the rise copies are free to pull out2 up. A starved stage (both sides off) now reads as below Ua.

While MZ holds out2 low, the 14 rise copies on out2 would only drive current into gnd. They are fed through MSW2, which live keeps off, so they start only near the crossing. The 10 copies on the tail stay behind MSW, because the first stage needs them to reach the crossing in time.

The cold-start stand-in (ramp_t, Norton source into 10.55 pF with all four blocks) gives:

| ramp_t, schematic | Before | After |
|---|---|---|
| tt, ng 1, first enable | 1.540 V at 4.339 us | 1.544 V at 4.329 us |
| tt, ng 1, vstore at 1.49 V | 4.182 us | 4.160 us |
| tt, ng 1, monitor charge up to 1.49 V | 0.394 pC | 0.304 pC |
| ss_cold, ng 0.67, first enable | 1.195 V at 4.817 us | 1.545 V at 6.395 us |
| ff_hot, ng 1.1, first enable | 1.569 V at 4.098 us | 1.568 V at 4.099 us |
| tt, ng 0.5, first enable | 0.902 V at 4.987 us | none, vstore settles at 1.235 V and en stays below 0.11 V |

The sign-off benches give:

| Bench (schematic) | tt | ss_cold | ff_hot |
|---|---|---|---|
| monitor_fast, decision_rise | 0.058 us | 0.121 us | 0.070 us |
| monitor_fast, decision_fall | 0.103 us | 0.102 us | 0.149 us |
| monitor, Ua, 30 samples | 1.430 V to 1.607 V | 1.385 V to 1.546 V | 1.412 V to 1.619 V |
| monitor, early_en_v, 30 samples | 0.022 V to 0.035 V | 0.058 V to 0.067 V | 0.004 V to 0.022 V |
| monitor, hysteresis, nominal | 174.9 mV | 179.2 mV | 155.5 mV |
| quiescent, iq_na | 150.4 | | |
| top_start, t_enable_us / v_enable_v | 4.294 us / 1.546 V | | |
| top_hold, v_enable_v / t_enable_us | | 1.517 V / 6.948 us | |

At ss_cold the first enable in top_hold is now the real one, so t_enable_us there moves from 5.16 us to 6.95 us. The stand-in shows the same late crossing before the change, after the early pulse on en had ended.

## Tried and dropped

We first swapped the input pair, so that out1 high reads as above Ua and out2 high as below, with en = NOR(out2, readyb), the 14 rise copies on out2 removed and copies of the fall sensor on out2 instead. A starved stage then reads as below by construction, and the ramp reached 1.49 V 0.03 us sooner at tt. The first stage, however, had to lift out1 from near gnd to the MC1 threshold on an overdrive that grows with the ramp, and the first enable at tt came at 1.630 V. An NMOS diode from the tail that caught out1 at 0.2 V to 0.3 V brought it to 1.578 V, but decision_fall in monitor_fast reached 0.175 us at tt and 0.208 us at ss_cold even with 8 fall copies on out2.

Gating the 10 tail copies by live as well cut the charge to 0.224 pC at tt, but the mirror side then never carried enough current to release the guard in time, and the first enable came at 1.797 V at tt and not at all at ss_cold. Removing 2 or 4 of the tail copies saved 0.02 pC to 0.04 pC and delayed the enable at tt by 0.02 us to 0.07 us.

A first cut of the guard without MAR, with MA at L = 4 um and a regular MZ, still enabled at 1.196 V at ss_cold, because live had to rise from gnd on the 2 nA of MAP while the stage settled.

Every figure in this note is from the schematic, in runs of `signoff sim` on a scratch deck, except where a sign-off bench is named.
