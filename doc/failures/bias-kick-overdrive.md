# Bias: start-up kick that overdrives the reference

## What failed

In the cold start the reference is still several percent high when the storage node reaches Ua, so en comes late at tt and ff_hot. At ss_cold en comes early, at 1.195 V, while vref is 11 % above its settled value. The bias and the reference also take 1.23 pC up to 1.49 V at tt, where their quiescent draw would need about 0.5 pC.

The figures come from a scratch deck that charges 10.55 pF from a Norton stand-in of the multiplier, fitted at tt and scaled by 0.67 for ss_cold and 1.1 for ff_hot, with all four blocks in place (schematic, no mismatch samples). vref is compared with 0.391 V, its value at 7 us.

| Cold start stand-in, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| First enable | 4.34 us, 1.540 V | 4.82 us, 1.195 V | 4.10 us, 1.569 V |
| ready | 2.89 us, 1.07 V | 4.63 us, 1.16 V | 1.98 us, 0.82 V |
| vref at ready | +15.2 % | +11.0 % | -14.6 % |
| vref at 1.35 V | +7.7 % | +12.2 % | +4.3 % |
| vref at 1.45 V | +4.2 % | +2.6 % | +2.8 % |
| Charge of bias and vref up to 1.49 V | 1.23 pC | 0.98 pC | 1.38 pC |

## Cause

- The ib_ref current peaks at 152 nA at tt, about 11 times its final value. Nearly all of it comes from MKR, which stays on for the whole kick (about 0.9 us at ss_cold). With MKR removed the peak is 19 nA.
- With ib_ref at 0.49 V to 0.54 V the followers of the reference carry many units and the feeds follow them. At tt c2 and c3 reach 78 mV and 113 mV above their final values. Each node then comes down on one or two units of current, and vref on one sink unit into about 150 fF.
- At ss_cold en does not rise because vref is low. vref is at 0.43 V to 0.47 V between ready, at 1.16 V, and en 0.19 us later.
- When ready rises, the clamp and the monitor leave reset and lift vref. With CY enlarged to 14 um x 14 um, ready came at 1.44 V at tt and vref rose from 0.404 V to 0.458 V within 0.2 us. The bias drew up to 2.7 uA around the same edge.

## What was tried

None of the changes below was kept. Each was run on the stand-in at three corners.

| Change | tt first enable | ss_cold | ff_hot | Charge at tt |
|---|---|---|---|---|
| None | 1.540 V | 1.195 V | 1.569 V | 1.23 pC |
| MKR removed | 1.091 V | 1.195 V | 1.436 V | 0.65 pC |
| MKR at L = 16 um | 1.541 V | 1.507 V | 1.574 V | 2.29 pC |
| ib_ref precharge that stops once an MH1-sized NMOS beats a half-unit PMOS copy, in place of MKR | 1.089 V | 1.196 V | 1.559 V | 0.78 pC |
| The same precharge in series with MKR | 1.676 V | 1.206 V | 1.573 V | 0.76 pC |
| CY 11.3 um x 11.3 um | 1.599 V | 1.404 V | 1.567 V | 1.63 pC |
| CY 14 um x 14 um | 1.664 V | no enable within 7 us | 1.565 V | 1.97 pC |
| MR3 and MR4 at L = 1 um | 1.541 V | 1.203 V | 1.570 V | 1.24 pC |

Without MKR, ib_ref needs about 8 us to come up on MO1 alone at ss_cold. Until the sinks conduct nothing holds vref, and the receivers push it up to 0.73 V. This is a slow start-up, not a second operating point. vref was back at 0.389 V at 11 us.

The self-limited precharge brings ib_ref to 0.463 V at tt and settles it at 0.444 V within 0.25 us, and the charge falls to 0.78 pC. The stack then stalls. The traces show MK2 holding c2 near 0.47 V to 0.50 V for about 1 us, and we read it as follows. MK2 supplies the MH2 current that the s1 sinks draw, so ML1 carries almost nothing, and the feeds, which copy ML1, stay off. At present only the overdrive from MKR gets the stack past this stall.

## Still open

- The cells keep their ports, so ready cannot look at vref itself and is timed from the end of the kick. ready rises at 2.89 us (tt), 4.63 us (ss_cold) and 1.98 us (ff_hot), while vref last leaves 2 % of its value at 1.49 V only at 3.94 us, 5.86 us and 3.44 us, so the delay does not cover the recovery. Lengthening it alone moved the enable up or stopped it at ss_cold (table above).
- A lasting fix needs a start-up of the reference that does not rest on the overdrive. One option is a precharge of c2 and c3 that turns off below their final values, so that ML1 takes the s1 sinks, together with the self-limited ib_ref precharge above.
- The lift of vref when the receivers leave reset (about 54 mV at tt, late ready) has to be checked on the clamp and monitor side.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch decks made while the cells stood as on the main branch, not from the sign-off run.
