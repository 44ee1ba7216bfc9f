# Bias: slow settling after start-up

## What failed

The first bias cell settled far too slowly in ref_start. With the first vref cell it printed t_settle_us of 7.4 at tt, 7.7 at ss_cold and 6.8 at ff_hot, against 3 us. ready rose 0.66 us after the ramp started at tt and 0.94 us at ss_cold.

## Cause

Three things added up:

- The kick transistor pulled pg to ground, so the core ran at about 1 uA during start-up and then had to relax back to 8 nA.
- The mirror gates on pg were W = 2 um, L = 4 um, about 0.6 pF in all. At 8 nA the last part of that relaxation has a time constant of about 2.7 us.
- The loop resistor was five 2000 um segments of res_high_po_0p35 (11 Mohm). The kit model puts about 0.4 pF of poly-to-substrate capacitance along it, which adds a distributed RC of the same order inside the loop.

## Fix

- The mirror devices are W = 0.42 um, L = 1 um, so pg carries only a few tens of fF.
- The loop resistor is two 2000 um segments. R and its capacitance both fall, so the RC drops by more than six.
- The start-up compares a PMOS copy of the core current with an NMOS copy. While the PMOS side leads, a long-L PMOS injects into na and a second one precharges ib_ref. The injection stops as soon as the NMOS copy wins, so the overshoot is bounded.

ref_start now prints t_settle_us of 2.84 (tt) and 2.47 (ff_hot). At ss_cold it prints 6.39, which still misses. There ib_ref needs 6.25 us and vref 6.39 us to stay inside 2 %, both on a slow tail after the kick, and the cause is not found yet.

Every figure in this note is from the schematic, in runs of `signoff sim signoff/harvester.toml` or scratch ngspice decks made while the cell stood as described, not from the sign-off run.
