# Long frames stop with timestep too small

Whole-pixel frames stopped with "timestep too small" deep into an acquisition, with no error
before and no pattern in the counts that preceded the stop:

| Run | Settings | Stop | Node named by ngspice |
|---|---|---|---|
| frame at ff_hot, before the last bias filter and DAC changes | Sparse, trtol 1, 2 ns step limit | 68.2 us, after 551 counts | det |
| frame at ff_hot | Sparse, trtol 1, 2 ns | 36.8 us | xpix.vbp |
| frame at ff_hot | Sparse, trtol 1, 1.5 ns | 32.2 us | vrefh |
| frame at ss_cold | Sparse, trtol 1, 2 ns and 1.5 ns | 53.6 and 55.8 us | cause unrecorded |
| input_cap at tt, 15 pF, 500 nA | Sparse, trtol 1, 2 ns | 49.3 us | cause unrecorded |
| frame at ff_hot | KLU, trtol 1, 2 ns | 54.8 us, 6.3 ns after a pulse rose | xpix.hold |
| frames at tt and ff_hot | KLU, trtol 7, 2 ns | 29.6 and 28.7 us | cause unrecorded, vrefh |

## Cause

Acquisition slices of 1.4 to 15 us with all node voltages saved up to the stop (scratch decks
beside the slice bench, outside the project) show where it happens: every stop falls at the
end of a pulse, where the one-shot's timing node reaches the threshold of the clear inverter
and the latch resets, or at a decision, where cmp rises through the latch's threshold. Before
each stop the step had grown to 0.5 to 3.6 ns on the slow ramp that leads to the event, and
the step that spans the event fails to converge. ngspice then cuts the step by eight again and
again down to 2.5e-21 s and never converges, where a shorter step from the last accepted
point should: the stop is not the event itself but the failure to recover from one rejected
step. The node that ngspice names is only the first that fails its test, so it changes from
run to run. A deterministic stop of the core bench at ss_cold (144 nA, a decision, 3.23 us)
ran through with KLU as the linear solver and with a 2 ns step limit in place of 5 ns.

Measured on 3 us slices at tt with trtol 7, where the stop comes within about 1 us, four runs
with different 1e-20 to 1e-26 S shunts (which only move the trajectory):

| Variant | Runs that stopped |
|---|---|
| Sparse | 4 of 4 |
| KLU | 0 of 4 |
| Sparse, clear inverter without its always-on stack device | 0 of 4, but whole frames with it stopped at 15 and 20 us, so it was not kept |

and on 15 us slices at ff_hot with KLU and trtol 7, three runs each:

| Variant | Runs that stopped | Newton iterations a pulse |
|---|---|---|
| no guard | 2 of 3 (pulse end at 3.6 us, decision at 13.4 us) | 1280 |
| step guard on the timing node, cmp, setb and clear, 100 pF | 0 of 3 | 2060 |
| step guard on the timing node and cmp, 30 pF (kept) | 0 of 3 | 1590 |
| step guard on the timing node and cmp, 100 pF | 0 of 3 | 1610 |

## Fix

The frame decks (benches/frames.py, shared by the frame, linearity, input_cap and slice
benches) use KLU and a step guard: an ideal capacitor on a node of its own, driven by a
behavioural source that reads the reset path's timing node and cmp and draws no current from
them. Its charge bends where either passes mid-supply, so the step is short at the end of a
pulse and at a decision and never jumps across one. The slice bench runs the same guard and
solver at reltol 1e-5 and trtol 1 as its reference (runs/solver.txt).

The guard makes a stop rare, not impossible: on the idle machine the frames at ss_cold and
ff_hot ran to the read-out (832 and 857 counts, 0 read-out errors), and the frame at tt stopped
at 83.9 us, 7.85 ns after a pulse rose, after 605 counts. The frame bench therefore runs a
second copy of each frame at trtol 1 beside the first, in place of the earlier copy with a
1.5 ns step limit, and takes the first that reaches the read-out. In the clean-clone CI run
(runs/test.txt) the copy at trtol 1 gave the reading at tt, 750 counts with 0 read-out errors,
and the copies at trtol 7 those at ss_cold and ff_hot; the stop at tt repeated at the same
instant, so the frames are deterministic.

KLU is not used by the other benches: the stability bench's AC analysis did not finish with it
in 15 minutes, against seconds with Sparse.

## The benches of several frames

The first runs of make linearity and make input-cap on this circuit (commit 87068ac,
runs/linearity.txt and runs/input-cap.txt), 24 frames run side by side without second copies,
showed that the guard does not make a stop rare enough for benches of many frames:

| Frame | Stop |
|---|---|
| linearity tt, 100 nA after the offset refresh | timestep too small at 153.0 us |
| linearity tt, 100 nA after the gain refresh | timestep too small at 92.9 us |
| linearity ss_cold, dark after the offset refresh | timestep too small at 85.5 us |
| linearity ff_hot, dark and 100 nA after the offset refresh | two "time reversal in Icarus Shim VPI" errors each |
| input_cap ff_hot, 15 pF | timestep too small at 10.9 us |

Four stops in the frames that ended, most of them in frames at low signal, whose long ramps let
the step grow before an event. The time reversal errors come from the logic's co-simulation:
ngspice stepped the Icarus shim to a time and then rejected that point, and the shim cannot go
back. The benches count either as a failure, so linearity gave no figure at any corner and
input_cap none at ff_hot. The input_cap runs that ended gave 0% at tt and ss_cold (409 and 365
counts with 15 pF and with 1 pF).

Not done yet: the linearity and input_cap benches are to run each frame with a second copy, as
the frame bench does, and the cause of the time reversal in the shim is to be found.
