# Frame decks stepped over comparator decisions

Along the integrator ramp the solver grows its step to the 10 ns that the deck allows. When
vint reaches the threshold the comparator output moves within a nanosecond, and from a
10 ns step the Newton iteration did not recover: the frame stopped with "timestep too
small" at a decision, at a different count in each variant of the deck, with or without the
logic in d_cosim. A 2 ns step limit let the acquisition deck run 20 us at tt.

With the step guard in place the stops no longer set the limit, but the accuracy of the
decision does. At ss_cold the comparator output climbs through the set latch for about 2 ns
after vint has crossed the threshold, and the latch regenerates slowly. With a 2 ns limit
the solver took 2 ns steps into the start of that climb, where the reference run at reltol
1e-5 took 0.3 ns steps, and each decision came 0.31 ns late. The period of the 1.00 uA slice
was then 0.25% long against the reference, beyond the 0.2% that a solver setting may differ.
A guard term on vint against the gain level (20 and 50 mV wide) did not shorten those steps
and left the error at 0.30%.

Measured with the guard's cmp term 0.15 V wide:

| Step limit | Period error at ss_cold, 1.00 uA | Newton iterations a pulse |
|---|---|---|
| 2 ns | 0.245% | 1351 |
| 1.5 ns | 0.131% | 1404 |
| 1.25 ns | 0.080% | 1455 |
| 1 ns (kept) | 0.020% | 1521 |

Frame decks now limit the step to 1 ns. The other corners do not depend on it (tt 0.026% and
0.025%, ff_hot 0.045% and 0.111% at 2 ns and 1 ns), and it costs about 10% more iterations
at 1.00 uA and 40% more at 100 nA, where the ramp is long.
