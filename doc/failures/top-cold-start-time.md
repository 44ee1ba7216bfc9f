# Cold start slower than 4 us at tt

## What failed

The first top_start run at tt (schematic, -10 dBm, tag load attached) reached the first enable at 4.42 us, against the 4 us of main_cold_start. vstore was 1.509 V at the enable, so Ua was where it should be and the node was charging too slowly.

## Cause

A transient with a 0 V source in each block's supply showed vstore rising at only 0.33 V/us to 0.41 V/us. The node carried more charge than Cst alone:

- the stage-8 hold capacitor (500 fF) sat on vstore beside the 10 pF storage capacitor, and added nothing but charge,
- the hold capacitors of h1 to h7 (500 fF each) stored about 1.1 pF of effective capacitance at their share of vstore,
- the clamp's capacitive divider drew about 230 nA to 280 nA while the node rose at 0.4 V/us, which is about 0.6 pF.

The blocks' own DC current (bias, vref, monitor) was 0.1 uA to 0.2 uA of the 4.5 uA to 5 uA that the multiplier delivered.

## Fix

Cst now serves as the stage-8 hold capacitor, and h1 to h7 have 250 fF hold capacitors. The ripple on each h_i stays below 8 mV (1.8 fC per RF period). With the multiplier alone into 0.7 pF of block load, the time to 1.5 V fell from 4.18 us to 3.94 us (scratch runs at tt). The match was retuned on the new netlist. mult at 1.65 V then gave 4.51 uA at tt and 3.00 uA at ss_cold.

The row is still missed. In the sign-off run the first enable at tt came at 4.82 us, because en now follows the tap about 0.4 us after it crosses vref (monitor-bias-lines-on-a-ramp.md). It stays in signoff/pending.
