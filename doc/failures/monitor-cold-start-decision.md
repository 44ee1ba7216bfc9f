# Monitor: rising decision and charge in the cold start

## What failed

In the whole harvester from 0 V at tt (-10 dBm, tag load, schematic) the tap crossed vref at 4.05 us with the storage node at 1.528 V, and en rose 0.177 us later at 1.588 V. top_start at tt gave t_enable_us = 4.253. The monitor drew 195 nA on average from the storage node between 0.8 V and the crossing, and 0.51 pC from 0 V to the crossing, about 2.5 % of the cold-start charge.

## How it was found

We replayed the cold start on the blocks alone: the storage node of the RF run, averaged over each RF period, drives bias, vref, the real clamp and the monitor through 1 kohm (scratch bench, no RF). It reproduced the RF run's vref within 0.3 mV and the rising delay within 0.5 ns, in 4 s instead of 3.5 minutes. The RF ripple on vstore (7 mV peak to peak) therefore plays no part. With current probes in every branch the bench showed:

- At the crossing the tail carried about 105 nA, and out1 fell at 0.8 V/us from the MCL level. MC1 only dropped below the second-stage load 20 ns after the crossing.
- out2 then rose at about 5 V/us on 12 fF, so it needed 0.1 us to reach the trip point of the below inverter (0.6 V). The second stage set more than half of the delay.
- The 24 rise copies drew their current from 0.5 V of the storage node up, although out2 is held low until ready and nothing can be decided before.

monitor_fast does not show the cold start. Its neighbour load for the clamp is a PMOS gate with source and well on vstore, which drags vref up on a ramp (0.46 V at tt against 0.41 V with the real clamp at the same point), so the tap crosses vref only near the top of the ramp at 1.78 V, where the rise boost stops.

## Fix

- The copies of the rise sensor are fed through MSW, which is off until ready. Nothing is drawn from them below about 1.1 V.
- The second-stage load has 14 copies (was 8) and the tail 10 (was 16). With fewer tail copies the out1 node still falls fast enough, and out2 reaches the inverter trip sooner.
- C2 is 55 fF (W 5.25 um), which moves Ua down by 27 mV at tt. Each 10 mV of Ua is worth about 0.03 us of cold start.

| Run (schematic) | Before | After |
|---|---|---|
| whole harvester from 0 V, tt, -10 dBm, rise delay | 0.177 us | 0.121 us |
| whole harvester from 0 V, tt, -10 dBm, first enable | 4.224 us at 1.588 V | 4.095 us at 1.552 V |
| whole harvester from 0 V, tt, -10 dBm, mean monitor current from 0.8 V to the crossing | 195 nA (replay) | 153 nA |
| top_start, tt, t_enable_us / v_enable_v / v_low_v | 4.253 us / 1.587 V / 1.296 V | 4.122 us / 1.550 V / 1.287 V |
| cold-start replay, tt, rise delay | 0.177 us | 0.121 us |
| cold-start replay, tt, storage node at the crossing | 1.528 V | 1.510 V |
| cold-start replay, tt, mean current from 0.8 V to the crossing | 195 nA | 153 nA |
| cold-start replay, tt, charge from 0 V to the crossing | 0.51 pC | 0.39 pC |
| monitor_fast, tt / ss_cold / ff_hot, rise delay | 0.132 / 0.151 / 0.143 us | 0.052 / 0.117 / 0.068 us |
| monitor, tt / ss_cold / ff_hot, Ua | 1.518 / 1.474 / 1.494 V | 1.491 / 1.443 / 1.488 V |

With 30 samples the monitor bench gives:

| Monitor bench, schematic | Ua, 30 samples | early_en_v | Hysteresis, nominal |
|---|---|---|---|
| tt | 1.430 V to 1.607 V | 0.024 V to 0.063 V | 174 mV |
| ss_cold | 1.385 V to 1.546 V | 0.053 V to 0.071 V | 179 mV |
| ff_hot | 1.412 V to 1.618 V | 0.008 V to 0.045 V | 156 mV |

With Ua below 1.5 V the en-low state no longer exists at the 1.5 V hold of the quiescent bench, and the slow first ramp already raises en. The bench now counts the en-low phase only where en stays low in it, and otherwise takes the en-high phase alone. It gives iq_na = 149.7 at tt.

The whole-harvester rows are from a scratch copy of top_start that stops at 5 us and carries a 0 V source in the monitor's supply. main_cold_start still misses 4.0 us by 0.12 us at tt. The current on the ramp still misses the aim of 60 nA. Of the 153 nA about 14 nA charge the divider, 14 nA charge CF, 25 nA are standing bias and the rest is the rise boost after ready.

## Tried and dropped

All at tt on the cold-start replay and monitor_fast, schematic:

- A tail boost fed back from the winning side of the pair (a copy of the mirror node, or a fourth input device on vref), so that the tail grows only near the crossing. It cut the ramp current to 52 nA, but the sense diodes sat at a few nanoamps, far below their operating point, and took 0.3 us to catch up (delay 0.45 us to 0.66 us). The growing tail also kicked vref up by its gate capacitance, which moved the crossing up by 30 mV to 50 mV.
- C3 driven by out2 in place of en, as positive feedback onto the tap. The 6 fF it adds to out2 cost more than the feedback gave (0.237 us).
- A below inverter with an lvt pull-down and a weak pull-up, for a trip near 0.45 V. below then fell more slowly and the delay grew to 0.195 us.
- An input pair of W 4 um, L 2 um in place of W 2 um, L 4 um. No change in the delay.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch configurations made while the cell stood as described, not from the sign-off run.
