# Attempts at missed limits

Each row is one recorded attempt at a limit that is still missed, with what changed and the
figure it gave, all on the schematic. Runs before the present commit were made on the
working tree of that time and are not repeated.

## core_delay (project row, at most 3 ns at 1.04 uA net)

The delay is read on the core bench, or on a stand-alone ramp at the 5.3 mV/ns slope of
1.04 uA where the core bench did not exist yet.

| Attempt | What changed | Figure |
|---|---|---|
| 0 | first cut, no boost | 9.1 ns on the ramp at tt |
| 1 | tail boost with a current limit, output straight from the mirror | 2.8, 6.0 and 0 ns on the ramp at tt, ss_cold and ff_hot, slow-ramp trip moving by 25 mV |
| 2 | cross-coupled loads in place of the boost | 8 to 10 ns on the ramp |
| 3 | tail boost with the old output inverter | 3.6 to 6.6 ns on the ramp, trip moving by 24 mV over the corners |
| 4 | tail boost with a self-referenced output stage | 3.03, 3.65 and 2.46 ns on the core bench at tt, ss_cold and ff_hot |
| 5 | tail 150 to 250 nA, mirror ratio 1.33 to 3, boost limit 0.5 to 2 uA, input and diode widths | 3.0 ns or more on the ramp at tt |
| 6 | 300 um filters on the tail and load gates for the bias ripple | 3.11, 3.78 and 2.46 ns on the core bench |
| 7 | diodes and mirrors at L of 0.5 or 1 um, 1:1, boost of two to three times with a limit | 8 to 11 ns on the ramp at tt |
| 8 | latch loads on the input pair | 8.6 ns at 1.8 uA of tail |
| 9 | static tail, no boost | 4.9 ns on the ramp at tt |
| 10 | boost of 0.8 to 0.95 of the mirrored current without a limit | 3.2 to 3.3 ns, but 8.6 uA held after the decision at tt |
| 11 | boost near twice, cut by cmp | 3.7 ns, wider spread over samples |
| 12 | positive feedback from the decision node | early trips or a latch that held at rest |
| 13 | boost shaped as a bump | 2.5 ns and 86 fJ a count, but the linearity sigma over samples rose to 0.5 to 0.6% |
| 14 | boost limited on vbpc, seven-unit tail under a cascode (kept) | 3.07, 5.57 and 1.13 ns on the core bench at tt, ss_cold and ff_hot |

With long mirrors and about 1 uA of decision current the decision node integrates a difference
current that grows with the ramp, which lands near 3 ns at tt. The faster variants widened the
spread of the linearity error over mismatch samples, which the row on every sample does not
allow. The advance network in the integrator cancels the constant part of the delay: the core's
linearity is within 0.2% at the three corners and within 0.51% in each of twenty samples.

## core_linearity_samples (project row, at most 1.0% in every sample at tt and ss_cold)

| Attempt | What changed | Figure |
|---|---|---|
| 1 | 1:1 mirrors at L of 0.5 um, boost limited on vbpc, cascoded tail (the review's G1) | -0.49 to +0.51% over twenty samples |
| 2 | the same circuit on new draws after a device was added to ptat_bias | -1.21 to +0.93%, ss_cold sample 4 over the row |
| 3 | comparator mirrors, diodes, boost and limit at four times the area, L 1 um | nominal -2.12% at tt and -2.36% at ss_cold, delay 7.6 and 10.7 ns |
| 4 | the same devices at four times the width, L 0.5 um | nominal -1.83% at tt and -2.40% at ss_cold, delay 5.1 and 9.5 ns |

The error of each sample follows the comparator's boost energy a decision, set by the mismatch
of its 0.5 um mirrors (doc/failures/comparator_core_samples.md). Larger mirrors match better
but slow the decision beyond what the advance network cancels.

## Frame cost (plan budget, 170,000 device evaluations a pulse)

Every solver setting tried on the acquisition slice is in doc/failures/frame_run_time.md, with
its iterations, evaluations and period error. The kept setting (gear, reltol 1e-4, trtol 7
through xtrtol, KLU, a 1 ns step limit and the step guard) costs about 280,000 to 306,000
evaluations a pulse on the 1.00 uA slice over the three corners and 296,000 on the frame at tt,
about 1.75 times the budget. With the guard's term on the pulse latch, which ended the frames'
stops at pulse ends, the frames of a clean-clone run of 3ec90de cost 357,000, 375,000 and
339,000 evaluations a pulse at tt, ss_cold and ff_hot. Cheaper settings failed the 0.2% agreement with reltol 1e-5 at
ss_cold or ff_hot or stopped with timestep too small.

## Over-trim recovery (plan budget, 10 us)

Thirteen attempts on input_rgc are listed in doc/failures/input_rgc_recovery_ss_cold.md. The
best kept figure is 12.85 us at ss_cold (9.27 us at tt, 7.14 us at ff_hot).
