# Cold start slower than 4 us at tt

## What failed

The first top_start run at tt (schematic, -10 dBm, tag load attached) reached the first enable at 4.42 us, against the 4 us of main_cold_start. vstore was 1.509 V at the enable, so Ua was where it should be and the node was charging too slowly.

## Cause

A transient with a 0 V source in each block's supply showed vstore rising at only 0.33 V/us to 0.41 V/us. The node carried more charge than Cst alone:

- the stage-8 hold capacitor (500 fF) sat on vstore beside the 10 pF storage capacitor, and added nothing but charge,
- the hold capacitors of h1 to h7 (500 fF each) stored about 1.1 pF of effective capacitance at their share of vstore,
- the clamp's capacitive divider drew about 230 nA to 280 nA while the node rose at 0.4 V/us, which is about 0.6 pF.

The blocks' own DC current (bias, vref, monitor) was 0.1 uA to 0.2 uA of the 4.5 uA to 5 uA that the multiplier delivered.

## Fix

Cst now serves as the stage-8 hold capacitor, and h1 to h7 have 250 fF hold capacitors. The ripple on each h_i stays below 8 mV (1.8 fC per RF period). With the multiplier alone into 0.7 pF of block load, the time to 1.5 V fell from 4.18 us to 3.94 us (scratch runs at tt). The match was retuned on the new netlist. mult at 1.65 V then gave 4.51 uA at tt and 3.00 uA at ss_cold.

The row is still missed. In the sign-off run the first enable at tt came at 4.82 us, because en now follows the tap about 0.4 us after it crosses vref (monitor-bias-lines-on-a-ramp.md). It stays in signoff/pending.

## Tuning point

With the blocks in place, vstore at tt reached 1.50 V at 4.10 us, and the multiplier alone into Cst at 3.65 us. The blocks drew 0.6 uA on the ramp (clamp 320 nA, bias 125 nA to 340 nA, monitor 45 nA to 117 nA, vref 30 nA to 64 nA), far above their quiescent budget, so the cold start has to win back both the block charge and the comparator delay. The tuning held voltage is the one free choice of the match, because the specification fixes only the tuning power (-15 dBm). We tuned with scripts/tune_match.py at several points and ran the mult bench at 1.65 V and a cold start of the multiplier and match alone into 0.3 pF and 200 nA of bench load (scratch runs through `signoff sim`, schematic).

| Tuned at | Shunt C (pF) | Series L (nH) | mult tt (uA) | mult ss_cold (uA) | 0 V to 1.50 V at tt (us) |
|---|---|---|---|---|---|
| tt, 1.65 V (first cut) | 1.674 | 27.09 | 4.51 | 3.00 | 3.93 |
| tt, 1.4 V | 1.599 | 27.07 | 4.61 | 3.05 | 3.84 |
| tt, 1.3 V | 1.557 | 27.14 | 4.63 | 3.06 | 3.82 |
| tt, 1.2 V | 1.541 | 27.11 | 4.66 | 3.08 | 3.79 |
| tt, 1.1 V | 1.482 | 27.13 | 4.72 | 3.11 | 3.74 |
| tt, 1.0 V | 1.567 | 27.06 | 4.64 | 3.08 | 3.81 |
| tt, 0.9 V | 1.524 | 27.02 | 4.70 | 3.11 | 3.75 |
| ss, 1.65 V | 1.703 | 26.91 | 4.51 | 3.02 | 3.92 |
| ss, 1.4 V | 1.821 | 27.00 | 4.35 | 2.92 | 4.09 |
| ss, 1.2 V | 1.732 | 26.93 | 4.47 | 2.99 | |
| ff, 1.65 V | 1.471 | 27.34 | 4.66 | 3.04 | |

The -15 dBm point with a low held voltage loads the multiplier about as the -10 dBm point does at 1.65 V, so it serves both rows. A tuning at tt with 1.1 V held gave the best worst margin of the points run, about 0.19 us of cold start over the 1.65 V point, with more current at ss_cold as well. The search is a local one, so neighbouring points scatter by a few hundredths of a microamp.

The first cut had kept the tuning point of the first design review (R6), tt with 1.65 V held. Harvester architecture (Top level) now leaves the corner and the held voltage of the tuning point to the smallest worst margin over mult_iout at ss_cold and main_cold_start at tt, and names the tuning point as a lever of the 4 us row (Budgets). The match is therefore tuned at -15 dBm, tt, with 1.1 V held (spice/match.spice, scripts/tune_match.py). With the cells as they stand, this moves the first enable in top_start at tt from 4.193 us to 4.015 us (cells as they stand) and mult_iout at ss_cold from 3.000 uA to 3.105 uA (schematic, `signoff sim`). The tuning is to be rerun on the extracted multiplier.

## Block charge before these changes

With the 1.65 V tuning and the cells of the second round, the sign-off runs of 2026-12-25 give the first enable at tt at 4.30 us with vstore at 1.542 V, and at 4.29 us with 1.546 V once the monitor's out2 guard is in (top_start, schematic). A scratch copy of top_start, run before the guard, with a 0 V source in each block's supply, run beside a second multiplier and match into Cst alone, shows where the time goes (`signoff sim`, tt, schematic):

| | 0 V to 1.49 V |
|---|---|
| Multiplier and match into Cst alone | 3.62 us |
| Whole harvester | 4.10 us |

| Block | Charge taken up to 1.49 V | Main part |
|---|---|---|
| bias | 0.82 pC | about 500 nA for 1 us around the start-up kick, then 150 nA |
| vref | 0.40 pC | up to 700 nA while the kick overdrives ib_ref |
| clamp | 0.69 pC | slew-path capacitor C11 0.32 pC, divider 0.17 pC, Miller capacitor and shunt drain 0.13 pC |
| monitor | 0.39 pC | rise boost and divider capacitors, 180 nA to 220 nA after ready (about 0.30 pC with the guard, in the stand-in below) |

The split of the clamp comes from a scratch deck that charges 10.55 pF from a Norton stand-in of the multiplier with all four blocks in place. In the same deck en comes at 1.540 V, about 50 mV above the monitor's Ua on a 1 V/ms ramp, because vref is still about 4 % high at 1.45 V (bias-kick-overdrive.md). With an ideal 0.39 V reference the first enable moves from 4.34 us to 4.16 us. In a third copy of that deck the bias and the reference were replaced by ideal stand-ins (120 nA of DC draw from 0.8 V up, ib_clamp and ib_mon of 6 nA, vref at 0.39 V, a scratch check only), and vstore still took 3.96 us to reach 1.49 V, because the clamp took 0.68 pC and the monitor 0.44 pC. The row therefore needed a reference that has settled by about 1.35 V and also roughly 1 pC less block charge, mostly in the clamp and the monitor, where the plan budgets 0.05 us of block current in all.

## Where it stands now

Four changes bring the first enable close to the row on the schematic:

- the ready delay no longer charges a capacitor and resistor bodies that follow vstore (bias-ready-charge.md),
- the clamp's OTA tail runs from wake-up, so the input pair no longer kicks vref at ready (clamp-tail-switch.md),
- the monitor takes less charge and pushes less current into vref (monitor-cold-start-charge.md),
- the match is tuned with 1.1 V held, as above.

| top_start at tt, schematic, `signoff sim` | First enable | vstore at en |
|---|---|---|
| Cells of 2026-12-25 before these changes, 1.65 V tuning | 4.294 us | 1.546 V |
| The first three changes, 1.65 V tuning | 4.193 us | 1.544 V |
| The same with the 1.1 V tuning (cells as they stand) | 4.015 us | 1.550 V |
| And the bounded kick of bias-kick-tail.md, not kept | 3.941 us | 1.549 V |

The second and fourth rows were run with the monitor's 2 um2 input pair, tried before the 4 um2 pair that stands (monitor-cold-start-charge.md), and the third row with the 2 um2 pair gives the same 4.015 us as the cells as they stand in the whole sign-off run. The row misses by 15 ns. The bounded kick meets it, but without the short of the core resistor the reference starts low at ss_cold, and decision_rise and the service run at ss_cold fail (bias-kick-tail.md). In the stand-in the blocks still take about 1.5 pC up to 1.49 V (bias 0.47 pC, vref 0.38 pC, clamp 0.73 pC, monitor 0.22 pC), and vref is still 17 mV high at 1.45 V, so the remaining levers are the clamp's slew path (clamp-slew-charge.md), a kick that leaves the core on its final current, and a ready that looks at vref. The row stays in signoff/pending.
