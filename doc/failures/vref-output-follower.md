# Vref: flipped output follower (tried, not kept)

## What failed

In the cold start the clamp and the monitor push a few nanoamps into vref through the gates of their input pairs, whose wells ride on the tails. The output follower ML3 sinks only its one unit (about 13 nA) through MS3, so every nanoamp pushed in lowers the ML3 current and lifts vref. In the cold-start stand-in (Norton source fitted to the multiplier at tt into 10.55 pF, all four blocks, `signoff sim`, schematic, cells as on main before the kick change) the clamp pushed 3.2 nA and the monitor 5.6 nA at vstore 1.35 V, and feeding the receivers from a copy of vref instead moved vref at 1.45 V from 0.4073 V to 0.4010 V.

## What was tried

We replaced MC3 and MS3 by a flipped voltage follower: MF4, a copy of the feeds on pf, fixes the ML3 current, and MSH (nfet_01v8, W 0.42 um, L 4 um) shunts vref to gnd with its gate on the ML3 drain x3, so the loop takes whatever the receivers push in. DC vref moved by less than 2 mV (0.3894 V at tt, 0.3876 V at ss_cold, 0.3912 V at ff_hot, vstore 1.5 V), and x3 sat 0.07 V (ff_hot) to 0.18 V (ss_cold) above vref.

| Stand-in, schematic | Before | Flipped follower |
|---|---|---|
| vref at vstore 1.45 V, tt | 0.4073 V | 0.3995 V |
| First enable, tt | 4.329 us at 1.544 V | 4.273 us at 1.524 V |
| First enable, ss_cold (source x 0.67) | 1.545 V | 1.511 V |
| First enable, ff_hot (source x 1.1) | 1.568 V | 1.543 V |

The loop is not stable on nanoamps. Its dominant pole is x3, with only device capacitance, and the second pole is vref with about 150 fF of receiver gates at gm of ML3 (about 0.36 uS), so the crossover lies far above the output pole. A copy of ref_start (vstore 0 V to 1.5 V in 1 us, clamp and monitor attached) rang for about 2 us:

| ref_start copy, t_settle_us | tt | ss_cold | ff_hot |
|---|---|---|---|
| Before | 2.42 | 3.29 | 2.05 |
| Flipped follower | 3.37 | 3.26 | 3.04 |
| With 150 fF from x3 to gnd | 2.70 | 2.84 | 2.80 |
| With 20 fF, 50 fF or 100 fF from x3 to vref | 3.47, 3.52, 4.24 (tt) | not run | not run |
| With an ideal 13 nA source in place of MF4 | 3.26 (tt) | not run | not run |

With 150 fF at x3 the loop settles, but it becomes too slow to follow the cold start, and vref at vstore 1.45 V rose to 0.444 V at tt and fell to 0.315 V at ss_cold in the stand-in. The ring stays with an ideal current source, so it is the loop itself and not the coupling of x3 into pf.

## Where it stands

The output stage stays a source follower with one sink unit. The push into vref was cut at its source instead: the clamp's tail now runs from wake-up (clamp-tail-switch.md), which removes the step at ready, and the rest of the error at Ua comes from the kick (bias-kick-tail.md).

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch decks made while the cells stood as described, not from the sign-off run.
