# Shunt gate not held low before ready at ss_cold

## What failed

In a design deck with the multiplier, match, bias, vref and clamp, started from 0 V at -2 dBm at ss_cold, the shunt gate sat at 0.45 V to 0.57 V while the storage node rose from 0.7 V to 0.9 V and ready was still low. The shunt then takes charging current before the bias is ready, which is the case that the ready hold is there to prevent.

## Cause

ready is inverted inside the clamp to drive the hold-down switch M24. The inverter's pull-up M22 was a pfet_01v8, which needs about 0.8 V (tt) to 0.9 V (ss_cold) of source-gate voltage. Below that, readyb stayed low, M24 was off, and the Miller capacitor lifted the shunt gate as the node rose.

## Fix

M22 is now a pfet_01v8_lvt of the same size. In the design deck with a bench reference of 0.40 V in place of the vref cell, at ss_cold, the gate is below 2 mV from a storage node of 0.82 V until ready rises, and the start peaks at 1.914 V instead of 1.924 V. Below about 0.6 V the gate still follows the node through the Miller capacitor, to at most 0.37 V, where the shunt at ss_cold conducts a few tens of nanoamps.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
