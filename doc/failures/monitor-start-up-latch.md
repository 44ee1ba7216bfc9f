# Monitor: enable latched high after a fast start

## What failed

In the quiescent bench at tt (storage node to 1.5 V in 1 us), en was already high in the phase that expects it low, so the bench printed no iq_na. With Ua above 1.5 V, en should stay low there.

## Cause

The first stage took about 1 us to charge its mirror node after the bias woke. While that node was low, the output side of the mirror had no pull-down, and the input device on that side pulled out1 high. That side was the one that reads "above Ua", so en rose as soon as ready did. The hysteresis then held it high.

## Fix

The input pair was swapped: vref drives the diode side of the mirror and the tap drives the output side. An unsettled first stage now reads "below Ua", and an inverter after the second stage restores the polarity. The quiescent bench now gives en at 0 V in the low phase and iq_na = 143 with the present clamp.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
