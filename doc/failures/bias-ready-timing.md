# Bias: ready timed by the core current

## What failed

Three ready circuits failed in turn while the start-up and the reference were rebuilt (schematic runs of ref_start, the monitor bench and the quiescent bench):

- A delay node charged by a copy of the core current reached its trip point within 50 ns of the kick at tt, because the core runs at about 1 uA right after the kick. ready came 0.23 us after wake-up with vref 27 % high.
- A delay that ran from the kick only never started on the quiescent bench's slow ramp. The core woke near 0.45 V without a kick, ready stayed low and the quiescent bench printed no iq.
- A delay enabled by the core current alone gave ready at 0.6 V on the monitor bench's 1 V/ms ramp. The monitor then pulsed en to 0.61 V at tt.

Before this work ready came 0.72 us (tt), 1.13 us (ss_cold) and -0.03 us (ff_hot) after wake-up, the last one before the core had woken.

## Fix

- y charges through 3.6 Mohm of res_high_po into a 70 fF MIM capacitor, so the delay no longer depends on the core current or its overshoot. The kick clears y.
- The delay starts once an NMOS copy of the core current wins over a 1/8 PMOS copy, kicked or not, and only once vstore is an lvt Vsg plus an nfet Vgs above gnd.
- The ready inverter has a weak lvt pull-up and an lvt pull-down, so it holds ready low from 0.5 V on. A weak PMOS latches y high once ready is up.
- The kick pulls pg down through an L 16 um NMOS, strong enough at ss_cold that the core comes back to its final current from above, and it holds the resistor top at gnd meanwhile.

| ref_start, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_settle_us before | 2.34 | 3.61 | 2.17 |
| t_settle_us after | 2.28 | 3.36 | 2.16 |
| t_ready_us before | 0.72 | 1.13 | -0.03 |
| t_ready_us after | 0.67 | 1.54 | 0.50 |

The quiescent bench gets its ready again and prints 179.3 nA at tt.

## Still open

- ready still comes while vref is above its final value: 21 % at tt, 5 % at ss_cold and 42 % at ff_hot at the first rise of ready in ref_start. A later ready would break the ready_delay row at ff_hot, which holds at 0.4997 us, with almost no margin on it or on ref_startup there (2.158 us against 2.171 us before).
- At ss_cold the kick lasts about 0.4 us, so ready comes 1.54 us after wake-up.
- ref_startup at ss_cold is 3.36 us against the 3 us row. After ready the monitor raises en at 1.1 V and the clamp's tail takes about 4 us to settle. Their input pairs couple 2 nA to 6 nA into vref meanwhile, which the 13 nA output follower turns into 2 % to 7 %.
- On the monitor bench's 1 V/ms ramp ready rises near 0.55 V at tt, and the monitor then pulses en to about 0.6 V, so enable_low misses at tt with 30 samples (0.079 V to 0.648 V). It missed there before too (0.080 V to 0.547 V), when ready was already high at power-up. A higher supply gate made ref_startup at ss_cold 3.80 us.
- The bias cell draws 56.3 nA at 1.5 V, tt, against 64.8 nA before (quiescent split of a scratch deck).

Every figure in this note is from the schematic, in runs of `signoff sim` on the project's benches or scratch decks made while the cell stood as described, not from the sign-off run.
