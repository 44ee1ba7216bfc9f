# RF-to-DC energy harvester for SKY130

This is the energy harvester of a passive 2.45 GHz sensor tag, as hard IP on SKY130. An off-chip L-match drives an eight-stage Dickson multiplier of diode-connected pfet_01v8, each with its n-well tied to its own drain, so the forward drop is the same in every stage. The multiplier charges a 10 pF MIM storage capacitor (vstore), which supplies every other block: a nanoamp beta-multiplier bias, a two-flavour subthreshold voltage reference, a shunt clamp near 1.80 V and a hysteretic monitor that enables the tag load at Ua and releases it at Umin.

```
 50 ohm    +-------+  rf   +------------+ vstore
 source ---| match |-------| multiplier |----+----------+----------+-----> tag supply
 (board)   +-------+       | Cst 10 pF  |    |          |          |
   pad, ESD, bond 100 fF   +------------+ +------+  +-------+  +-------+
                                          | bias |->| vref  |  | clamp |
                                          +------+  +-------+  +-------+
                                           ready, ib    | vref     ^
                                              |         +----------+
                                              v         v
                                            +-------------+
                                            |   monitor   |-----> en
                                            +-------------+
```

| Port | Direction | Description |
|---|---|---|
| rf | in | RF input after the match, 2.45 GHz |
| vstore | inout | Storage node, 1.1 V to 1.95 V, supply of every block and of the tag |
| en | out | Tag load enable, CMOS level referred to vstore |
| gnd | | Ground and substrate |

The match is a board part outside the drawn core. Its subcircuit also holds the 100 fF pad, ESD and bond capacitance at rf, so the tuning and every RF bench see it.

## Results at tt

Every figure below is from the schematic (no layout exists yet) and comes from one whole sign-off run, `signoff run signoff/harvester.toml` of 2026-12-26 in `.ci/run` on a clean clone, at tt, each from the bench named. The match is tuned at -15 dBm, tt, with 1.1 V held, the point with the best worst margin over mult_iout at ss_cold and main_cold_start at tt (doc/failures/top-cold-start-time.md).

| Figure | Bench and figure | tt | Limit |
|---|---|---|---|
| First enable after a cold start at -10 dBm, tag load | top_start t_enable_us | 4.021 us | at most 4 us (missed) |
| vstore at the first enable | top_start v_enable_v | 1.552 V | 1.35 V to 1.65 V |
| Lowest vstore from the first enable to 0.3 us after the first release, or with the tag carried | top_start v_low_v | 1.260 V (1.172 V at ss_cold) | at least 1.1 V |
| Highest vstore in the cold start | top_start v_high_v | 1.552 V | at most 1.95 V |
| Highest vstore, and lowest over the last 5 us, tag idle | top_hold v_store_v | 1.851 V, 1.743 V | 1.65 V to 1.95 V |
| Multiplier output into 1.65 V at -10 dBm | mult iout_ua | 4.72 uA (3.11 uA at ss_cold) | at least 3 uA |
| Power into rf, available power | mult pin_uw, pavail_uw | 58.4 uW, 100.0 uW | |
| Stage-8 over stage-1 increment, -15 dBm, 1.0 V | mult stage_ratio | 1.00 | at least 0.8 |
| Conversion efficiency at the best held output | pce pce_pct | 8.9 % | at least 25 % (stretch, missed) |
| Clamp draw at 1.65 V, 30 samples | clamp_draw idraw_na | 3.9 nA to 361 nA (sample 19 over) | at most 100 nA (missed) |
| Clamp current over multiplier output at 1.95 V, -2 dBm | clamp_sink sink_ratio | 346 | at least 1 |
| Clamp loop phase margin at -10 and -2 dBm | clamp_loop pm_deg | 96 deg, 100 deg | at least 45 deg |
| Load-step overshoot at -10 and -2 dBm | clamp_loop step_overshoot_pct | 1.20 %, 1.18 % | at most 25 % |
| Clamp charge on a 0.35 V/us ramp to 1.5 V | clamp_charge ceff_ff | 468 fF | at most 150 fF (missed) |
| Ua and Umin on a 1 V/ms ramp | monitor ua_v, umin_v | 1.484 V, 1.311 V (Ua 1.301 V at worst, ss_cold, 30 samples) | Ua 1.35 V to 1.65 V (missed at ss_cold) |
| Hysteresis | monitor hyst_mv | 173 mV | 150 mV to 250 mV |
| en after the tap crosses vref at 0.5 V/us, rising and falling | monitor_fast en_delay_rise_us, en_delay_fall_us | 0.064 us, 0.112 us | at most 0.15 us |
| Quiescent current at 1.5 V | quiescent iq_na | 150.9 nA | at most 200 nA |
| Reference settling, ready after wake-up | ref_start t_settle_us, t_ready_us | 2.31 us, 0.28 us | 3 us, 0.5 us |
| vref deviation after ready on a 0.5 V/us rise and fall | ref_ramp vref_rise_dev_pct, vref_fall_dev_pct | 24.7 %, 8.4 % | at most 2.5 % (missed) |
| vref, 30 samples | vref_spread vref_v | 0.371 V to 0.398 V | 0.3805 V to 0.4001 V (missed) |
| Peak in a -2 dBm start from 0 V | overload_start v_peak_v | 1.977 V | at most 1.95 V (missed) |
| Peak after a -10 to -2 dBm step | overload_step v_peak_v | 1.862 V (2.008 V at ff_hot) | at most 1.95 V (missed at ff_hot) |
| Lowest vstore with RF off and the tag load | service v_low_v | 1.078 V | at least 1.1 V (missed) |

## Open items

This is a first cut on transistors. The multiplier is not drawn yet, so every figure comes from the schematic, and the real-number model is not built. The cold start at tt misses its 4 us (main_cold_start) by 21 ns. The blocks still take about 1.5 pC from the storage node before Ua, mostly in the clamp's slew path, and the reference is still about 4 % high when the node passes 1.45 V (doc/failures/top-cold-start-time.md). With mismatch the bias start-up kick can hold the storage node low for microseconds, and such a sample fails the 4 us by far: in a 30-sample top_start run at tt (schematic, 2026-12-26, outside the sign-off run) 21 samples miss, the worst at 8.74 us. The reference spreads more than 2.5 %, and in the present 30-sample set that takes one clamp sample over 100 nA and four Ua samples at ss_cold under 1.35 V (doc/failures/reference-mismatch-draws.md), so the planted clamp fault cannot be judged. The release with RF off comes too late, because the onset of the monitor's fall boost lifts vref and makes a false start (doc/failures/monitor-release-after-cold-start.md), and the overload cases still pass 1.95 V at one corner or more. Each of these stands in signoff/pending with its figure and cause, and doc/failures/ holds the notes on what was tried.

## Set-up and use

The project needs the SKY130 PDK under PDK_ROOT (default /opt/pdk), xschem, ngspice, python3 and the sign-off command `signoff`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is on the list in signoff/pending.

```
make tt      # netlists every cell and runs the whole harvester at tt, printing its figures
make test    # tests of the project's scripts
```

`.ci/run` does what CI does: it installs what it uses, builds the netlists, runs the tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Layout of the project

| Path | Contents |
|---|---|
| xschem/ | Leaf cells: multiplier, bias, vref, clamp, monitor |
| spice/ | Upper level (harvester.spice, hand-written) and the match (match.spice, written by scripts/tune_match.py) |
| benches/ | ngspice testbenches and the test tag load |
| scripts/ | Match tuning and the clamp loop-gain bench |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review and notes on design failures |
