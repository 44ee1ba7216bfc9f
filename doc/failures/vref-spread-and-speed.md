# Vref: corner spread, mismatch and settling

## What failed

Every version of the two-flavour reference built from a follower chain with a PMOS mirror failed either vref_spread or ref_start:

| Version | vref at tt | ss_cold | ff_hot | Sigma, 30 samples at tt | t_settle_us at ss_cold |
|---|---|---|---|---|---|
| Bulks at ground, stage 1 sink of 2 units | 0.340 V | -5.1 % | +6.8 % | not run | 7.7 |
| Bulks tied to sources, W = 16 um, L = 4 um followers | 0.405 V | not settled | +8 % | not run | over 12 |
| Bulks tied to sources, lvt L = 1 um against nfet L = 2 um | 0.389 V | -14 % | +20 % | not run | 2.1 |
| Bulks tied to sources, both L = 2 um | 0.408 V | -6.9 % | +7.6 % | 13 mV | 6.0 |

## Cause

- With the bulks at ground the lvt followers see 0.16 V to 0.33 V of source-to-bulk voltage, and the body effect of the two flavours moves differently over process.
- Mixing channel lengths between the flavours adds the short-channel threshold shift of one of them to the difference.
- The follower of stage 1 carried the difference of two mirrored currents (two sink units less the stage 2 diode current, which came through an NMOS and a PMOS mirror). Mismatch in that difference was roughly doubled, and it gave most of the 13 mV.
- With large followers, the start-up step on the gate pushed s1 above its operating point, and s1 then discharged on one unit of current into about 0.5 pF.

## Fix

The reference is now two nfet_01v8 diodes in series, both carrying ib, and two lvt followers in series, each with its own sink mirrored from the lower diode. vref is twice the difference between the flavours at a current density ratio of 8. There is no PMOS mirror and no current difference. Every stacked device sits in its own p-well with its bulk on its source. With ideal ib the sigma over 8 samples fell from 14 mV to 6 mV.

The output follower runs at 2 units. With the real clamp and monitor on vref, the 1 us ramp pushes vref up by 0.1 V to 0.15 V through the follower's drain junction and the input gates, and at one unit the sink took over 5 us to pull it back at ss_cold.

## Still open

- vref_spread prints 0.3903 V at tt, 0.3729 V at ss_cold (-4.5 %) and 0.4086 V at ff_hot (+4.7 %), outside 2.5 %. With 30 samples the sigma is 7 mV to 8 mV and the values run from 0.346 V to 0.425 V. The spread follows the bias current, which changes by a factor of 3 between ss_cold and ff_hot.
- ref_start still takes 6.4 us at ss_cold.
- A bulk on ground for the output follower removed the push but cost 56 mV of vref and gave 3.5 us at ss_cold, so it was not kept.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
