# Clamp tail boost leaking at ff_hot

## What failed

With the tail boost M21 as an nfet_01v8_lvt of W 8 um, L 0.15 um (divider then at 3x3 um units), clamp_draw at ff_hot with 30 samples (schematic) read 12.4 uA in sample 23, with the shunt gate at 0.43 V, against the 100 nA of clamp_idle. The other samples read 44 nA to 82 nA, against 25 nA to 59 nA for the cell before the change.

## Cause

ov_gate sits at 0 V in idle, but the lvt device still leaks at 70 C. The leakage pulls pbias down, so M12 draws it from vstore and M14 copies it into the tail. The draw rises by the leakage, and in the worse samples the larger tail moved the onset below 1.65 V.

## Fix

M21 is an nfet_01v8 of W 20 um, L 0.15 um. A scratch copy of clamp_draw at ff_hot, 30 samples, with the same 3x3 divider, then read at most 99.7 nA, and 67.9 nA for W 40 um. With the divider as committed, clamp_draw at ff_hot with 30 samples reads at most 59.2 nA.

Every figure in this note is from the schematic, in runs of `signoff sim` made while the cell stood as described, not from the sign-off run.
