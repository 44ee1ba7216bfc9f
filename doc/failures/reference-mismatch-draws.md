# Reference mismatch behind ua and clamp_idle

## What failed

With the new ready delay in the bias (bias-ready-charge.md) the whole sign-off run (`signoff run signoff/harvester.toml`, schematic, 2026-12-25) failed two locked rows that the run before it had met:

| Row | Worst sample | Other samples out | Earlier run |
|---|---|---|---|
| ua, 1.35 V to 1.65 V | 1.298 V, ss_cold sample 22 | samples 1, 6, 25 at ss_cold (1.311 V, 1.320 V, 1.340 V) | 1.385 V at worst |
| clamp_idle, at most 100 nA at 1.65 V | 114 uA, ff_hot sample 19 | sample 19 at tt (361 nA) and ss_cold (200 nA) | 70.6 nA at worst |

The planted fault on the clamp inputs is aimed at clamp_idle, so it cannot be judged while clamp_idle fails without it.

## Cause

The nominal figures did not move, the sample set did. The mismatch draws are handed out in netlist order, so removing five devices from the bias and adding two gave every later device of the bias, vref, clamp and monitor a new draw. A copy of the bias with the removed devices left unconnected gave the old sample set back.

Both rows have only about 3 sigma of margin, because vref spreads 2.3 times more than its ±2.5 % budget (vref_spread, pending):

- vref over 30 samples has sigma 7.4 mV at tt, 7.7 mV at ss_cold and 6.9 mV at ff_hot. In the new set sample 19 is 4.5 % low at tt and ss_cold (0.3714 V and 0.3651 V), which takes the clamp onset under 1.65 V, and samples 1, 6 and 25 are 3 % to 5 % low at ss_cold.
- Ua over 30 samples has sigma 53 mV at every corner in the new set. With vref replaced by an ideal source at its nominal value, the monitor with its earlier 8 um2 pair still spread with sigma 28 mV at ss_cold, so vref and the monitor's own pair and divider contribute about equally.
- Nominal Ua at ss_cold sits about 50 mV under tt, so ss_cold takes the low tail.

A monitor clamp diode MCL four times larger (W 0.84 um, L 2 um) left the 30-sample Ua set at ss_cold unchanged (sigma 46.6 mV, 1.323 V at worst, with the 8 um2 pair). Larger MH2 and MH3 diodes (W 2 um, L 4 um) left the vref sigma at 7.9 mV at tt and moved vref by 18 mV, so the spread does not come from those two devices. Larger clamp divider diodes (W 2 um, L 6 um) lowered sample 19 at ff_hot from 114 uA to 10 uA but did not bring it under 100 nA.

## Fix

None yet. Both rows stay in signoff/pending with the fault. They need the reference inside its ±2.5 % over 3 sigma, and a Ua at ss_cold nearer the middle of its window, so that any sample set holds. Every figure in this note is from the schematic, in the sign-off run named above or in runs of `signoff sim` with 30 samples.
