# Clamp too slow for a -2 dBm start

## What failed

The first overvoltage path (C11 14x14 um, R1 L 1000 um, M25 W 20 um) and a 5 nA OTA tail with weak boosts (M20 W 0.42 L 4, M21 W 0.42 L 0.5) did not hold a -2 dBm start from 0 V. The run was a design deck with the multiplier, the match, the bias cell and the clamp, with a bench reference of 0.40 V in place of the vref cell. At tt the node rose at 1.2 V/us and peaked at 2.14 V, 190 mV over the clamp level, before the loop pulled it back.

## Cause

At 1.2 V/us the coupled gate of M25 reached only 0.48 V, where M25 takes about 3 uA, so the overvoltage path barely slowed the rise. Once the tap passed vref, the OTA had only its tail current to charge about 150 fF of shunt gate and Miller capacitance. The gate rose at about 1 V/us and needed 0.5 V, which took 350 ns.

## Fix

- R1 is now L 1200 um and M25 W 40 um, so the path holds the rise near 1 V/us (0.96 V/us at tt, 0.82 V/us at ss_cold).
- M21 is now W 80 L 0.15. While ov_gate is up it pulls the tail mirror to microamps, so the OTA slews the gate at several V/us once the tap crosses vref. It is off in a -10 dBm start, where ov_gate stays near 0.2 V.
- M19 is now W 60 um, so the gate needs less swing, and the Miller capacitor C10 is 5x5 um.

The same deck now peaks at 1.872 V (tt) and 1.914 V (ss_cold). An intermediate version with the same overvoltage path and M21 W 80 L 0.15 peaked at 1.803 V at ff_hot.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
