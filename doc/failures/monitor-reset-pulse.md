# Monitor: en pulse when ready rises

## What failed

In the service bench at tt (schematic, RF off) en rose through 0.6 V when ready rose, at 2.66 us, and fell again at 2.74 us with the storage node at 1.40 V, well below Ua.

## Cause

ready released out2 while the first stage was still starved on the ramp, so out1 sat low, which reads as above Ua. The second-stage load pulled out2 high, and the second-stage boost that en switched on held it there until out1 finally rose.

## Fix

- MQ ties out1 to the tail until ready, which is the level that reads as below Ua. The first stage therefore leaves reset in the below state and can only leave it when the tap passes vref.
- The second stage has no boost driven by en any more, so a wrong state of out2 is not latched.

In the service bench at tt en stays below 5 mV when ready rises near 2.5 us (1.32 V) and first rises at 3.07 us with the storage node at 1.60 V, 0.13 us after the tap crosses vref. The first cut in the same run pulsed from 2.66 us to 2.74 us.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch configurations made while the cell stood as described, not from the sign-off run.
