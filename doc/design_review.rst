Design review
=============

The cases below come from the Design review of the harvester plan, which was written before any circuit existed, and from its second reading (C1 to C3). The plan carries every fix, and no limit was eased. Figures at tt come from the benches named in the last column, in a whole sign-off run (``signoff run signoff/harvester.toml``) of 2026-12-26 on the schematic, with the match tuned at tt with 1.1 V held.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, figure at tt
   * - R1
     - Cold start at tt, -10 dBm. The bias wakes near 0.8 V and vstore reaches Umin about 1 us later, while the reference still needs about 3 us. With vref low, both taps sit above it, so en rises early and the shunt turns on. A check of the first enable time alone passes.
     - serious
     - bias drives ready, which holds en and the shunt gate low until ib and vref are within 2 %. The start-up circuit precharges the mirror gates and vref.
     - top_hold and top_start print v_enable_v (project rows, 1.35 V to 1.65 V), ref_start prints t_ready_us (project row, 0.5 us). At tt v_enable_v is 1.552 V (1.478 V to 1.632 V over the corners) and t_ready_us 0.28 us (0.73 us at ss_cold, listed).
   * - R2
     - A -2 dBm start from 0 V and a -10 to -2 dBm step. vstore rises at about 8 V/us and passes 1.95 V within 0.25 us, while a 10 nA OTA slews the shunt gate at about 0.1 V/us.
     - serious
     - The OTA tail is boosted by its overdrive, and a slew-triggered overvoltage shunt (C3) holds the rise until the loop takes over. main_hold judges the highest level over the whole run.
     - overload_start and overload_step print v_peak_v (project rows overload_start_peak and overload_step_peak, at most 1.95 V). At tt the peaks are 1.977 V and 1.862 V, at ss_cold 2.003 V and 1.743 V, at ff_hot 1.936 V and 2.008 V (listed).
   * - R3
     - Tag load on at Umin with RF off. The node falls at 0.4 V/us to 0.8 V/us, and a nanoamp comparator takes 0.5 us to 2 us to release, so vstore ends below the 1.1 V floor.
     - serious
     - The release is budgeted as an undershoot. Umin is at least 1.25 V by design, and the comparator's current rises while en is high.
     - service prints v_low_v with RF off (project row, at least 1.1 V), and top_start prints it in the cold start up to 0.3 us after the first release (project row service_floor_start). At tt v_low_v is 1.078 V (listed), and 1.260 V in top_start (1.172 V at ss_cold).
   * - R4
     - Reference start-up at ss_cold, 0 C. The beta multiplier wakes near 1.0 V, and vref then slews 0.5 V on 8 nA into 70 fF, which takes 4.4 us against the 3 us row.
     - serious
     - The start-up circuit precharges vref and the mirror gates. The core wakes near 1.0 V at ss_cold at the latest.
     - ref_start prints t_settle_us (locked row ref_startup, 3 us) with vref loaded by the real input devices. 2.31 us at tt, 2.88 us at ss_cold, 2.26 us at ff_hot.
   * - R5
     - Clamp phase margin with the loop broken at the OTA output. The break point carries the Miller capacitor and the highest impedance, so the margin reads 7 or 76 degrees instead of 70, and a Norton pair of plus and minus 10 mV is below the averaging accuracy.
     - serious
     - Double injection at the shunt gate keeps every load in place. The multiplier's Norton equivalent comes from plus and minus 50 mV, averaged over whole RF periods.
     - clamp_loop prints pm_deg at -10 and -2 dBm (locked row clamp_pm), and a transient load step prints step_overshoot_pct (project row). 96 deg and 100 deg at tt, overshoot 1.20 % and 1.18 %.
   * - R6
     - Multiplier output at ss_cold, -11 dBm. With 20 um diodes each a_i carries 56 fF, the Q = 30 inductor loses 74 uW and the input needs 114 uW in all.
     - serious
     - Diodes are W 3 um, the best output at ss_cold in a sweep of 2 um to 8 um, with at most 8 fF on each a_i. The match is tuned at -15 dBm, tt, with the held voltage chosen for the best worst margin over mult_iout at ss_cold and main_cold_start at tt (1.1 V).
     - mult prints iout_ua and pin_uw (locked row mult_iout, 3 uA). 4.72 uA at tt, 3.11 uA at ss_cold, with 58.4 uW into rf at tt.
   * - R7
     - A single-flavour subthreshold reference spreads about 7 % with ib and mismatch, so the clamp onset reaches 1.62 V and the clamp draws at 1.65 V at ff_hot.
     - serious
     - Two-flavour reference (nfet_01v8 against nfet_01v8_lvt) with a PTAT term, budgeted at plus and minus 2.5 %.
     - vref_spread prints vref_v (project row, within 2.5 % of the tt value, 30 samples at every corner). 0.371 V to 0.398 V over 30 samples at tt (listed).
   * - R8
     - The chain stores charge too. By energy it adds to Cst, so Ua needs 24 pC and a 6 uA mean, not 20 pC at 5 uA, and a model that charges Cst alone reads short.
     - minor
     - The budget is 24 pC. The model charges the chain's capacitors at their share of vstore.
     - The model is not built yet. top_hold prints t_enable_us on transistors at every corner (project row hold_charge_time). 4.02 us at tt, 6.33 us at ss_cold (listed).
   * - R9
     - Miller injection in a cold start. A 25 fF capacitor at 0.8 V/us injects 20 nA, more than the OTA sinks, so at ff_hot the shunt takes charging current before Ua.
     - minor
     - The shunt gate is held low until ready (R1).
     - top_hold prints vg_shunt_before_enable_v. 0.33 V at tt, 0.27 V at ff_hot.
   * - C1
     - The model keeps Vr fixed while the node charges. At ss_cold, -11 dBm, it then draws about 61 uA near 0 V, which would need 890 uW from a 79 uW source, and reaches Ua in 2.3 us where the transistors need about 7 us.
     - serious
     - The model's match gain must follow the multiplier's loading, fitted from 0 V upwards, and the charging budget is redone from input power. Transistor charging time is judged at every corner.
     - Project row hold_charge_time (top_hold t_enable_us at most 4 us at every corner). The model is not built yet. 6.33 us at ss_cold (listed).
   * - C2
     - The match drives rf with no pad, ESD or bond capacitance. At ss_cold a 100 fF pad takes the input to about 220 fF, the Q = 30 inductor then passes only about 51 % and the multiplier gives about 2.8 uA.
     - serious
     - A 100 fF pad, ESD and bond capacitance sits at rf inside the match subcircuit, so the tuning and every RF bench see it.
     - mult prints iout_ua with the pad in place. 4.72 uA at tt, 3.11 uA at ss_cold.
   * - C3
     - An unbiased overvoltage path trips at a sum of thresholds, which moves by about 0.3 V from ss_cold to ff_hot, so either clamp_idle or the 1.95 V limit fails.
     - serious
     - The overvoltage shunt is slew-triggered. Its gate is coupled to vstore by a capacitor and has a bleed, so it draws no DC and limits the rise to 1 V/us to 1.8 V/us until ready.
     - clamp_draw (locked row clamp_idle) and overload_start (project row overload_start_peak). clamp_idle fails in one of 30 samples (sample 19, 361 nA at tt, 114 uA at ff_hot, listed with the reference spread), overload_start 2.003 V at ss_cold (listed).

Checked and found sound in the first reading: source amplitudes, hold-node ripple, n-well leakage of the multiplier at 70 C, kickback onto vref, the hysteresis stack, and the CPU time of CI.
