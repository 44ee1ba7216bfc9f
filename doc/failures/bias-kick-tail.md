# Bias: kick that leaves a tail in the reference input

## What failed

In the cold start stand-in (a scratch deck that charges 10.55 pF from a Norton fit of the multiplier at tt, scaled by ng for the other cases, with all four blocks on vstore) vref was still 17 mV high when vstore passed 1.45 V at tt (0.4070 V against 0.3898 V at DC), so en came at 1.549 V and 4.239 us. With 30 mismatch samples, sample 14 locked at tt and at ss_cold, with vstore stalled at 0.78 V and the bias drawing 1.8 uA.

## Cause

- MKR fed ib_ref for as long as zb was low, about 140 nA from 1.95 us to 2.45 us at tt, which is about 65 fC where 40 fC brings the ib node of vref to its final 0.44 V.
- MKS shorted the core resistor during the kick, so MN2 ran at about four times the current that R allows, and with MKP it pulled pg 0.1 V below its final level. When the kick ended, MP2 charged pg back and MO1 mirrored that current into ib_ref (63 nA at 2.7 us, 25 nA at 2.9 us, 15.6 nA at 3.2 us against 12.8 nA final). ib, and through it the whole chain, stayed overdriven for about 1 us.
- The same short gave the core a loop gain of four during the kick. With a weak supply, MKP then held pg near 0 V, and MI1 could not raise zb at 0.78 V, so the kick never ended.
- With an ideal current into ib (300 nA for 0.15 us, then 12.84 nA) and all else unchanged, en came at 1.515 V and 4.063 us with vref 0.3990 V at 1.45 V, so the shape of the current into ib_ref costs about 0.18 us.

## What was built

MKR charged ib_ref through CKR, a 9 um x 9 um MIM capacitor (about 0.17 pF) in series. The charge into ib_ref was bounded by CKR times the swing of kr, and the current fell from 140 nA to 50 nA within 0.5 us as kr approaches vstore. MKS was removed, so the resistor carried its own current during the kick and the core left the kick within about 0.05 V of its final pg. MKP stayed, because the core needs it on the 1 us ramp of ref_start. MK, the sense inverter, the ready delay and the vref cell were as before.

| Stand-in, schematic, no samples | before | after |
|---|---|---|
| First enable, tt | 4.239 us, 1.549 V | 4.164 us, 1.541 V |
| vstore at 1.49 V, tt | 4.059 us | 4.005 us |
| vref at vstore = 1.45 V, tt | 0.4070 V | 0.4040 V |
| qb and qr, tt | 0.47 pC, 0.38 pC | 0.39 pC, 0.25 pC |
| First enable, tt with ng = 0.5 | 8.391 us, 1.493 V | 8.259 us, 1.492 V |
| First enable, ss_cold with ng = 0.67 | 6.005 us, 1.495 V | 5.969 us, 1.491 V |
| First enable, ff_hot with ng = 1.1 | 3.987 us, 1.567 V | 3.927 us, 1.564 V |
| vref at 1.45 V, ss_cold / ff_hot | 0.3891 / 0.4052 V | 0.3813 / 0.4044 V |

At DC with vstore = 1.45 V, vref is 0.3898 V at tt, 0.3873 V at ss_cold and 0.3929 V at ff_hot.

With 30 mismatch samples every run of the stand-in reaches 1.49 V at tt, ss_cold (ng = 0.67) and ff_hot (ng = 1.1). The first enable spans 1.437 V to 1.647 V at tt, 1.253 V to 1.607 V at ss_cold and 1.466 V to 1.644 V at ff_hot. At ss_cold only sample 6 enables below 1.40 V. The mismatch draws differ from those of the old cell, so the samples cannot be compared one by one.

| ref_start, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_settle_us before | 2.395 | 3.165 | 2.143 |
| t_settle_us after | 2.278 | 3.021 | 2.127 |
| t_ready_us before | 0.275 | 0.732 | 0.252 |
| t_ready_us after | 0.267 | 0.532 | 0.243 |

The quiescent bench gives 150.45 nA at tt as before. vref_spread (30 samples) prints 0.3729 V to 0.3995 V at tt and 0.3672 V to 0.3939 V at ss_cold, the same as before. The monitor bench (30 samples) gives ua from 1.373 V to 1.549 V at tt and from 1.323 V to 1.502 V at ss_cold, also unchanged.

## Not kept

The change was taken out again, because without MKS the reference starts low at ss_cold. On the fast ramp of monitor_fast at ss_cold the tap crossed a vref still recovering from the kick at vstore 1.193 V, and en followed 0.513 us later at 1.447 V, against 0.15 us for decision_rise (0.033 us without the change). In service at ss_cold en rose at 1.395 V and was released at 0.869 V, and the node fell to 0.833 V (0.998 V without the change). MKS removed with MKR as before gave the same (0.512 us, 1.382 V, 0.820 V), and CKR at 12 um and 15 um did not help (0.504 us and 0.507 us), so the short of the resistor is what the reference needs at ss_cold. With the whole harvester at tt the change brought the first enable to 3.941 us (top_start, schematic, with the match tuned at 1.1 V held and the monitor's 2 um2 input pair of monitor-cold-start-charge.md), so it is the step that the 4 us row still lacks. A kick that leaves the core on its final current needs a start-up that ends on the PMOS side of the core and a ready that looks at vref (design review R1).

Every figure in this section is from runs of `signoff sim` on the sign-off benches, schematic, nominal.

## What was tried

Stand-in at tt unless noted, schematic, no samples, with CKR in place of the direct MKR.

| Change | vref at 1.45 V | First enable | ref_start t_settle_us, tt / ss_cold / ff_hot |
|---|---|---|---|
| MKP and MKS kept | 0.4070 V | 4.206 us | 2.395 / 3.165 / 2.143 |
| MKS removed (this fix) | 0.4040 V | 4.164 us | 2.278 / 3.021 / 2.127 |
| MKP and MKS removed | 0.3989 V | 4.125 us | 3.853 / 7.383 / 1.979 |
| MKS removed, MKP in series with an L = 4 um device | 0.3972 V | 4.114 us | 3.795 / 4.694 / 3.013 |
| MKS removed, MKP with its source on na | 0.3991 V | 4.130 us | 3.789 / 7.637 / 1.964 |
| MKS removed, MKP in series with an lvt device gated by z | 0.3287 V | 3.993 us, 1.517 V | 2.495 / 9.388 / 2.309 |
| MKS removed, MI1 at L = 3 um | 0.4057 V | 4.148 us, early at ss_cold (1.285 V) | 2.306 / 3.076 / 2.120 |
| MKS removed, CKR 5 um x 5 um | 0.1752 V, reference not started | 3.489 us, 1.330 V | not run |
| MKS removed, CKR 7 um x 7 um | 0.4038 V | 4.112 us, early at ss_cold (1.307 V) | not run |
| MKR through a native on na in place of CKR, MKP and MKS removed, MK2 and MK3 draining into pf | 0.3999 V | 4.085 us, vref 0.330 V at ss_cold | not run |
| MKS removed, CKR 8 um x 8 um, MK2 and MK3 draining into pf | 0.4055 V | 4.140 us | not run |

- Without MKP the core lands well on the slow ramp of the stand-in, but on the 1 us ramp of ref_start the kick ends after about 0.15 us, before MN2 has pulled pg down. The core then sits at 2 nA to 3 nA while vstore still rises, and at ss_cold it takes several microseconds to come up.
- CKR between 8 um and 11 um gives the same vref at 1.45 V at tt within 0.3 mV. Under 8 um the reference does not start at some corners, because pf (about 180 fF of feed gates) must be pulled about 0.47 V under vstore by ML1, and ML1 only carries enough current while ib is overdriven.

## Still open

- vref at 1.45 V at tt is 0.4040 V, 5 mV above the 0.399 V of the ideal pulse. The rest of the error comes from the vref chain itself, which overshoots after the pull on pf, and from MKP, which still leaves pg about 0.05 V below its final level at the end of the kick on the slow ramp.
- A core that lands at its final current on both ramps needs a kick that ends on the PMOS side running, not on na, which MK itself raises.
- MKP still sets how close the kick comes to a lock. With MKP at L = 8 um the stand-in stalls at tt for about 0.7 us and the bias takes 1.65 pC, and at L = 4 um it never reaches 1.49 V at tt or ss_cold. At L = 16 um all 90 samples above finish, so the margin is about a factor of two in MKP current.
- ready still does not look at vref. At ss_cold the nominal stand-in raises ready at 4.40 us with vref at 0.17 V, and one sample of 30 enables at 1.253 V.

Every figure in this note is from the schematic, in runs of `signoff sim` on the project's benches or on scratch decks made while the cell stood as described, not from the sign-off run.
