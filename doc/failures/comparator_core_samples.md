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

## One sample of twenty over the row

Decoupling vbpc with a pmos in place of a cmim added a device to ptat_bias, which comes first in
the netlist, so every later device took a new mismatch draw and the ten fixed-seed samples at
tt and at ss_cold became new samples of the same circuit. On them the core's signed error spans
-1.21 to +0.93% (make test on a clean clone, core_mismatch), against -0.49 to +0.51% on the
samples before. ss_cold sample 4 misses the 1.0% row.

The error follows the comparator's supply energy a decision, which the core bench prints for
each sample: from -0.81% at 49 fJ to +0.86% at 87 fJ at tt, and from -1.21% at 23 fJ to +0.93%
at 55 fJ at ss_cold, in order with few exceptions. That energy is the tail boost, a copy of the
vint-side current through xmcopy, xmpd and xmboost, whose size the mismatch of these 0.5 um
devices sets; a stronger boost shortens the decision at high slope more than at low slope.

Two resizings were run nominally on the core bench at tt and ss_cold (scratch copies of the
circuits, outside the project):

| Variant | tt: error, delay | ss_cold: error, delay |
|---|---|---|
| present comparator | +0.18%, 3.07 ns | +0.09%, 5.57 ns |
| mirrors, diodes, boost and limit at four times the area, L 1 um | -2.12%, 7.60 ns | -2.36%, 10.67 ns |
| the same devices at four times the width, L 0.5 um | -1.83%, 5.11 ns | -2.40%, 9.52 ns |

Both halve the mirrors' offset but slow the decision so far that the advance network no longer
cancels it and the nominal core misses the row at both corners. The row stays on the pending
list with its figure.
