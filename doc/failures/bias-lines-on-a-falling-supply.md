# Bias: output currents that collapse while vstore falls

## What failed

In ref_ramp (schematic, no mismatch samples) the storage node falls at 0.5 V/us from 1.8 V to 1.0 V, and ib_mon and ib_clamp feed NMOS diodes sized like the monitor's and the clamp's. Their lowest current during the fall was 0.235 (tt), 0.107 (ss_cold) and 0.421 (ff_hot) of the value held at 1.8 V. In a DC sweep at tt the core current also rose from 10.8 nA at 1.0 V to 18.9 nA at 1.8 V.

## Cause

- The pg wire load went to gnd, so a falling vstore lowered the mirror Vsg until the loop caught up.
- MP1 (L 1 um lvt) saw its drain voltage move with vstore while MP2 sat as a diode, about 21 mV/V of threshold shift. MN2 (L 1 um) saw the same through its drain. With only 47 mV across the resistor this moved the core current by about 75 % over the 0.8 V of supply.

## Fix

- The pg wire load and every capacitance on pg go to vstore. pg carries only gates whose channels and wells sit on vstore, and the drains on pg are an n-well junction (MP2) and a small native.
- A native cascode (nfet_03v3_nvt, gate on na) holds the drain of MN2 near na, and the mirror is L 2 um.

ref_ramp now gives a lowest ib_mon of 0.735 (tt), 0.644 (ss_cold) and 0.799 (ff_hot) of the held value, and ib_mon reads 5.94 nA at 1.8 V, tt, against 6.66 nA before. The rest of the drop is the static change between 1.8 V and 1.0 V (4.96 nA at 1.0 V, tt), which comes from the L 2 um mirror.

Every figure in this note is from the schematic, in runs of `signoff sim` on the project's benches or scratch decks made while the cell stood as described, not from the sign-off run.
