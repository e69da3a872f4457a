# Sink current moves by 70 nA in communication at ss_cold

The first frames to reach the read-out at ss_cold and ff_hot (frame bench, schematic, commit
8262fdf, doc/failures/frame_timestep.md) print the largest excursion of the sink current
during communication B against its mean over the last stretch of the first acquisition:

| Corner | Excursion | Plan budget |
|---|---|---|
| tt | 4.1 nA (runs/test.txt) | 25 nA |
| ss_cold | -70.4 nA | 25 nA |
| ff_hot | 5.8 nA | 25 nA |

Read from the sink's source node over the whole saved frame at ss_cold (the frame bench
run on an idle machine with the deck that CI ran) against its level at 20 us:

| Time | Phase | Sink current against its level at 20 us |
|---|---|---|
| 1.0 to 3.3 us | communication A, offset hold still at its power-up level | +274 nA |
| 3.8 us | first acquisition, after the refresh | +156 nA |
| 4.3 us | count falls, communication B begins | +50 nA |
| 5.0 us | communication B | +11.5 nA |
| 6.0 to 100 us | communication B and the measured acquisition | within 2 nA |

At tt and ff_hot the same reading stays within 7 nA throughout.

Cause: the figure is the sink still settling from the first offset refresh after power-up, not
a drift that communication causes. The refresh in communication A moves the offset hold from
its power-up level, and the sink loop at ss_cold needs about 1.5 us to follow; the frame's
first acquisition lasts 1 us, so the level taken as settled before count falls is itself
50 nA off, and the excursion in communication B is the rest of the settling. A 2.2 us slice
at ss_cold from the same reset state with count falling and no refresh moved the sink by
under 3 nA (scratch deck beside the slice bench, outside the project).

Fix: the frame bench's first acquisition is now 4 us (benches/frames.py), so count falls about
4 us after the refresh of communication A, where the sink at ss_cold is within 2 nA of its
final level, and the excursion in communication B is read against a level that has settled.
This adds about 23 pulses to a frame at 1.00 uA. The figure stays listed as sink-comm-drift in
signoff/pending until a frame run at every corner prints it.
