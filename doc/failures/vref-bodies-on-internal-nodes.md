# Vref: NMOS bodies on internal nodes and a supply-dependent output

## What failed

The two-stage reference had the bodies of MH2, ML1 and ML2 on their sources, which SKY130 allows only inside a deep n-well that the schematic did not declare. Its output also followed the storage node. In ref_ramp (schematic, no mismatch samples, storage node at 0.5 V/us up to 1.8 V and back to 1.0 V) vref read 0.3977 V at 1.8 V and 0.3740 V at 1.0 V at tt, and it fell 17.5 % (tt), 22.7 % (ss_cold) and 13.5 % (ff_hot) below its settled value on the falling ramp.

## Cause

- The follower drains sat on vstore, and L 2 um lvt devices shift by about 12 mV per volt of drain voltage. Two followers in series gave about 18 mV/V with an ideal ib.
- The bias current itself moved by 75 % between 1.0 V and 1.8 V (see bias-lines-on-a-falling-supply.md), and vref moves by about 14 mV for each e-fold of ib.
- A deep n-well could not be simulated. With area and perimeter in um the kit's pw2dn and ps2dn subcircuits forward-bias at 10 mV with 10 nA in a 16 um2 junction, so a reverse-biased pocket leaks about 20 nA. With area in m2 the leakage is plausible but the capacitance comes out about 60 times too small.
- With the bodies simply tied to gnd, the two-stage stack gives only about 0.29 V at a flat temperature slope, and its top node needs 1.16 V at ss_cold, above the 1.1 V supply less the PMOS output headroom.

## Fix

The reference is now three alternating stages with every NMOS body at gnd. Each stage adds the Vgs of an nfet_01v8 diode and subtracts the Vgs of an nfet_01v8_lvt follower at 4.1 times the width. The diodes of stages 2 and 3 sit on the previous follower's output and are fed by PMOS copies of the first follower's current, so the feed and follower currents stay consistent without a second input. The highest node is about 0.8 V. Native cascodes hold the follower drains, and natives from vstore precharge the stage-2 and stage-3 diodes while they are below the stage before.

| Figure (schematic) | Before | After |
|---|---|---|
| vref_spread, tt / ss_cold / ff_hot, no samples | 0.3903 / 0.3729 / 0.4086 V | 0.3901 / 0.3848 / 0.3958 V |
| vref_spread, 30 samples, range over three corners | 0.342 to 0.431 V | 0.366 to 0.413 V |
| vref_spread, 30 samples, sigma at tt | 9.8 mV | 9.0 mV |
| ref_ramp, vref at 1.8 V and 1.0 V, tt | 0.3977 / 0.3740 V | 0.3918 / 0.3860 V |
| ref_ramp, falling deviation, tt / ss_cold / ff_hot | 17.5 / 22.7 / 13.5 % | 4.2 / 3.9 / 5.2 % |

## Still open

- vref_spread still misses its 0.3805 V to 0.4001 V window with 30 samples at every corner. The follower currents are differences of sink and feed currents, so sink and feed mismatch is amplified. Four times the area in the feeds and sinks brought sigma from 11.9 mV to 9.0 mV, and further growth slowed ref_start beyond the 3.61 us it had at ss_cold.
- ref_ramp still shows 27 % (tt), 30 % (ss_cold) and 21 % (ff_hot) above the settled value after ready on the rising ramp, because ready comes while the start-up overshoot is still relaxing (see bias-ready-timing.md). The falling part is within 5.2 %, of which about 1.5 % is the static change from 1.8 V to 1.0 V.
- In the monitor bench at ff_hot (schematic, nominal) the hysteresis fell from 152.9 mV to 137.3 mV. The old reference rose about 27 mV per volt of storage node at ff_hot, and that slope added about 10 % to the monitor's hysteresis. The new one rises about 7 mV/V, so the monitor's own hysteresis ratio sets the figure.
- The reference draws 61.7 nA at 1.5 V, tt, against 45.0 nA before (quiescent split of a scratch deck).

Every figure in this note is from the schematic, in runs of `signoff sim` on the project's benches or scratch decks made while the cells stood as described, not from the sign-off run.
