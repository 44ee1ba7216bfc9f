# Monitor: dead time of the fall sensor

## What failed

The service bench (RF off, 6 uA charge, test load, schematic) gave a lowest storage node of 0.976 V at tt, 0.918 V at ss_cold and 1.033 V at ff_hot, against the 1.1 V floor. At tt the release came 0.65 us after the tap crossed vref. monitor_fast gave a falling delay of 0.307 us at ss_cold.

## Cause

CF couples the storage node into the fall node, and MFB clamps that node from above. While the node rises, the charging current of CF (about 20 nA) flows through MFB and holds the fall node at 0.5 V. MF only conducts once the fall node is back near gnd, so after a rise the storage node has to fall by about 0.5 V before the fall boost starts. In the service bench that took 0.7 us, and the crossing came in the middle of it.

## Fix

- MFB is an nfet_01v8_lvt of W 2 um, L 0.5 um. It carries the same rise current at 0.35 V, and the node decays to 0.25 V before the release.
- MF is two units of MB1 (W 0.84 um), so it carries ib_mon with its source about 30 mV above gnd.

At rest the fall copies stay below a nanoamp, and iq at tt did not move.

| Run (schematic) | Before | After |
|---|---|---|
| service, tt, lowest node | 0.976 V | 1.092 V |
| service, ss_cold, lowest node | 0.918 V | 1.077 V |
| service, ff_hot, lowest node | 1.033 V | 1.103 V |
| service, tt, release after the tap crossing | 0.65 us | 0.29 us |
| monitor_fast, tt / ss_cold / ff_hot, falling delay | 0.169 / 0.307 / 0.144 us | 0.107 / 0.101 / 0.148 us |

service_floor still misses by 8 mV at tt and 23 mV at ss_cold.

A stronger MF (four units) raised the service floor at tt to 1.108 V, but on monitor_fast at tt the falling delay grew to 0.17 us. The fall boost then comes on as a step, the tail rises by 0.2 V and kicks vref up through the gate capacitance of MI1. The tap almost crossed the kicked vref, out1 rose to 0.41 V and fell back as vref recovered, and the real release came only 0.4 us later. Two units keep the step small enough.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch configurations made while the cell stood as described, not from the sign-off run.
