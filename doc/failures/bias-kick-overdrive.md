# Bias: start-up kick that overdrives the reference

## What failed

In the cold start the reference is still several percent high when the storage node reaches Ua, so en comes late at tt and ff_hot. The bias and the reference also take 1.23 pC up to 1.49 V at tt, where their quiescent draw would need about 0.5 pC. On slower charging, and at ss_cold, en rises far below Ua.

The figures come from a scratch deck that charges 10.55 pF from a Norton stand-in of the multiplier, fitted at tt and scaled (ng) by 0.67 for ss_cold, 1.1 for ff_hot and 0.5 for a slow charge, with all four blocks in place (schematic, no mismatch samples). vref is compared with 0.3905 V.

| Cold start stand-in, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| First enable | 4.34 us, 1.540 V | 4.82 us, 1.195 V | 4.10 us, 1.569 V |
| ready | 2.89 us, 1.07 V | 4.63 us, 1.16 V | 1.98 us, 0.82 V |
| vref at 1.35 V | +7.7 % | +12.2 % | +4.3 % |
| vref at 1.45 V | +4.2 % | +2.6 % | +2.8 % |
| Charge of bias and vref up to 1.49 V | 1.23 pC | 0.98 pC | 1.38 pC |
| First enable, ng = 0.5 | 0.902 V | 1.114 V | 1.545 V |

## Cause

The late enables come from the reference, the early ones do not.

- ib_ref peaks at 152 nA at tt, about 11 times its final value. Nearly all of it comes from MKR, which stays on for the whole kick (about 0.9 us at ss_cold). With ib_ref at 0.49 V to 0.54 V the followers carry many units and the feeds follow them. At tt c2 and c3 reach 78 mV and 113 mV above their final values and come down on one or two units of current, and vref on one sink unit into about 150 fF.
- The overdrive is what starts the reference at all. The feed line pf carries about 180 fF of PMOS gates (three devices of W = 0.84 um, L = 8 um) that must be pulled 0.47 V below vstore by ML1. At one or two units this takes microseconds, and until then the feeds do not lift c2 and c3.
- When ready rises, the clamp and the monitor switch on their input-pair tails and lift vref through the gate capacitance. With ready moved to 1.44 V at tt (CY 14 um x 14 um) vref rose from 0.404 V to 0.458 V within 0.2 us.
- With vref replaced by an ideal 0.39 V source in the same deck, en still rises at 1.194 V (ss_cold), 0.902 V (tt, ng = 0.5) and 1.113 V (ss_cold, ng = 0.5), 0.18 us to 0.34 us after ready, with ib_mon within 5 % of its final value or above it. These early enables are the monitor's response to a release at low vstore, and a ready that waits for vref would not remove them. At ss_cold they stopped in our runs only once ready came at 1.32 V or more, which ref_start cannot give, because it ramps to 1.1 V there.
- With the ideal source the first enable at tt is 4.16 us at 1.481 V, and at ff_hot 3.96 us at 1.518 V. A perfect reference would therefore gain 0.18 us at tt.
- Of the 0.83 pC that the bias takes at tt, 0.54 pC flows between 2.0 us and 3.0 us, during the kick, at about 550 nA. After ready the bias still draws 150 nA to 210 nA while vstore rises, and 45 nA to 63 nA once it is flat, so about 100 nA goes into nodes that follow vstore.

## What was tried

None of the changes below was kept. Each was run on the stand-in at the corners shown.

| Change | First enable, tt | ss_cold | ff_hot | Charge at tt |
|---|---|---|---|---|
| None | 1.540 V | 1.195 V | 1.569 V | 1.23 pC |
| MKR removed | 1.091 V | 1.195 V | 1.436 V | 0.65 pC |
| MKR at L = 16 um | 1.541 V | 1.507 V | 1.574 V | 2.29 pC |
| MKP as two or four L = 16 um devices in series | 1.090 V | 1.197 V | 1.563 V | 1.06 pC |
| Self-limited ib_ref precharge in place of MKR | 1.089 V | 1.196 V | 1.559 V | 0.78 pC |
| A full-unit version of it in series with MKR | 1.676 V | 1.206 V | 1.573 V | 0.76 pC |
| Self-limited pull-down on pf, with MKR | 1.553 V | 1.196 V | 1.579 V | 1.24 pC |
| Feeds at W = 0.42 um, L = 4 um | 1.530 V | 1.194 V | 1.570 V | 1.24 pC |
| Output sink of two units, ML3 at twice the width | 1.552 V | 1.194 V | 1.576 V | 1.29 pC |
| MI1 at L = 2 um (shorter kick) | 1.264 V | 2.356 V | 1.556 V | 0.61 pC |
| CY 12.5 um x 12.5 um | 1.626 V | 1.629 V | 1.567 V | not taken |

- Without MKR, ib_ref needs about 8 us to come up on MO1 alone at ss_cold. Until the sinks conduct nothing holds vref, and the receivers push it up to 0.73 V. vref was back at 0.389 V at 11 us, so this is a slow start, not a second operating point.
- The self-limited precharge (a half-unit PMOS copy of pg against an MH1-sized NMOS on ib_ref, driving an lvt switch from vstore) brings ib_ref to 0.463 V at tt and settles it at 0.444 V within 0.25 us. The stack then stalls on pf, as above, for about 1 us.
- The smaller feeds cut the pf capacitance by four and the error at 1.35 V, tt, from 7.7 % to 5.2 %, but they double the feed mismatch that already dominates vref_spread.
- CY 12.5 um x 12.5 um removes every early enable in the six cases (1.495 V to 1.629 V), but the first enable at tt moves to 4.72 us and ready at ff_hot comes 0.71 us later in the deck. ready_delay holds at ff_hot today with 13 ns to spare (ref_start, schematic), so it would fail.

## Still open

- The early enables need the monitor to hold en low while vstore is too low for its input pair, or a release that does not depend on vstore at ss_cold.
- A start-up of the reference that does not rest on the overdrive needs a precharge of pf, c2 and c3 that turns off just below their final values, together with the self-limited ib_ref precharge. Every node runs on one or two units, so any overshoot at 1.1 V is still several percent at 1.35 V.
- The lift of vref when the receivers leave reset has to be checked on the clamp and monitor side.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch decks made while the cells stood as on the main branch or with the one change named, not from the sign-off run.
