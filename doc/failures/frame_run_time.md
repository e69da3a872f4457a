# Whole-pixel frame far over its simulation budget

A frame costs about 4.5 CPU seconds a pulse at tt (slice bench), against 1.2 s in the plan,
so a frame of about 750 counts takes close to an hour. The first cut took 5.7 s a pulse with
about 292 transistors. Three changes were made and measured on a 3 us acquisition slice
with iterations counted by ngspice:

| Change | Newton iterations a pulse | Result |
|---|---|---|
| first cut, 292 transistors, reset path with a 24 ns pulse | 1750 | reference |
| input_rgc from 91 to 18 transistors on vbl, boosted comparator, 9 ns pulse | 2000 | fewer devices, more edges |
| reset path rebuilt as two chains of early and late gates | 1990 | 12% more iterations than the old structure, dropped |
| switch drive reduced to s_int, s_az and s_in from one skewed nor | 1875 | kept, 6% fewer |
| bench-driven logic pins as wire loads instead of kit buffers | | kept, 192 transistors in all |

About 390 accepted time points fall in each pulse, a third of them in the 2 ns around each of
the two switching sequences, where the step stays near 5 to 10 ps across about 30 gate
edges. A third of the time points are rejected. Faster or slower edges do not change the
count much, because a step that resolves an edge scales with the edge.

Solver settings were measured against reltol 1e-5 on the same slice (runs/solver.txt):

| Setting | Iterations | Period against reltol 1e-5 |
|---|---|---|
| gear, reltol 1e-4, 2 ns step limit (kept) | 1 | within 0.01% |
| gear, reltol 1e-3 | 0.69 | stopped with timestep too small |
| gear, reltol 1e-3, 10 ns step limit | 0.58 | 3.4% short |
| trap, reltol 1e-3 | | "time reversal" errors from the Icarus shim void the run |
| gear with xtrtol 7 | 1.00 | no change, because the configuration set trtol=1 itself, so there was nothing for xtrtol to keep |
| gear with a 4 ns or 10 ns step limit | 0.97, 0.95 | kept at 2 ns for the comparator decisions |
| logic as kit gates instead of d_cosim | 1.36 with 400 more devices | XSPICE does not cause the rejected points |

A later round on the same slice, with the frame decks' present solver (doc/failures/frame_timestep.md):

| Setting | Iterations | Period against reltol 1e-5 |
|---|---|---|
| gear, reltol 1e-4, trtol 7 kept through xtrtol, KLU | 0.77 | within 0.04% at every corner |
| the same with reltol 3e-4 | 0.57 | 0.07% short at tt, 0.72% short at ff_hot: rejected |
| the same with reltol 1e-3 | 0.30 | 0.77% short at tt: rejected |
| trtol 7 and KLU with the step guard (kept) | 0.93 | within 0.02% (runs/solver.txt) |

A change of the circuit for its switching energy (doc/failures/oneshot_timing_device_energy.md)
also shortened the pulse for the simulator: the one-shot's timing node had been bootstrapped
above the supply by a 0.15u/20u device on q on every pulse. With a minimum switch into a
filtered sink in its place, a 0.6 us acquisition deck at tt run side by side with the old
circuit took 13% fewer Newton iterations and 11% less CPU, and the slice bench at tt gave
2.57 s a pulse beside one other ngspice run (23 pulses, 30791 iterations, period within 0.001%
of the reltol 1e-5 run). A pmos pair that made the decision regenerative stopped the core bench
at ss_cold and was not kept.

trtol 7 alone would save a quarter of the iterations, but without the guard the frames stopped
within 30 us; the guard spends most of that saving again on short steps at each pulse end and
decision.

The 15 minute budget is not met, and the frame bench's cpu_s_per_pulse shows the figure.
The linearity and input capacitance benches, which need several frames a corner, run outside
CI in benches/long.toml.
