# Monitor: second-stage load leaks at ff_hot

## What failed

After the bias-line fix (monitor-bias-lines-on-a-ramp.md) the sign-off run gave Ua as low as 0.80 V and early_en_v up to 1.02 V in the ff_hot mismatch samples of the monitor bench. The nominal ff_hot run gave early_en_v = 0.58 V.

## Cause

The second-stage load and its boost were W 0.84 um at L 0.5 um. At ff_hot and a low storage node, before the first stage has current, their leakage outweighs the NMOS that pulls out2 low, so out2 rises and en follows it.

## Attempt

With the loads at L 1 um (W 0.42 um and 0.84 um), the monitor bench met ua, enable_low and hysteresis at every corner with 30 samples. The second stage then had a quarter of the current, and in top_start en rose only at 8.0 us (1.82 V) at tt and never at ss_cold. We kept the L 0.5 um loads, so the whole harvester keeps its cold start, and listed ua and enable_low in signoff/pending. A pull-down on out2 that holds until the first stage has current would meet both, and is not built yet.

## Fix

The redesigned second stage (monitor-decision-delay.md) has an lvt NMOS, MC1, against a 2 nA load at L 2 um, and out1 sits at the tail voltage, which is close to vstore, until the first stage has current. MC1 then holds out2 low while vstore is still low, before the load can leak. The lvt MC1 was chosen over wider regular devices: a regular MC1 at W 0.42 um, L 0.15 um let en reach 0.23 V at tt nominal near 0.5 V of vstore.

| Monitor bench, 30 samples, schematic | ua | early_en_v |
|---|---|---|
| tt | 1.434 V to 1.609 V | 0.039 V to 0.056 V |
| ss_cold | 1.373 V to 1.551 V | 0.083 V to 0.109 V |
| ff_hot | 1.424 V to 1.608 V | 0.009 V to 0.026 V |

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
