# Boosted comparator tripped at an inverter threshold

The first boosted comparator fed twice the vint-side current back into its tail and kept the
old output inverter. The boost cut the lag at 5.3 mV/ns from about 48 mV to about 14 mV, but
the slow-ramp trip point moved from 8 mV early at ss_cold to 16 mV late at ff_hot. At the
balance of the inputs the second-stage output sits at the level of the pmirror diode, 0.48 V at
ss_cold and 0.90 V at ff_hot, and the inverter switches near half the supply, so the stage's
finite gain turned that difference into an input offset. Stronger boost or a wider limit did
not help; at 1 uA of limit the lag was 5.6 ns.

The inverter was replaced by a copy of the pmirror diode's pmos on out against a copy of the
vth-side current. It switches where out crosses pmirror, so the slow-ramp trip point stays
within 3 mV of vth at every corner and the lag at 5.3 mV/ns is 15 to 17 mV.
