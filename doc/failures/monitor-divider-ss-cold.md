# Monitor: divider ratio at ss_cold

## What failed

At ss_cold the monitor bench gave ua_v = 1.314 V, and en fell again 0.4 mV later, so hyst_mv read -0.3. At tt and ff_hot the same cell gave 1.50 V and 1.53 V.

## Cause

The diode stack (22 pfet_01v8_lvt, W = 4 um, L = 0.5 um) carries only 2 pA to 6 pA at 0 C and ss. With about 20 fF on each node its time constant is several milliseconds, so on a 1 V/ms ramp the tap followed the capacitances and not the diodes. The parasitic capacitance of the stack set a ratio of 0.30 in place of 6/22. Hysteresis came only from shorting diodes, which the tap could not follow in time.

## Fix

The MIM divider now has the same ratio as the stack (7 of 28 units) and is large enough to swamp the stack's own capacitance. The diodes are small (W = 1 um, L = 0.5 um) to keep their capacitance low. A third MIM capacitor, from the tap to en, raises the capacitive ratio to 7/25 while en is high, the same ratio that the shorted stack gives, so the threshold moves at once at every corner. C2 is sized on the 1 us ramp of the quiescent bench, where the capacitors alone set the tap, so that en stays low at 1.5 V there.

The monitor bench now gives Ua of 1.538 V, 1.500 V and 1.533 V and a hysteresis of 209 mV, 214 mV and 173 mV at tt, ss_cold and ff_hot.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
