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
| frame at tt | KLU, trtol 7, 2 ns, guard 0.1 V wide on both terms at vdd/2 | 83.9 us, 7.85 ns after a pulse rose | cause unrecorded |
| linearity at tt, 100 nA, both phases | the same | 153.0 and 92.9 us | cause unrecorded |
| linearity at ss_cold, dark | the same | 85.5 us | cause unrecorded |
| input_cap at ff_hot, 15 pF | the same | 10.9 us | cause unrecorded |
| linearity at tt, dark, gain refresh phase | KLU, trtol 7, 1 ns, timing term 0.1 V wide at Vclear, cmp term 0.15 V wide | 54.49 us, at a decision | cause unrecorded |

For a time the frame bench ran a second copy of each frame at trtol 1 and took the first that
reached the read-out, which doubled the CPU load of every frame and still left the benches
of several frames without a figure.

## Cause

Acquisition slices of 1.4 to 15 us with all node voltages saved up to the stop (scratch decks
beside the slice bench, outside the project) show where it happens: every stop falls at the
end of a pulse, where the one-shot's timing node reaches the threshold of the clear inverter
and the latch resets, or at a decision, where cmp rises through the latch's threshold. Before
each stop the step had grown to 0.5 to 3.6 ns on the slow ramp before the event, and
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
| step guard on the timing node and cmp, both 0.1 V wide at vdd/2, 30 pF | 0 of 3 | 1590 |
| step guard on the timing node and cmp, 100 pF | 0 of 3 | 1610 |

## Fix

The frame decks (benches/frames.py, shared by the frame, linearity, input_cap and slice
benches) use KLU, a 1 ns step limit (doc/failures/frame_step_limit.md) and a step guard.
The guard is an ideal capacitor of 30 pF on a node of its own, driven by a behavioural
source that reads the reset path's timing node and cmp and draws no current from them:

    tanh((v(xpix.xreset.width) - Vclear) / 0.1) + tanh((v(xpix.cmp) - vdd/2) / 0.1)

Its charge bends where the timing node passes the clear inverter's threshold Vclear and
where cmp passes mid-supply, so the step is short at the end of a pulse and at a decision and
never spans one. Vclear is measured at each corner by a DC sweep of the reset path alone
with the timing node forced, as the level at which the clear inverter's output crosses
mid-supply:

| Corner | Vclear | vdd/2 |
|---|---|---|
| tt | 0.688 V | 0.60 V |
| ss_cold | 0.566 V | 0.54 V |
| ff_hot | 0.847 V | 0.66 V |

The weak pull-down stack of the clear inverter puts its threshold well above mid-supply at
ff_hot, where a term centred on vdd/2 bent 0.19 V before the event.

A cmp term of 0.15 V (about 0.3 V wide) was tried and dropped. In a dark frame at tt
(gain refresh phase of the linearity bench) cmp climbed through the set latch's threshold
at only 15 mV/ns, the guard then let the step stay at the 1 ns limit, the latch flipped
inside one step and the frame stopped at 54.49 us. With the 0.1 V term the same frame ran to
its read-out (30 counts, 0 read-out errors), as it did with 0.05 V, and the 1.00 uA slice at
tt took 1,429 iterations a pulse against 1,460 with 0.15 V.

Each frame runs once. A frame that stops with timestep too small fails its bench, and no
figure is taken from another run. KLU is not used by the other benches, because the
stability bench's AC analysis did not finish with it in 15 minutes, against seconds with
Sparse.

## Notices of the logic's co-simulation

The Icarus shim prints "Error: time reversal (t1->t0) in Icarus Shim VPI!" when ngspice
rejects a point after the shim has been stepped past it. The notice alone fails nothing.
Every frame compares its serial reading with the comparator pulses that it counts itself
(readout_errors), and the linearity and input_cap benches fail when any of their frames
shows a difference, so a register that lost or gained a count cannot pass. The benches
print the number of notices. No slice at the kept settings gave a notice. They appeared
with gear at trtol 15 and 20 (up to 8 in 23 pulses) and with trap at up to 1.4 a pulse.

## Stops at the end of a pulse and in the logic's co-simulation (decision node guard kept)

A make test run with the guard above on the timing node, cmp and the comparator's decision node
and inverters gave no figure for the frame, linearity and input_cap benches: seven frames
stopped with timestep too small, all of them at 500 nA or 1.00 uA (frame at ss_cold 14.4 us and
ff_hot 28.5 us, input_cap at 15 pF at ss_cold 6.1 us and ff_hot 12.1 us, linearity at 1.00 uA at
tt 41.6 us, ss_cold 9.0 us and ff_hot 13.6 us). Each stop repeated at the same time when the
frame was run again from its deck, so each could be studied alone.

Two causes showed:

- The logic's output delay. d_cosim cuts back any step that runs more than its output delay
  past an output of Icarus, to a point just after that output. At 10 ps nearly every step
  that held a pulse edge was cut back, ngspice then rejected points that Icarus had already
  passed (the shim's time reversal notices, 8 to 20 in the runs before each stop), and some
  of those cuts ended with steps under the minimum. With the delay at 1 ns, the frame decks'
  step limit, no step is cut back: the seven frames ran with no notice, four of them ran past
  the time of their stop, two were ended before they reached it, and one stopped earlier.
- The pulse latch's turn. The 1.00 uA linearity frame at ss_cold stopped again at 3.84 us with
  the 1 ns delay and no notice. Every node saved up to the stop shows the end of a pulse:
  clear at 0.79 V, pulse halfway down at 0.60 V and the kit buffer behind it at its threshold,
  with steps of 0.2 to 0.3 ns spanning the latch's turn. A guard term on pulse, 0.1 V wide at
  mid-supply like the cmp term, shortens the steps through both edges of pulse; with it the
  same frame ran past 17 us with no notice, and the first stop at 9.0 us (with the 10 ps
  delay) did not recur.

Fix: d_cosim's output delay is 1 ns in circuits/logic_cosim.sp, about the kit flip-flop and
buffer delay at ss_cold, which nothing in the pixel depends on (qout is sampled 10 ns before a
shift edge and the DAC phases start 10 ns after one), and the guard has a fifth term,
tanh((v(xpix.pulse) - vdd/2) / 0.1).

With both changes, a make test run on a clean clone ran 29 of the 30 frames of the frame,
linearity and input_cap benches to their read-out with no time reversal notice. The dark frame
after the gain refresh at ff_hot stopped at 143.0 us, during the readout phase after the
measured acquisition, and linearity has no figure at ff_hot; it is on the pending list. The
power bench's pixel decks still ran without the frame solver, and its acquisition deck stopped
at 2.16 us; they now use the frame solver and step guard, with which the bench gives 9.49 uW and
96.9 fJ a count at tt.

The stop at ff_hot moves with the circuit. With the present trim_dac, the clean-clone CI run of
a4ea439 stopped the 1.00 uA frame after the offset refresh at 115.4 us, in its measured
acquisition, while the dark frame after the gain refresh ran to its end; the run of e16e987,
whose diffusion trims differ by a few tenths of a micrometre, stopped the confirming dark frame
at 11.76 us with ngspice naming det. Neither stop was traced, and linearity still has no figure
at ff_hot.

With the thick-oxide offset share of commit 26c1826, the frame bench at ff_hot stopped at
76.80 us, 110 ns after a pulse ended and before the next decision (signoff sim of the frame
bench outside CI, ngspice naming no node), while the frames at tt and ss_cold read 700 and 603
counts with no read-out error. Both bootstrap capacitors' bottom plates floated through
acquisition at about 0.37 V, held by nothing but junctions and off devices; the next commit
holds them at vss while count is high. In the clean-clone CI run of that commit, d34edc3, the
frame bench at ff_hot ran to its read-out (808 counts, no read-out error), and the linearity
bench's confirming dark frame at ff_hot stopped at 43.25 us instead. That run ended with exit 2
after 145 minutes (runs/test.txt). Besides the confirming dark frame at ff_hot, the 100 nA frame after the offset refresh at tt stopped at 80.24 us (ngspice naming
det) and the acquisition slice at 100 nA at tt, with the frame solver, at 4.29 us with pulse
low; the other frames and slices ran through. A copy of that slice's deck, run alone in 33
s, stops at the same 4.29424 us, and the last time point takes 1,414 Newton iterations while the
step is cut to 1.25e-21 s:

| Change to the copy | Stop |
|---|---|
| none, or 1.01 fF in place of 1 fF on a bootstrap capacitor's bottom plate (held at vss there) | 4.29424 us |
| offset hold junction trim 2.71u in place of 2.7u | 4.29424 us |
| thin-oxide in place of thick-oxide offset share nmos | 4.29424 us |
| itl4 of 40 or 100 in the option line | 4.29424 us, same iteration count |
| gain hold junction trim 5.31u in place of 5.3u | runs through |
| offset dummy 0.301u in place of 0.3u | runs through |
| offset dummy thin-oxide, or no dummy | runs through |
| no emptying device on count | runs through |

A change of 0.01 um in one junction trim decides between a stop and none, with no device that
the stop follows, so no change to the circuit was made for it; the rows that lost a figure are
on the pending list.

The linearity bench's runs of commit 9a1ea3e read both refresh phases in one run, and up to the
end of the frame after the offset refresh each run is the former offset phase run. In its
clean-clone CI run the 100 nA run at tt stopped at the same 80.24 us, ngspice naming det, and
the confirming dark frame at ff_hot, whose deck did not change, at the same 43.25 us. A trial of
the same bench with 12 us acquisitions at tt (outside the project) stopped its 1.00 uA run at
32.55 us, in the first acquisition. Its confirming frame was 12 us long, so its corrected
offset code, and with it the whole trajectory, differs from the full-length bench's.

Linear solver trials on copies of the three stopping decks (schematic), run outside CI with the benches of
commit 415d13b (the slice at 100 nA at tt; the linearity bench's 100 nA run at
tt; its confirming dark frame at ff_hot, now 48 us long):

| Change to the copy | Slice, 100 nA, tt | Linearity 100 nA run, tt | Confirming dark frame, ff_hot |
|---|---|---|---|
| none (KLU) | 4.29424 us | 80.24 us, ngspice naming det | 43.25 us |
| gmin 1e-10 or pivtol 1e-15 | 4.29424 us | | |
| rshunt 1e15 or 1e12 Ohm | runs through | | |
| rshunt 1e13 Ohm | 14.43 us | | |
| pivrel 1e-2 (KLU's pivoting tolerance) | runs through | 190.23 us | runs through, 39 counts |
| Sparse in place of KLU | runs through | runs through, 1,050 CPU s | runs through, 39 counts |

In the copies that run through, the slice's fourth pulse rises at 4.2954 us, so the stop falls
about 1 ns before it, in the comparator's decision. gmin and pivtol leave the stop where it
was, and whatever changes the pivots or the rounding moves it or removes it. KLU refactors
with the pivot order of its first factorisation and ngspice orders again only on an exactly
singular pivot, which fits a stop that a change of rounding decides; it is not shown. Sparse ran
all three through, but three of the thirty or so frame and slice runs of a CI run stop under
KLU, so three passes do not show that Sparse is free of the stop. Whole benches with Sparse for
both the frame solver and the reference (schematic, signoff sim outside CI, a scratch copy of 415d13b with
only that changed) settle it:

| Bench with Sparse | tt | ss_cold | ff_hot |
|---|---|---|---|
| slice, period error | 0.053% | 0.033% | 0.119% |
| linearity | 0.62% in both phases (31, 96 and 685 counts at code 726) | | 1.00 uA run stopped at 132.55 us, no node named |

Sparse moves the stops rather than removing them, so the solver was not changed. With the
linearity runs of two more corners going through, the pixel configuration would also take about
13,000 more CPU s on the host of the run of 9a1ea3e, past the CI time
(doc/failures/frame_run_time.md).

With the thin-oxide offset share of 0a0c389 (signoff sim, schematic) the slice runs through at
tt (0.052%, and 0.033% and 0.117% at ss_cold and ff_hot), and every linearity frame at ff_hot
runs to its read-out, but the 100 nA linearity run at tt stops at 192.64 us instead of 80.24 us.
The stops still follow the circuit's rounding; the linearity figure that ff_hot now gives is in
doc/failures/linearity_ff_hot.md.
