# Monitor: divider capacitance on the storage node

## What failed

The MIM divider of the first cut (C1 403 fF, C2 140 fF, C3 17 fF) loaded the storage node with about 105 fF, which the cold start has to charge. Harvester architecture, Budgets, allows 0.3 pF for all blocks together, and we aim at 40 fF for the monitor.

## Cause

The capacitors were sized to swamp the parasitics of a diode stack carrying only about 20 pA at 1.5 V. On the 1 V/ms monitor bench the stack's time constant is still about a millisecond, so the capacitors set the ratio there too, and at tt and ss_cold Ua follows C2 closely.

## Fix

The capacitors are 40 % of their former area (C1 161 fF, C2 53 fF, C3 6 fF), about 40 fF effective on the storage node. They still swamp the 3 fF wire load and the MI2 gate on the tap. Because C2 leads at tt and ss_cold and the diodes lead at ff_hot, the two were retuned together: C2 sets Ua at ss_cold and tt, and the diodes above the tap are 11 % wider, which sets Ua at ff_hot.

| Monitor bench, schematic | Ua nominal | Ua, 30 samples | Hysteresis |
|---|---|---|---|
| tt | 1.519 V | 1.434 V to 1.609 V | 205 mV |
| ss_cold | 1.461 V | 1.373 V to 1.551 V | 200 mV |
| ff_hot | 1.513 V | 1.424 V to 1.608 V | 171 mV |

The slew sensors of the comparator (monitor-decision-delay.md) add CS (12.5 fF) and CF (39 fF), both effective on the storage node, so the cell as a whole is about 92 fF and misses the 40 fF aim by about 52 fF. Shrinking CF below 4.4 um by 4.4 um raised the release delay at ff_hot above 0.15 us. The rise boost also draws about 0.4 pC from the storage node on the way from 0.5 V to Ua, which costs the cold start as much as 400 fF would.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch configurations made while the cell stood as described, not from the sign-off run.
