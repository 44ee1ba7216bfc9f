# Bias: start-up that did not fire at ss_cold

## What failed

In ref_start at ss_cold two start-up versions left the core at about 0.5 nA to 1 nA for several microseconds. The core only reached its 6 nA after 5 us to 7 us, so t_settle_us went to 9 us and more.

- In the first version the sense node was charged by a PMOS copy of the core. During the ramp pg lags vstore, so that copy conducts early and the sense node rose before the core ran. The kick never turned on.
- In the second version the sense node z compared a PMOS copy with an NMOS copy, which is the right test, but z only reached 0.45 V at 1.1 V. The inverter after it (pfet_01v8 W = 0.42 um, L = 1 um against an lvt nfet) tripped higher than that at 0 C.

## Cause

At ss_cold the core currents during the ramp are below 1 nA, so every sense node moves slowly, and the trip points of ordinary inverters sit near half of a 1.1 V supply.

## Fix

The inverter on z has a weak pull-up (pfet_01v8, L = 4 um) and an lvt pull-down, so it trips near 0.35 V. The start-up now fires at 0.7 us to 0.8 us at ss_cold. L = 8 um made the trip lower still, but zb then rose so slowly that the kick lasted 0.3 us too long and ready came 0.59 us after wake-up.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
