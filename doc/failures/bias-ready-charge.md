# Bias: ready delay that costs charge in the cold start

## What failed

In the cold start stand-in (a scratch deck that charges 10.55 pF from a Norton fit of the multiplier at tt, scaled by ng for the other cases, with all four blocks on vstore) the bias took 0.83 pC up to vstore = 1.49 V at tt. About 0.34 pC of it went into the ready delay:

- During the kick MYE, MYD, RY1 and RY2 carried current into MYR, which clears y while kick is high, about 0.14 pC between 1.9 us and 3.1 us.
- Once ready was up, MRL held y, CY and the poly bodies of RY1 and RY2 at vstore. That is about 0.2 pF that follows vstore, about 70 nA while the node rises.

The cold start budget allows about 0.7 pC for all four blocks up to Ua, so this charge delays the first enable.

## Cause

The RC delay needed 3.6 Mohm of res_high_po and a 70 fF MIM capacitor to reach about 0.5 us, and both sat on a node that ends at vstore. The resistor bodies add more capacitance than CY.

## Fix

y is now charged by MYC, a PMOS copy on pg of about two units, through MYS, an lvt NMOS whose gate is zb. MYS is off while the kick runs, so the delay starts when the kick ends, and MYL still holds y low until the core runs. y carries only device and wire capacitance (about 15 fF), so the delay is set by the core current out of the kick. RY1, RY2, CY, MYE and MYD are removed. MYR, the ready inverters and the MRL latch are as before.

The core current is still several units above its final value when the kick ends, so ready now comes within about 0.1 us of the end of the kick at tt. vref is then about 15 % high, as it was at the old ready (0.457 V at tt).

| Stand-in, schematic, no samples | before | after |
|---|---|---|
| qb at tt | 0.83 pC | 0.47 pC |
| First enable at tt | 4.329 us, 1.544 V | 4.243 us, 1.547 V |
| vstore at 1.49 V, tt | 4.160 us | 4.067 us |
| ready at tt | 2.89 us | 2.78 us |
| vref at 1.45 V, tt | 0.4073 V | 0.4085 V |
| First enable at tt, ng = 0.5 | 8.648 us, 1.497 V | 8.437 us, 1.497 V |
| First enable at ss_cold, ng = 0.67 | 6.395 us, 1.545 V | 6.165 us, 1.528 V |
| First enable at ff_hot, ng = 1.1 | 4.099 us, 1.568 V | 4.007 us, 1.572 V |
| qb at tt ng = 0.5, ss_cold, ff_hot | 0.98, 0.75, 0.86 pC | 0.63, 0.36, 0.53 pC |

| ref_start, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_ready_us before | 0.662 | 1.535 | 0.487 |
| t_ready_us after | 0.275 | 0.732 | 0.252 |
| t_settle_us before | 2.419 | 3.291 | 2.051 |
| t_settle_us after | 2.395 | 3.165 | 2.143 |

The quiescent bench prints the same iq as before (150.45 nA at tt, 133.0 nA at ss_cold, 244.5 nA at ff_hot), and ib_clamp and ib_mon are unchanged.

## Still open

- ref_startup at ff_hot moves from 2.051 us to 2.143 us. ready now comes before the large lift of vref that the receivers gave at the old ready (vref at 0.90 V), and the clamp's dip of vstore then falls at a different point of vref's recovery. A dummy PMOS gate of 0.42 um x 1 um on pg moved the old cell to 2.074 us, so a little of it is the gate of MYC.
- qb at tt is 0.47 pC. Of the rest, about 0.22 pC flows during the kick (300 nA to 460 nA for 0.65 us at tt), mostly MKR into ib_ref, MK into na and MN2 through MC while MKS holds the resistor top at gnd, and about 0.14 pC after ready, most of it the standing draw of the cell and the core coming down from the kick.

- With 30 samples at ss_cold the monitor bench now gives ua from 1.323 V to 1.502 V, with 6 values under 1.35 V (lowest at sample 22), against 1.385 V to 1.546 V before. The nominal run is unchanged at 1.443 V. The mismatch draws follow the order of the instances, so removing RY1, RY2 and CY gives every later device in the bench new draws. With those three left in the netlist unconnected, the run matched the old one sample for sample (1.385 V lowest). The two sets of 30 have means of 1.462 V and 1.424 V and sigmas of 37 mV and 47 mV. ua at ss_cold therefore has about two sigma of margin, and a set of 30 samples misses the row close to half the time.

- In the stand-in with 30 mismatch samples, sample 14 does not reach 1.49 V by 7 us at tt or at ss_cold (ng = 0.67), and at tt the old cell fails on the same sample. At tt vstore stalls at 0.78 V while the bias draws 1.8 uA. kick is at 0.78 V, MKP holds pg at 0.035 V, and MI1 raises zb by only about 0.065 V/us. At ff_hot (ng = 1.1) all 30 samples finish, but the worst takes 1.74 pC and enables at 1.681 V. The kick needs a pull-up on zb that still works at 0.8 V, or a bound on how far MKP pulls pg.

- The whole harvester stalls too. In a 30-sample top_start run at tt (schematic, 2026-12-26, outside the sign-off run), vstore in sample 1 stands at 0.80 V to 0.84 V from 2 us to 6 us and en comes at 8.74 us. In sample 23 pg falls to 0.07 V and en comes at 5.82 us. Neither fix above is built yet.

## What was tried on the kick

None of these was kept. Stand-in and ref_start runs, schematic, with the ready delay above.

| Change | qb, tt | First enable, tt | vref at 1.45 V, tt / ss_cold | ref_start t_settle_us, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| None | 0.47 pC | 4.243 us | 0.4085 / 0.4006 V | 2.395 / 3.165 / 2.143 |
| MK gated by a fast inverter of z | 0.31 pC | 4.198 us | 0.4262 / 0.4596 V, no enable by 7 us at ss_cold | 2.323 / 3.004 / 2.146 |
| The same, with a dummy gate on zb to keep the kick length | 0.25 pC | 5.126 us, 1.866 V | 0.5757 / 0.4007 V | 5.717 / 11.52 / 7.193 |
| MKS removed | 0.41 pC | 4.196 us | 0.4066 / 0.4142 V | 2.278 / 3.020 / 2.128 |
| MKS at L = 2 um | 0.43 pC | 4.213 us | 0.4077 / 0.4087 V | 2.372 / 3.125 / 2.139 |

- With MK gated by z, the injection stops as soon as the NMOS copy wins, and the core leaves its overdrive early. The reference then starts on less ib_ref and stays high, so the reference's start rests on the core's overdrive as well as on MKR.
- Removing MKS is better at tt for every ng from 0.8 to 1.2, but vref at 1.45 V is higher at ss_cold (0.4274 V against 0.4058 V at ng = 0.75).
- With MK at L = 12 um or 16 um the kick never ends at tt, with the old ready delay as well. In the run with the new one, vstore stalls at 0.79 V while the bias draws about 1.9 uA. kick is fully up, MKP holds pg at 0.04 V, and MI1 (pfet_01v8, 0.79 V of Vsg) raises zb by only about 0.03 V/us. MK at L = 8 um is thus within a factor of 1.5 of a start-up that locks when the source is weak.

Every figure in this note is from the schematic, in runs of `signoff sim` on the project's benches or on scratch decks made while the cell stood as described, not from the sign-off run.
