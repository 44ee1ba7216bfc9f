# Clamp OTA starved below 1.4 V

## What failed

The first clamp schematic had a pfet_01v8 input pair and a pfet_01v8 tail mirror. In the settling run of the clamp loop bench (clamp_loop, tt, -10 dBm, bias and vref cells in place, 3 uA charging the storage capacitance from 0 V) the node stopped near 0.81 V. With ready high, the shunt gate sat at 0.55 V and the shunt took 2.9 uA, which was all of the charging current.

## Cause

A pfet_01v8 of W 2 um and L 2 um needs a source-gate voltage of 0.81 V (tt), 0.89 V (ss_cold) and 0.71 V (ff_hot) for 5 nA. With vref near 0.40 V the tail needs about 1.3 V to 1.4 V of storage node before the pair conducts. Below that, nothing sinks the shunt gate once ready releases it, and the Miller capacitor charges the gate while the node rises. The tail currents read 83 pA in the failing run.

## Fix

The input pair (M15, M16) and the tail mirror (M12, M14) are now pfet_01v8_lvt. The lvt device needs 0.28 V (tt), 0.42 V (ss_cold) and 0.10 V (ff_hot) for 5 nA, so the OTA holds the gate low from about 0.6 V on every corner. A DC sweep of the clamp with 5 nA of bias and a 0.40 V reference gives a shunt gate below 7 mV from 0.6 V to 1.4 V and below 35 mV up to 1.7 V, at tt, ss_cold and ff_hot. The pair was widened to W 4 um at L 2 um to keep its offset small.
