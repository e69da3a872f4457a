# Mismatch samples of the core bench produced no figure

With the previous comparator, 7 of 20 samples of the core bench gave no figure:

| Samples | Cause |
|---|---|
| tt 3 and 8, ss_cold 3 | the comparator's offset made it trip before vint reached the gain level at 1.04 uA, so the delay measure found no sixth crossing |
| ss_cold 1 and 9 | the offset raised the charge per count enough that the fifth pulse at 144 nA fell after the end of the 5.6 us run |
| ss_cold 8 and 10 | timestep too small at a decision (see "Comparator decisions stopped the core bench with timestep too small") |

The first two come from the offset, which spanned -49 to +77 mV with 0.3 by 0.13 um diodes and
mirrors. The present comparator's offset has a sigma of 13 mV at tt and 14 mV at ss_cold, set
mostly by the 0.1 um2 input pair and the 0.5 by 0.5 um nmos mirrors. The core bench now runs
long enough for the periods it reads at every corner, takes the delay from each decision after
a crossing, and guards the solver's step on the comparator's decision node, its two inverters,
cmp and the one-shot's clear inverter with KLU. Before the guard covered the decision node and
the first inverter, 5 of 23 runs (three corners and twenty samples) stopped with timestep too
small, each where the first inverter began to switch after a 2 to 5 ns step; with it, 69 runs
over three sizings of the integrator ran through.
