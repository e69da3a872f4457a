# Comparator trip point moves with the corner

At a slow ramp the comparator trips 7 mV before vth at tt, 1 mV before at ss_cold and 14 mV
before at ff_hot. The mirrors are 1:1 by size at L of 0.5 um, but their copies do not sit at
their diodes' drain voltage. The a-side copy drains into the pmos diode at about 0.75 V against
0.35 V on its diode, and carries 1.35 times the a current at balance at tt (1.19 at ss_cold,
1.47 at ff_hot). The b-side copy sees out, and carries 1.16 times the b current with out at
0.5 V. The pull-up of out therefore wins a little before the currents of the pair balance, and
more so where the drain-induced barrier lowering is stronger.

A constant offset scales the charge per count at every current alike and leaves the linearity
alone. It moves the charge per count by at most 2%, well inside the gain trim. Copies at L of
1 um still carried 1.19 times, and pmos mirrors of a quarter of the width-to-length ratio, which
bring p down toward the diodes' level, made the decision 1.2 ns slower, so the offset is kept
and stated beside the devices.

The earlier comparator fed an inverter from the second-stage output, whose level at balance
ranged from 0.48 V at ss_cold to 0.90 V at ff_hot, and the slow-ramp trip moved from 8 mV early to
16 mV late. The present decision node sits at vss at rest and rises through the first
inverter's threshold only once the a side wins, so its threshold adds no offset of its own.
