# Clamp slew path with a bleed biased from ib

## What failed

To take the slew path's coupling capacitor down to 35 fF to 77 fF, we replaced the poly bleed R1 by an nfet mirror of the clamp's ib line on ov_gate. Below its current the mirror holds ov_gate at a few millivolts, and above it ov_gate integrates, so the rate threshold is sharp. A switch, driven by a node that a 2x2 um MIM coupled to vstore, held ov_gate low until the bias woke.

The runs used a scratch deck with bias, vref and clamp fed by a Norton stand-in of the multiplier (20.2 uA at -2 dBm and 5.17 uA at -10 dBm, less 0.45 uS, into 12.9 pF), at tt. The shunt M19 was then W 10 um with a 3x3 um Miller capacitor. With the coupled switch and a threshold of 0.67 V/us, the -2 dBm start peaked at 2.66 V. In the -10 dBm start ov_gate reached 0.45 V at 0.6 V of vstore, and M25 took 0.4 uA of charging current.

With the switch replaced by an ideal one that opens when ib appears, as a check of the bleed alone:

| Rate threshold | -2 dBm start, peak | -10 dBm start, ov_gate before 1.5 V |
|---|---|---|
| 0.67 V/us | 2.59 V | 0.32 V |
| 0.38 V/us | 2.04 V | 0.32 V |
| 0.17 V/us | 1.82 V | 0.39 V, and the clamp then held the node near 1.63 V |

The same deck with the cell as it stood before gave 1.94 V in the -2 dBm start.

## Cause

ib_clamp appears only when the bias wakes, at 0.67 V (tt) to 1.0 V (ss_cold) of vstore, so the path can start to integrate only from there. ov_gate then needs about 0.5 V of vstore rise before M25 takes much current, and ready with its vref kick follows soon after. Only a threshold below the cold start's own rate held the start. Before wake the coupled node reached the switch's threshold only at about 0.5 V of vstore, and ov_gate followed C11 until then.

## Fix

None with this bleed. The slew path keeps a poly bleed, which works from 0 V, and its RC has to stay near 0.5 us. The bleed biased from ib is worth another look once ready and vref settle earlier in a fast start.

Every figure in this note is from the schematic, in scratch ngspice decks run through `signoff sim` while the cell stood as described, not from the sign-off run.
