# Clamp charge in a cold start

## What failed

The cold start at tt, -10 dBm, must reach its first enable within 4 us, and the budget for all blocks together is 0.3 pF effective on vstore. The clamp alone took about 0.85 pF. The clamp_charge bench ramps vstore from 0 V at 0.35 V/us with the bias and vref cells in place and reads the clamp's supply current up to 1.5 V. The same ramp ten times slower gives the DC part at each level, which is taken out.

Parts removed one at a time in a scratch copy of that ramp (tt, schematic):

| Part | Charge on vstore |
|---|---|
| Divider capacitors C1 to C9, 10x10 um units | 324 fF |
| Slew path: C11 14x14 um, R1, and the current that M25 and M21 take | about 360 fF to 450 fF |
| Miller capacitor C10 | 49 fF |
| Shunt M19, drain junction and overlap | 46 fF |

## Cause

The divider units were far larger than the tap's own few femtofarads need. The slew path separates a cold start (0.35 V/us to 0.5 V/us) from a -2 dBm start (1.5 V/us) only through R1 C11, because M25 and M21 need about 0.25 V more on ov_gate between the two rates. That sets R1 C11 near 0.5 us. Every bit of C11's current is charge taken from the cold start, so C11 can only shrink as far as the bleed can grow. A poly bleed longer than a few millimetres loads ov_gate with its own substrate capacitance (about 0.14 fF/um), and a bleed biased from ib comes too late (see the note on the bias-fed bleed).

## Fix

- Divider units are 6x6 um with a 1x1 um trim (see the note on the lifted tap).
- C11 is 11x11 um, and the bleed is R1 and R2 of 1200 um each (2.7 Mohm), with their substrate load as the wire loads C15 and C16.
- M25 is W 10 um and M21 an nfet_01v8 of W 20 um, so ov_gate carries less gate and follows C11 more closely.
- M19 and C10 stay as they were. A 3x3 um Miller capacitor or a W 30 um shunt let the first approach at -10 dBm overshoot and then pull the node down to below 1.5 V at ss_cold in a scratch deck with a Norton stand-in of the multiplier.

| Corner | clamp_charge ceff_ff before | after | Shunt gate at 1.5 V, after |
|---|---|---|---|
| tt | 843 fF | 442 fF | 0.29 V |
| ss_cold | 928 fF | 492 fF | 0.35 V |
| ff_hot | 830 fF | 445 fF | 0.33 V |

The shunt gate reaches the same level before 1.5 V as before the change. The clamp still misses its share of the budget (150 fF) by about 290 fF at tt, and C11 holds about 250 fF of that. The slew path can only give it up once ready and vref hold in a -2 dBm start, so that the main loop catches the node by itself.

The other rows of the cell after the change (schematic):

| Bench | tt | ss_cold | ff_hot | Before |
|---|---|---|---|---|
| clamp_draw, 30 samples, idraw_na | 25.7 nA | 19.7 nA | 59.2 nA | 59.4 nA at ff_hot |
| clamp_sink, sink_ratio | 353 | 573 | 115 | 289 at tt |
| clamp_loop pm_deg, -10 and -2 dBm | 99.2, 108.5 | 96.3, 106.4 | 103.2, 112.1 | 97.2, 107.4 at tt |
| clamp_loop step_overshoot_pct | 1.24 | 0.06 | 4.6 | 0.39 at tt |
| overload, -2 dBm start | 1.920 V | 2.089 V | 1.862 V | 1.934 V, 2.103 V, 1.930 V |
| overload, -10 to -2 dBm step | 1.773 V | 1.893 V | 1.833 V | 1.785 V, 2.127 V, 1.837 V |

The overload figures after the change at tt come from the overload bench, all others from the bench split into its two cases, which starts and steps the same way. clamp_sink and clamp_loop were run before the change at tt only.

Every figure in this note is from the schematic, in runs of `signoff sim` made while the cell stood as described, not from the sign-off run.
