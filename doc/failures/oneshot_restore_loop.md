# One-shot stuck high at ff_hot when its own output restored the timing node

With pulse, the latch output, driving both the discharge and the restore of the timing node,
the timing bench at ff_hot never ended its first pulse. pulse hovered between 0.8 and 1.3 V,
width between 0.76 and 0.85 V and clear between 0.26 and 0.66 V for the whole run, and no
switch edge followed a comparator pulse.

Cause: as clear rose, pulse dipped by a few hundred millivolts, which turned on the restore
pmos (its threshold is lowest at ff_hot) before setb could rise through its weak pull-up.
width then rose again and clear fell. The loop through width and clear is inverting, so it
held pulse at a middle level instead of letting the latch reset.

Fix: s_az drives the timing node in place of pulse. s_az rises at the end of the start
sequence and falls only after setb has risen, so the latch has reset before width is
restored. While count is low or full is high s_az stays high, the node stays discharged with
no current in the sink, and clear holds the latch reset.
