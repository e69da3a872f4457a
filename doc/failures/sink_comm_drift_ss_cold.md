# Sink current moves by 70 nA in communication at ss_cold

The first frames to reach the read-out at ss_cold and ff_hot (frame bench, schematic, commit
8262fdf, doc/failures/frame_timestep.md) print the largest excursion of the sink current
during communication B against its mean over the last stretch of the first acquisition:

| Corner | Excursion | Plan budget |
|---|---|---|
| tt | 4.2 nA (runs/test.txt) | 25 nA |
| ss_cold | -70.4 nA | 25 nA |
| ff_hot | 5.8 nA | 25 nA |

Read from the sink's source node in the saved frame at ss_cold, the current is already
22.8 nA low at the moment count falls, reaches -60 nA 0.7 us later and then stays between
-69 and -70.4 nA to the end of the phase. It is a step between the acquisition and
communication states, not a glitch of the serial load or of the share, which come later in
the phase.

Cause not established yet. The change at count falling is the integrator going into its
reset state with S_in closed, which moves the voltage that det settles at; the sink's output
conductance at ss_cold, where its cascode has the least headroom, would turn that into a
current step. The next run is the sink bench with det stepped by the difference between the
two states, at ss_cold. The item stands as sink-comm-drift in signoff/pending.
