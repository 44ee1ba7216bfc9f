# Overload start peaks above 1.95 V with the vref cell

## What failed

The overload bench (whole harvester, tag idle) misses the project's limit of 1.95 V:

| Corner | -2 dBm start from 0 V | -10 dBm to -2 dBm step | Node before the step |
|---|---|---|---|
| tt | 2.048 V | 1.854 V | 1.600 V |
| ss_cold | 2.103 V | 2.203 V | 1.942 V |
| ff_hot | 1.912 V | 1.993 V | 1.925 V |

The regulated node before the step should sit at 4.5 times the settled vref (1.77 V at tt, 1.75 V at ss_cold, 1.81 V at ff_hot), but it sat at 1.600 V, 1.942 V and 1.925 V.

## Cause

The clamp compares its tap with vref, and vref does not hold its value while the storage node moves at about 1 V/us. In a design deck with the multiplier, match, bias, vref and clamp, started from 0 V at -2 dBm at ss_cold, vref read 0.72 V at a storage node of 1.28 V, 0.60 V at 1.78 V and 0.56 V at 1.93 V, against about 0.39 V when settled. Until vref comes back, the tap stays below it and the OTA holds the shunt off, so only the slew-triggered path acts, and that path limits the rate of rise but does not stop it. The same clamp in the same deck with a bench reference of 0.40 V in place of the vref cell peaked at 1.872 V (tt) and 1.914 V (ss_cold), and clamp_loop (which settles for 40 us before its load step) regulates at 4.5 times the settled vref at every corner.

## Fix

None in the clamp yet. The reference has to stay within a few percent of its settled value while its supply rises at 1 V/us, or the clamp needs a voltage-triggered backstop that does not depend on vref. The overload_peak row stays missed until one of the two is in place.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
