# Bias: ready before vref has settled

## What failed

In top_start at tt (schematic, -10 dBm) ready rose at vstore = 0.7 V, fell again 0.2 us later when the start-up kick fired, and rose for good at 1.05 V. vref was then at 0.50 V and still falling from its start-up overshoot (0.54 V peak against 0.39 V), so the monitor saw a threshold that was moving and enabled early.

## Cause

The kick drives the core to about 7 times its final current for a few hundred nanoseconds, and the vref stack follows. The ready delay was set by a 4x copy of the core current into a few femtofarads, so ready came within 0.1 us of the kick, long before vref was back within 2 %.

## Fix

A 77 fF MIM capacitor on the delay node holds ready back. In ref_start (schematic) ready now comes 0.72 us after wake-up at tt and 1.13 us at ss_cold. The delay scales with the core current, so it follows the recovery of vref over the corners. The project row ready_delay (0.5 us after wake-up) is now missed and is listed in signoff/pending. A kick that does not overdrive the core would remove the overshoot itself, and is not built yet.
