# Switch drive ordered by thresholds closed S_int before S_az opened

The earlier reset path ordered its switches by the thresholds of slowly moving gates. s_int
fell at once and rose through a weak pull-up, s_az was a skewed inverter of s_int, and the
pmos half of S_int took its gate from s_az. On the timing bench, with the real integrator as
the load, s_int rose 0.19, 0.28 and 0.20 ns before s_az fell at tt, ss_cold and ff_hot, so
S_int closed and S_rst opened while S_az still held the drain of M1 on sum. At the start of
a pulse s_in, s_int, s_intb and s_az switched within 0.02 to 0.09 ns of one another.

Cause: an edge read at a threshold is only ordered against another edge as long as both
thresholds and both slopes track, and they moved apart at every corner. The pmos half of
S_int gated by s_az closed exactly as S_az opened.

Fix: every drive signal is a gate whose input is the edge before it in the required order.
s_in opens on pulse, s_int follows through a long pull-down, s_intb is the inverter of
s_int, and s_az is pulled up from s_intb itself, so it cannot close S_az before the pmos
half of S_int is open. At the end setb rising drops s_az, s_az falling lets s_int rise, and
s_intb falling releases s_in. The smallest gap is 0.13 ns at ff_hot (end of a pulse, S_az to
S_int) and over ten mismatch samples at ff_hot it is 0.129 ns. The timing bench holds every
gap to at least 0.1 ns at each corner.
