# Clamp overdrive sense

For the cold catch (see the note on the clamp's slow start) we tried a small sense pair, M26 and M27, on the OTA tail. It compares the tap with vref against a 2 to 1 NMOS load (M28, M29), so sense_out rises only when the tap is well above vref. sense_out drives M31, whose current the PMOS mirror M32, M33 puts straight into the shunt gate. That version passes clamp_sink and clamp_loop at every corner but fails clamp_idle in one mismatch draw, so it was not taken into the cell, and the clamp stands as before. The sections below cover what failed on the way. Device names refer to the tried version.

## Boosting the OTA tail couples into vref

With the sense pair driving an NMOS from pbias to gnd, the tail was boosted as the plan asks. In a scratch deck with vstore stepped to 1.95 V through 100 ohm, bias, vref and monitor in place, at ss_cold (schematic), the boost lifted the tail from 0.85 V to 0.97 V within 50 ns, and vref followed from 0.41 V to 0.47 V, above the tap. The pairs' gates couple to the tail, whose body is the tail, and vref is held only by a source follower that pulls down with nanoamps. The sense then let go and vref fell to 0.36 V, so the boost cycled every 0.1 us to 0.3 us and the shunt gate stayed below 0.06 V up to 8 us. A scratch copy of clamp_sink at ss_cold gave a sink ratio of 0.0046 with the shunt gate at 0.057 V. Tying the pair's body to vstore removes that path, but puts the gate capacitance on the divider's top side and lifted the tap from 0.433 V to 0.469 V in the same deck.

We therefore leave the tail alone and charge the shunt gate directly. The main pair then sees no step on its tail.

## Slow diode nodes

With the sense load at W 1 um, L 2 um, sense_tap still carried the current of the reference kick microseconds later (0.95 nA against 0.60 nA from M26 at 3 us in the step deck at ss_cold), so the load pulled sense_out down and the sense tripped about 1 us after vref crossed the tap. At W 0.42 um, L 1 um the diode node follows within 0.3 us. A gate of W 1 um on M31, or an extra NMOS on sense_out, slowed it again by 0.2 us to 0.6 us.

## Injection leakage at ff_hot

With M32 and the copies as pfet_01v8_lvt, the copies leaked into the shunt gate at ff_hot. In the step deck held at 1.7 V, below the clamp level, the shunt gate reached 0.46 V at 8 us with four copies, against 0.26 V without the path, and 0.04 V with pfet_01v8.

## Sense threshold and the tap lift

| Version | clamp_loop, ss_cold | clamp_loop, ff_hot |
|---|---|---|
| Pair W 2, load 1.5 to 1, four copies | does not settle with 3 uA (1.689 V to 1.703 V) | step_overshoot_pct 39.5 and 42.5 |
| Pair W 2, load 1.5 to 1, one copy | level 1.706 V against 1.758 V in the AC run | step_overshoot_pct 34.0 and 35.8 |
| Pair W 2, load 2 to 1, one copy | level 1.708 V against 1.758 V in the AC run | 5.4 % at most, 106.3 deg at least |
| Pair W 1, load 2 to 1, one copy (last version) | 95.9 deg at least, 0.08 % at most | 4.9 % at most, 104.8 deg at least |

At 1.5 to 1 the sense fired in the recovery from the load step at ff_hot. With a pair of W 2 um, the pair's gate on the tap took the tap to 0.228 of vstore in the settling run at ss_cold, against 0.222 nominal, and C17 trims only the main pair's share. The tap creeps back over milliseconds, so the clamp settled 50 mV low.

## Idle draw with mismatch

The last version (pair W 1 um, load W 0.42 um and 0.84 um at L 1 um, M31 lvt) fails clamp_idle in one draw. clamp_draw with 30 samples (schematic) reads at most 644 uA at tt, 579 uA at ss_cold and 756 uA at ff_hot, each in sample 3, against 100 nA. The other 29 samples stay within the row. In that draw the sense trips at ready, when vref dips 17 mV below the tap, and then stays on with the tap 11 mV below vref, so its own offset is near -38 mV against a threshold of about +27 mV. With the shunt-gate copy M33 removed, the same draw still reads 601 nA at tt, which is M31 running through M32.

The load's mismatch sets that offset. Wider loads hold idle but lose the catch:

| Load M28, M29 | M31 | clamp_draw, 30 samples, worst | Shunt gate over 0.5 V, step deck at ss_cold | clamp_sink at ss_cold |
|---|---|---|---|---|
| W 0.42, 0.84, L 1 (last version) | lvt | 644 uA tt, 579 uA ss_cold, 756 uA ff_hot | 2.0 us after vref crosses the tap | 38.6 |
| W 0.84, 1.68, L 1 | lvt | 24.9 nA tt, 19.9 nA ss_cold, 455 nA ff_hot | 5.3 us after | not run |
| W 0.84, 1.68, L 1 | nfet_01v8 | 24.9 nA tt, 19.9 nA ss_cold, 70.7 nA ff_hot | not within 8 us | 0.0045 |
| W 1, 2, L 2 | lvt | 24.9 nA tt, 1.79 uA ss_cold (sample 20), 70.8 nA ff_hot | not run | 0.0045 |

The clamp_sink figures of the last two rows come from a copy of the bench with the clamp's nodes saved.

At W 1, 2, L 2 the slow sense_tap node let sense_out rise after ready in sample 20 at ss_cold. The sense needs either a load that is both small and matched, which sky130 does not offer at these currents, or a threshold that does not rest on a current ratio.

Every figure in this note is from the schematic, in runs of `signoff sim` on the sign-off benches or on scratch decks, made while the cell stood as described.
