# Clamp tap lifted once the divider capacitors shrink

## What failed

With the tap divider's MIM units cut from 10x10 um to 3x3 um, a scratch copy of clamp_draw (node held at 1.65 V) read the tap at 1.073 times its nominal 2/9 share at ss_cold and 1.033 times at tt without mismatch, and 30 samples at ss_cold included one of 1.8 mA. Runs of 300 samples at tt and ff_hot showed one to five samples over 100 nA for every divider from 3x3 to 5x5 units.

| Units | Tap over 2/9, tt | Tap over 2/9, ss_cold | Divider charge on vstore, from the MIM model |
|---|---|---|---|
| 3x3 | 1.033 | 1.073 | 31 fF |
| 4x4 | 1.024 | 1.044 | 55 fF |
| 5x5 | 1.018 | 1.029 | 84 fF |
| 10x10 | 1.005 | 1.008 | 323 fF |

## Cause

The pair's source sits a gate-source voltage (0.3 V to 0.4 V) above the tap, and more while the slew path boosts the tail, for instance when ready switches the tail on. The pair's gate capacitance to the tail (about 11 fF for W 4 um, L 2 um) carries that offset onto the tap. At tens of picoamps of diode current (tt and ss_cold) the divider takes milliseconds to pull the tap back, so every bench shorter than that sees the lift. At ff_hot the diodes restore the tap within the bench.

## Fix

The units are 6x6 um, and C17 (1x1 um, the least MIM) from the tap to gnd takes back 0.4 %. Larger trims were tried on 5x5 units:

| Divider | clamp_loop, ss_cold, -2 dBm | overload step case, ff_hot |
|---|---|---|
| 5x5, trim 1x1 | fails its check: AC level 1.7717 V against 1.7214 V in the transient | 1.8335 V |
| 5x5, trim 1.25x1.25 | not run | 1.8359 V |
| 5x5, trim 1.5x1.5 | 106.4 deg | 1.8388 V |
| 5x5, trim 2x2 | not run | 1.8455 V |
| 6x6, trim 1x1 | 106.4 deg | 1.8326 V |

The cell before the change gave 1.8368 V in the step case at ff_hot. At ff_hot nothing lifts the tap, so a trim puts the fast ratio low there and the node settles higher after the step. A pair of W 2 um halves the lift but raises the offset, and in 300 samples at ff_hot it failed as often. The lift itself is not removed.

Every figure in this note is from the schematic, in runs of `signoff sim` on scratch decks and on the overload split into its two cases, made while the cell stood as described, not from the sign-off run.
