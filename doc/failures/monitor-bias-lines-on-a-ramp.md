# Monitor and clamp: bias lines too slow for the cold-start ramp

## What failed

In top_start at tt (schematic, -10 dBm) en rose at vstore = 1.28 V to 1.33 V, before Ua, and in the service bench at tt en rose late and was released near 0.55 V. The monitor bench at 1 V/ms passed at the same time.

## Cause

Transients of the whole harvester with the internal nodes saved showed that the comparator's first stage had almost no tail current while vstore rose at 0.35 V/us to 0.6 V/us:

- The NMOS diode that receives ib_mon had 6 um2 of gate (W 1 and 2 um, L 2 um). At 7.5 nA it took about 2.7 us to charge from 0 V after the bias woke, so the PMOS bias line had no current for that time. The clamp's ib diode (12 um2 of gate) took about 5 us.
- The PMOS bias line carried up to 18 um2 of gate to its n-wells, which sit on vstore. On a ramp the line was dragged up with vstore, and the diode current could not pull it back.

With the tail starved, out1 sat near 0.2 V whatever the inputs, out2 was pulled up by its load, and en followed ready rather than the divider tap.

## Fix

- The ib diodes are now short (monitor W 0.42 and 0.84 um at L 1 um, clamp W 1 and 0.5 um at L 1 um), so ib settles in about 0.5 us.
- The PMOS bias devices of the monitor are W 0.42 um to 0.84 um at L 0.5 um, fed 2:1 from ib_mon, and those of the clamp W 0.5 um at L 1 um.
- out2 is held low until ready, so the first decision after ready starts from below Ua.

In the service bench at tt the false enable is gone and en rises 0.4 us after the tap crosses vref. The release is still slow, which is listed in signoff/pending.
