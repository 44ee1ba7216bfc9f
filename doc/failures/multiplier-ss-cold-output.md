# Multiplier output at ss_cold below its budget

## What failed

With W 6 um diodes and the searched match (multiplier-match-fixed-point.md), the mult bench at ss_cold, -10 dBm (-11 dBm available after the corner's offset), 1.65 V held, gave 2.85 uA against the 3 uA row and the 3.3 uA budget.

## Attempts

Each row below had its own match, tuned by scripts/tune_match.py at -15 dBm, tt, 1.65 V, before the three corners were run. These runs used 4 fF on each a_i and no wire load on the h_i nodes, over 100 ns.

| Pump / clamp W (um) | L (um) | tt (uA) | ss_cold (uA) | ff_hot (uA) |
|---|---|---|---|---|
| 8 / 8 | 0.15 | 4.38 | 2.54 | 6.72 |
| 6 / 6 | 0.15 | 4.58 | 2.85 | 6.81 |
| 4 / 4 | 0.15 | 4.62 | 3.02 | 6.69 |
| 3 / 3 | 0.15 | 4.65 | 3.08 | 6.63 |
| 2 / 2 | 0.15 | 4.56 | 3.07 | 6.44 |
| 5 / 3 | 0.15 | 4.66 | 3.04 | 6.86 |
| 4 / 2 | 0.15 | 4.57 | 3.01 | 6.59 |
| 4 / 4 | 0.18 | 4.09 | 2.65 | 5.91 |
| 5 / 5 | 0.25 | 3.25 | 1.93 | 4.90 |

Unequal sizes also pulled stage_ratio down to 0.92 to 0.96 at ff_hot. We also retuned the match for W 3 um away from the specification's tuning point, only to find the ceiling. Tuned at ss, -11 dBm it gave 3.32 uA at ss_cold, and tuned at tt, -10 dBm it gave 3.08 uA.

## Cause

Narrower diodes load each a_i less, so the rf node needs less inductor current and less power is lost in the Q 30 inductor. Below about 3 um the higher forward drop outweighs that. At ss and 0 C the pfet_01v8 forward drop dominates: in a probe of stage 4 (ss models, 0 C, -10 dBm) a4 swung from -0.16 V to 1.60 V while h3 and h4 sat at 0.62 V and 0.83 V, so each diode was forward biased by about 0.78 V at its peak to deliver 0.2 V per stage. The multiplier converts about 13 % of the power into rf at ss_cold, and the match passes about half of the available power.

## Fix

Both diodes of every stage are now W 3 um at L 0.15 um, and the match was retuned on that netlist, now with 3 fF on each h_i. The mult bench (150 ns) gives 4.55 uA at tt, 3.02 uA at ss_cold and 6.49 uA at ff_hot. The row is met on the schematic, but the 3.3 uA budget at ss_cold is missed and the margin of 0.02 uA will not survive extraction. Neither diode width, channel length nor the match can close it within the stage count, device and tuning point that the specification fixes.
