# One-shot latch released by a runt reset

The first reset_path cleared its pulse latch with `clear = nor(qb, width)`. When clear ended
the pulse, q fell and qb rose, so clear fell again two gate delays later, while setb was
still rising through the two series PMOS of the AOI gate. The latch was left near its
metastable point, and the transient solver stopped with "timestep too small" about 20 ns
into a pulse train driven from an ideal source.

Fix: clear became a plain inverter of the timing node, so it stays high until the node is
restored. The node is restored by s_az, which falls only after setb has risen (see "One-shot
stuck high at ff_hot when its own output restored the timing node"), so the latch cannot see
a runt reset.
