# Monitor: decision too slow on a moving storage node

## What failed

On the new monitor_fast bench (storage node ramped at 0.5 V/us from a 1 kohm source) the first cut of the monitor raised en 0.48 us after the tap crossed vref and released it 1.01 us after the falling crossing, at tt (schematic, nominal). At ff_hot the release took 0.57 us. At ss_cold en rose at 1.46 V before the tap crossed vref and fell again at 1.66 V on the same rising ramp. Harvester architecture, Budgets, allows 0.15 us either way at every corner.

## Cause

The tap moves at about 0.13 V/us, so at the crossing the input pair sees only a few millivolts and steers a small part of its tail. The first stage then had to pull out1 down from the tail voltage, about 0.35 V, with a difference current of a few nanoamps, and the second stage raised out2 with its 15 nA load. Both nodes integrate a current that starts from zero at the crossing, so the delay falls only with the square root of the current.

Three ways of taking the speed from the comparator itself were tried on scratch decks before the present design, all at tt:

- A cross-coupled first-stage load (positive feedback) collapses the losing node to gnd. It then has to climb a full threshold from a current that again starts at zero, and the delay grew to 0.5 us to 0.9 us.
- Diode loads with a class AB second stage swing little, but at the quiescent point (1.5 V, tap about 3 mV below vref) both halves conduct. The monitor drew 90 nA to 100 nA and out2 sat at 0.33 V, so the below inverter drew 67 nA of crowbar current.
- Feedback from out1 into the mirror node, enabled only while en is low, gave a 0.08 us rise but pulled Ua on the 1 V/ms bench down by 40 mV to 80 mV and the hysteresis down to 110 mV.

A bias that grows with the overdrive meets the same problem at the quiescent point: 3 mV from the threshold it already draws most of its boost. Only the speed of the storage node tells a ramp from a still node.

## Fix

The first stage is a five-transistor stage (lvt pair W 2 um, L 4 um, mirror W 1 um, L 4 um) on a standing tail of about 10 nA, followed by an lvt NMOS with a 2 nA load. The bias grows with the slew of the storage node:

- While vstore rises, CS (12.5 fF) draws its charging current through the diode MSD, and 16 copies add about 130 nA to the tail and 8 copies about 90 nA to the second-stage load. The rise line is referenced to gnd on purpose, so the copies turn off while vstore is still or falling.
- While vstore falls, CF (39 fF) pulls the source of the sensor MF down, and 14 copies of its current, about 270 nA at 0.5 V/us, are added to the tail.
- MCL holds out1 near 0.45 V in the below state, just above the MC1 threshold, so the rising decision swings about 0.1 V.

Nothing is drawn from the boosts while the node is still, so the quiescent bench at tt went from 174.3 nA to 144.6 nA. The cost is charge during a ramp: at 0.5 V/us the rise boost draws about 220 nA from the storage node. The charge it takes scales with the voltage swept, not the ramp rate, and from 0.5 V to Ua it is about 0.4 pC, 2.4 % of the cold-start charge, as much as 400 fF on the storage node.

| Run (schematic) | Rise delay | Fall delay |
|---|---|---|
| monitor_fast, tt | 0.127 us | 0.116 us |
| monitor_fast, ss_cold | 0.236 us | 0.136 us |
| monitor_fast, ff_hot | 0.145 us | 0.115 us |
| monitor_fast, tt, 30 samples | 0.029 us to 0.816 us | 0.001 us to 0.237 us |

At ss_cold vref is still about 12 % high on the fast ramp, so the tap crosses it only at 1.80 V, where the ramp stops and the rise boost with it. The rise at ss_cold stays open until vref follows the ramp. The same holds for most of the slow mismatch samples at tt: in five of the six slowest rises vref kept the tap below it until 1.69 V to 1.80 V, near the top of the ramp.

In top_start at tt (-10 dBm) the tap crossed vref at 4.16 us with the node at 1.50 V, and en rose at 4.36 us at 1.56 V, 0.19 us later. The first cut enabled at 4.82 us and 1.72 V. The node rises at about 0.34 V/us there, so the rise boost is about two thirds of its value on monitor_fast. The node reached 1.50 V at 4.17 us against 4.13 us with the first cut, mostly from the charge the rise boost takes, and main_cold_start still misses 4.0 us by 0.36 us.

In the service bench at tt the release came 0.70 us after the tap crossed vref (tap crossing at 1.22 V, en falling through half the storage node at 0.95 V), against 0.12 us on monitor_fast. While the node charges, CF holds the source of MF at about 0.39 V through MFB, and after a rise it takes about 0.7 us of falling before MF conducts. monitor_fast holds the node for 2 us before the fall, which hides this. The lowest node in the service bench rose from 0.68 V to 0.91 V and still misses the 1.1 V floor. An lvt MF wakes sooner (release at 1.04 V, lowest node 0.99 V), but with 30 samples at tt on monitor_fast it failed to release in 4 runs, so MF stays a regular device. A gate bias for MF that tracks the level MFB leaves behind would remove the dead time, and is not built yet.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch configurations made while the cell stood as described, not from the sign-off run.
