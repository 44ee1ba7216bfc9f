# Clamp slew path still holds most of the cold-start charge

## What failed

clamp_charge reads 469 fF at tt, 525 fF at ss_cold and 343 fF at ff_hot (schematic), against at most 150 fF. In the scratch deck with the Norton stand-in of the multiplier at tt, the clamp takes 0.735 pC from vstore up to 1.49 V, and 0.705 pC with C10 at 5x5 um as in the runs below. Parts removed one at a time in that deck:

| Part removed | Clamp charge to 1.49 V, tt |
|---|---|
| None | 0.705 pC |
| Whole slew path (C11, R1, R2, M21, M25 and their wire loads) | 0.335 pC |
| C11 alone | 0.366 pC (with the tail still switched at ready) |
| Divider units 3x3 instead of 6x6 | 0.557 pC (same) |
| C10 3x3 instead of 5x5 | 0.645 pC (same) |
| M19 W 30 instead of 60 | 0.654 pC (same) |

Even with no slew path at all, the divider and the shunt with its Miller capacitor keep the clamp above 0.25 pC.

## Cause

The slew path cannot give up C11 because a -2 dBm start is only about 4.6 times faster than the cold start. In a copy of overload_start at tt the node rose at 1.6 V/us to 1.8 V/us before the path acted, against 0.35 V/us at -10 dBm. The RC of R1 and C11 has to separate those two rates, and C11 takes C11 times the node voltage from vstore in every cold start.

In a -2 dBm stand-in (the same deck with the source scaled by 4.5, which peaks at 2.354 V against 2.382 V in overload_start at tt for the cell before the tail change) the path works through M21 and not through M25. M21 pulls pbias down, so M12 and the boosted tail draw 5 uA to 8 uA from vstore and the OTA slews the shunt gate as soon as the tap crosses vref. Without M21 the peak is 2.466 V, without M25 2.092 V, against 2.059 V for the cell as it stands.

The peak is steep in C11 because ov_gate only just reaches the level where M21 conducts microamps:

| C11 | Clamp charge, tt | -2 dBm stand-in peak, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 11x11 (cell, C10 5x5) | 0.705 pC | 2.059 V | 2.161 V | 1.970 V |
| 10x10 | 0.656 pC | 2.204 V | 2.293 V | 2.073 V |
| 9x9 | 0.610 pC | 2.373 V | 2.428 V | 2.212 V |
| 8x8 | not run | 2.488 V | not run | not run |

The stand-in runs at ss_cold and ff_hot scale the source by 0.67 and 1.1 for the cold start and by 3.0 and 5.0 for the -2 dBm start.

## What was tried

- Two or three diode-connected PMOS between vstore and C11, so that C11 sees only the top of the ramp: 0.39 pC to 0.49 pC, but the -2 dBm peak rose to 2.50 V to 2.57 V at tt because ov_gate started too late.
- A bleed mirrored from ib instead of R1 and R2: ov_gate integrates until the bias wakes, and M21 then boosts the tail in the cold start (2.4 pC).
- A pfet_01v8 gate capacitor in place of C11, which stays depleted below about 1 V: 0.52 pC, and 2.45 V in the -2 dBm stand-in at tt.
- C11 of 4x4 to 7x7 into an NMOS diode through the bleed, with M21 as a copy of that diode (the bleed's drop lifts M21 exponentially with the rate), and the bleed in res_xhigh_po_0p35 to cut its own load. The cold start draws M21's copy current, so the best points were 0.46 pC with 2.29 V, 2.14 V and 2.27 V in the -2 dBm stand-in, or 0.61 pC with 2.07 V, 1.98 V and 2.11 V, no better than a smaller C11 in the RC path.
- M21 or M25 as nfet_01v8_lvt, and a wider M21 with a smaller C11: every version below 0.6 pC peaked above 2.4 V at tt.

## Fix

None yet. The row waits for a detector that does not charge a capacitor to the full node voltage in every cold start, or for a reference that holds in a -2 dBm start, so that the OTA catches the node without the slew path.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch decks, made while the cell stood as described, not from the sign-off run.
