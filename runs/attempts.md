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
| 4 | tail boost with a self-referenced output stage (kept) | 3.03, 3.65 and 2.46 ns on the core bench at tt, ss_cold and ff_hot |
| 5 | tail 150 to 250 nA, mirror ratio 1.33 to 3, boost limit 0.5 to 2 uA, input and diode widths | 3.0 ns or more on the ramp at tt |
| 6 | 300 um filters on the tail and load gates for the bias ripple (kept) | 3.11, 3.78 and 2.46 ns on the core bench |

The advance in the integrator feedback cancels the constant part of the delay: the core's
linearity is 0.11%, 0.16% and 0.19% at tt, ss_cold and ff_hot.

## Frame run time (plan budget, 15 CPU minutes at tt, 1.2 s a pulse)

See doc/failures/frame_run_time.md for the measurements behind each row.

| Attempt | What changed | Figure |
|---|---|---|
| 0 | first cut | 5.7 s a pulse |
| 1 | input block on vbl, 18 transistors | 2000 Newton iterations a pulse against 1750, with the boosted comparator and a shorter pulse |
| 2 | reset path as chains of early and late gates | 1990 iterations a pulse, dropped |
| 3 | switch drive from one skewed nor, bench-driven logic pins as wire loads | 1875 iterations a pulse, 4.5 s a pulse on the slice bench at tt |
| 4 | solver settings (reltol 1e-3, trap, xtrtol 7, step limits) | rejected: 3.4% period error, failed runs, or under 5% fewer iterations |
| 5 | trtol 7 kept through xtrtol (the configuration's own trtol=1 had kept the earlier xtrtol test from acting), KLU, reltol 3e-4 and 1e-3 | trtol 7 and KLU 23% fewer iterations within 0.04% of the period, but frames stopped within 30 us; reltol 3e-4 and 1e-3 0.72% and 0.77% short, rejected |
| 6 | step guard at pulse ends and decisions with trtol 7 and KLU (kept, doc/failures/frame_timestep.md) | 1630 iterations a pulse against 1750, 3.7 s a pulse on the slice bench at tt beside three frames |
| 7 | one-shot timing node discharged by a switched sink from vbn in place of the 0.15u/20u device, which had bootstrapped the node to 1.8 V on every pulse (kept) | on a 0.6 us acquisition deck at tt run side by side with the old circuit, 13% fewer Newton iterations and 11% less CPU; the slice bench at tt gave 2.57 s a pulse (30791 iterations for 23 pulses, period within 0.001% of reltol 1e-5), beside one other ngspice run |
| 8 | decision feedback, a pmos pair that lifts cmp once setb falls and until q rises | the core bench stopped at ss_cold with timestep too small at 4.28 us; not kept |

## power and switching_energy (at most 10 uW, and the plan's 100 fJ a count)

| Attempt | What changed | Figure |
|---|---|---|
| 0 | first cut | 9.58 uW at 984 counts without the logic and the DAC, 280 fJ a count |
| 1 | one-shot timing node into a starved inverter, three switch drive nodes, comparator output as a current-limited stage, power counted in three parts with the logic as kit gates | 11.57 uW at tt (9.79 uW acquisition, 1.87 uW logic, 9.36 uW communication), 250 fJ a count |
| 2 | supply split by block on the power bench's acquisition deck at tt (scratch copy outside the project, commit 4078f77): of 253 fJ a count, reset_path 142 fJ, comparator 84 fJ, the kit buffers of the logic view 30 fJ, the rest under 1 fJ; in reset_path the 0.15u/20u timing device put about 40 fF on q and bootstrapped the timing node. The timing node now falls through a minimum switch on q into a sink of 2.5 vbn units behind an rppd and cmim filter | 218 fJ a count on the same split deck; of reset_path's 109 fJ, the set latch 42 fJ (crowbar while cmp climbs through the aoi21), the switch drive 23 fJ, the timing node and clear inverter 20 fJ, the pulse inverters 17 fJ, the s_in gate 6 fJ. Acquisition 9.31 uW against 9.68 uW; the frame average is read by the power bench in CI |
| 3 | decision feedback on cmp against the set latch's crowbar (attempt 8 of the frame run time) | the core bench stopped at ss_cold; not kept |

## Over-trim recovery (plan budget, 10 us)

Thirteen attempts on input_rgc are listed in doc/failures/input_rgc_recovery_ss_cold.md. The
best kept figure is 12.85 us at ss_cold (9.27 us at tt, 7.14 us at ff_hot).
