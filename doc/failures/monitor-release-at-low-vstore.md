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

Open. The first stage must read as below Ua whenever its tail cannot reach vref plus one lvt Vsg, or the boost on out2 must wait for the first stage to carry current. The row stays in signoff/pending under enable_level_start and enable_level_hold.

Every figure in this note is from the schematic, in runs of `signoff sim` on a scratch deck, except where the sign-off run is named.
