# Strong gate boost cost the clamp loop its margin

## What failed

With M20 (tail boost driven by the shunt gate) at W 4 um L 0.5 um, clamp_loop at tt gave pm_deg = 51 and step_overshoot_pct = 15.6 at -10 dBm. At -2 dBm the settling run never settled: the storage node cycled between 0.64 V and 2.25 V with a period of about 2 us, and the script stopped with "the node is not settled before the load step".

## Cause

In regulation the shunt gate sits near 0.5 V. There M20 already conducts about 200 nA, so the OTA tail grew forty times over its 5 nA design value. The OTA's gain fell (30 dB of loop gain at DC instead of 44 dB) and its output pole moved up next to the storage node pole. At -2 dBm the large tail let the gate swing hard, the shunt pulled the node far below the clamp level, and vref followed the node down (vref read 0 V to 0.52 V over the cycle), which held the shunt on. The same deck with a bench reference of 0.40 V settled at 1.781 V, so the cycle needs both the strong boost and the reference's response to a collapsing node.

## Fix

M20 is back to W 0.42 um L 1 um, a weak boost that adds nanoamps in regulation. The fast slewing in an overload comes from M21, which is driven by the slew-triggered ov_gate and is off in regulation. clamp_loop at tt then gives pm_deg = 100.7 and step_overshoot_pct = 0.39 at -10 dBm, and pm_deg = 109.6 at -2 dBm.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
