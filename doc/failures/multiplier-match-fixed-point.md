# Conjugate match settles at a weak drive

## What failed

The first tuning of the board match iterated a conjugate match to the multiplier's fundamental input impedance at -15 dBm, tt, with the output held at 1.65 V. It settled in three steps on 4.5 - j710.6 ohm (series C 0.1196 pF, shunt L 13.6 nH at rf). With diodes of W 6 um, the mult bench at -10 dBm then gave:

| Corner | iout_ua | pin_uw | pavail_uw |
|---|---|---|---|
| tt | 3.57 | 41.1 | 100.0 |
| ss_cold | 1.76 | 21.2 | 79.5 |
| ff_hot | 6.05 | 61.9 | 125.9 |

mult_iout missed at ss_cold. At the tuning point only 1.69 uW of the 31.6 uW available reached rf.

## Cause

The multiplier's input resistance rises steeply as its drive falls. A conjugate match to a nearly idle multiplier is a high-Q transformation, and with a Q 30 inductor most of the power is lost in the inductor. Less power then reaches the multiplier, which keeps it idle, so the fixed point is self-consistent and wrong. The iteration returned to the same point from a start of 50 - j710 ohm and with the output held at 1.2 V or 1.0 V (ss_cold 1.82 uA and 1.84 uA). A match taken from the fixed point at -10 dBm put 3.3 uW into rf at -15 dBm, twice as much as the -15 dBm fixed point, which shows that the fixed point is not the optimum.

## Fix

scripts/tune_match.py keeps the conjugate iteration as a start, then searches for the match that gives the most current into the held node at the same tuning point (-15 dBm, tt, 1.65 V). It first scans the resistance that the match is designed for in each L-match topology, then refines the best topology, then refines the two element values. Every trial is a transient of the kit's tt models with the built netlist. With W 6 um diodes the search found series L 23.2 nH and shunt C 1.90 pF at the antenna, and the mult bench gave 4.58 uA (tt), 2.85 uA (ss_cold) and 6.81 uA (ff_hot). The remaining shortfall at ss_cold is in multiplier-ss-cold-output.md.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
