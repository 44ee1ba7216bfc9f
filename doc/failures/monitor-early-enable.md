# Monitor: enable high at a low storage node

## What failed

In the monitor bench at tt, en followed vstore between 0.25 V and 0.45 V, and early_en_v read 0.48 V against 0.2 V.

## Cause

On the 1 V/ms ramp the bias core starts by itself without a kick, so nothing clears the ready delay, and ready is already at vstore from about 0.2 V up. The comparator input reached a tap through an NMOS pass switch chosen by en. Below about 0.45 V neither switch conducted, the input floated above vref, and the NOR pull-ups (pfet_01v8, L = 0.15 um) won against its pull-downs.

## Fix

- The comparator input is wired to one tap (node 7 of 28). Hysteresis comes from a PMOS that shorts the three top diodes while en is high, with a MIM capacitor driven by en that moves the capacitive ratio by the same amount.
- The NOR pull-downs are lvt (W = 1 um, L = 0.5 um) and the pull-ups L = 0.5 um, so en stays low in weak inversion.

early_en_v is now 0.079 V at tt, 0.108 V at ss_cold and 0.039 V at ff_hot. With mismatch at ff_hot it reached 0.195 V in one sample, close to the 0.2 V limit.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
