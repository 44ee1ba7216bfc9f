# Bias: core lost under mismatch

## What failed

With 30 mismatch samples, sample 23 of the monitor bench failed at tt and at ss_cold. At tt en never fell again after Ua, and at ss_cold it never rose after 0.8 V, so the row had no value. In that sample vref sagged from 0.37 V to 0.29 V while en was high and kept drifting at a fixed storage level.

## Cause

The core used K = 2, so its operating point rests on only n UT ln 2, about 23 mV, across the resistor. The core devices are small (MN1 W = 1 um, L = 1 um and the mirror PMOS at 0.42 um2), and a combined threshold mismatch of 15 mV to 20 mV leaves almost no operating point. The core then runs at a fraction of its current and drifts with the storage node.

## Fix

MN2 is W = 4 um, so K = 4 and 47 mV sits across the resistor. The resistor stays at two segments to keep its RC small, so the core runs at about 15 nA at tt. ib_clamp and ib_mon are taken at about half of that (L = 2 um) to hold the quiescent current at 143 nA.

Note that the sample was found only in signoff's own runs. ngspice started without signoff's start-up file (ngbehavior=hsa) gave a different result for the same deck and seed.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
