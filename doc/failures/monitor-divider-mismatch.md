# Monitor: divider mismatch at ff_hot

## What failed

With 30 mismatch samples at ff_hot the monitor bench gave ua_v from 1.46 V to 1.77 V (sigma 89 mV), and 15 of the values were above 1.65 V. The nominal run gave 1.587 V.

## Cause

The diode stack was made of pfet_01v8_lvt at W = 1 um, L = 0.5 um, so each diode had a threshold sigma of several millivolts against a drop of only about 54 mV per diode. At ff_hot the stack carries tens of nanoamps and sets the tap by itself, so that mismatch reached the threshold almost undivided. At ss_cold the MIM divider sets the ratio and the spread was much smaller.

## Fix

The diodes are now W = 8 um, L = 2 um (16 um2). A larger L with the same area (W = 2 um, L = 8 um) cut the stack current so far that well leakage moved Ua by 5 % at ff_hot and the hysteresis fell to 131 mV. The diodes above the tap are 9 % wider than those below, which lowers the DC threshold by about 3 % and gives more room below 1.65 V. With 4 % the first 30 samples at ff_hot stayed between 1.444 V and 1.632 V (sigma 53 mV).

A larger input pair (W = 8 um, L = 4 um) and mirror load (W = 2 um, L = 8 um) were also tried. The comparator then chattered at the threshold at tt and ff_hot (hyst_mv near -1) and Ua at ss_cold fell to 1.37 V, so the first stage keeps W = 4 um, L = 2 um and W = 1 um, L = 4 um.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
