# Whole-pixel frame far over its simulation budget

A frame is budgeted at 170,000 device evaluations a pulse at every corner, where an
evaluation is one transistor in one Newton iteration. The frame and slice benches count
both from ngspice itself: Newton iterations of the transient from `rusage all`, and
transistors from `inventory`, which lists every PSP instance of the deck, the kit buffer
cells of the logic view included (200 in the present pixel). CPU seconds are printed beside
them but judge nothing, because the same slice of 30,791 iterations took 25 to 86 s with the
host's load.

The kept settings cost 1,429 iterations a pulse at tt, 1,529 at ss_cold and 1,397 at
ff_hot on the 1.00 uA slice, which is 286,000, 306,000 and 279,000 evaluations a pulse. The
frame at tt took 1,480 iterations and 296,000 evaluations a pulse over its 769 pulses,
communication included. The budget is missed by a factor of about 1.8.

Frames at tt, each on one core of a shared host:

| Frame | Pulses | Evaluations a pulse | CPU s |
|---|---|---|---|
| frame, 1.00 uA | 769 | 296,000 | 1089 |
| input_cap, 500 nA, 15 pF and 1 pF | 411 each | 374,000 | 763 and 766 |
| linearity, confirming dark frame | 52 | 1,157,000 | 278 |
| linearity, dark, offset and gain phase | 30 each | 3,160,000 and 3,297,000 | 478 and 472 |
| linearity, 100 nA, offset and gain phase | 111 and 104 | 1,054,000 and 1,149,000 | 563 and 596 |
| linearity, 1.00 uA, offset and gain phase | 760 and 755 | 378,000 and 382,000 | 1396 and 1454 |

The linearity frames run two acquisitions of 96 us, so the dark and 100 nA frames are
dominated by the 1 ns step limit on their ramps rather than by their pulses.

## Circuit changes

The first cut took 5.7 s a pulse with about 292 transistors. Measured on a 3 us acquisition
slice with iterations counted by ngspice:

| Change | Newton iterations a pulse | Result |
|---|---|---|
| first cut, 292 transistors, reset path with a 24 ns pulse | 1750 | reference |
| input_rgc from 91 to 18 transistors on vbl, boosted comparator, 9 ns pulse | 2000 | fewer devices, more edges |
| reset path rebuilt as two chains of early and late gates | 1990 | 12% more iterations than the old structure, dropped |
| switch drive reduced to s_int, s_az and s_in from one skewed nor | 1875 | kept, 6% fewer |
| bench-driven logic pins as wire loads instead of kit buffers | | kept, 192 transistors in all |
| one-shot timing node discharged by a switched vbn sink in place of a 0.15u/20u device that bootstrapped it (doc/failures/oneshot_timing_device_energy.md) | 13% fewer on a 0.6 us deck | kept |

About 270 accepted time points fall in each pulse at 1.00 uA, most of them in the 2 ns
around the decision and around each of the two switching sequences, where the step stays
near 5 to 30 ps across about 30 gate edges. A fifth of the time points are rejected, and each
point takes about 3.7 Newton iterations. Faster or slower edges do not change the count
much, because a step that resolves an edge scales with the edge.

## Solver settings

Every setting below was run on the acquisition slices of the slice bench (3.2 us at
1.00 uA, 16 us at 100 nA, from the reset state) and compared with gear at reltol 1e-5 and
trtol 1 with the same guard. A setting may be kept only where the mean period agrees within
0.2% at every corner and at both signals. Unless stated, each row is gear at reltol 1e-4,
trtol 7 through xtrtol, KLU, a 2 ns step limit and the guard of doc/failures/frame_timestep.md
with both terms 0.15 V wide. Iterations and evaluations are a pulse at 1.00 uA, and the error
is the signed period error at 1.00 uA and at 100 nA.

| Setting | Corner | Iterations | Evaluations | Error at 1.00 uA, 100 nA |
|---|---|---|---|---|
| as stated | tt | 1271 | 254,000 | +0.038%, +0.065% |
| as stated | ss_cold | 1346 | 269,000 | +0.270%, +0.043% |
| as stated | ff_hot | 1240 | 248,000 | +0.137%, +0.163% |
| 5 ns step limit | tt | 1260 | 252,000 | +0.053%, +0.065% |
| 10 ns step limit | tt | 1225 | 245,000 | +0.015%, +0.059% |
| 1.5 ns step limit | ss_cold | 1399 | 280,000 | +0.162% |
| 1 ns step limit | tt | 1398 | 280,000 | +0.009%, +0.071% |
| 1 ns step limit | ss_cold | 1513 | 303,000 | +0.052%, +0.050% |
| 1 ns step limit | ff_hot | 1349 | 270,000 | +0.189%, +0.132% |
| trtol 3 | ss_cold | 1666 | 333,000 | +0.203% |
| trtol 10 | tt | 1195 | 239,000 | +0.008%, +0.098% |
| trtol 15 | tt | 1113 | 223,000 | +0.020% |
| trtol 20 | tt | 1065 | 213,000 | +0.020%, 8 time reversal notices |
| trtol 15, 5 ns step limit | tt | 1093 | 219,000 | +0.045%, +0.170% |
| trtol 20, 10 ns step limit | tt | 975 | 195,000 | -0.190%, +0.270% |
| trtol 20, reltol 1.5e-4 | tt | stopped at 2.78 us | | +0.270% at 100 nA |
| reltol 5e-5 | ss_cold | 1622 | 324,000 | +0.222% |
| reltol 1.5e-4 | tt | 1164 | 233,000 | -0.007% |
| reltol 2e-4 | tt | 1120 | 224,000 | +0.049%, +0.227% |
| chgtol 3e-14 | tt | 1141 | 228,000 | -0.025% |
| chgtol 1e-13 | tt | 1032 | 206,000 | -0.140% |
| chgtol 1e-13, trtol 15 | tt | 978 | 196,000 | -0.103% |
| trtol 15, chgtol 5e-14 | tt | 1048 | 210,000 | -0.052% |
| trtol 20, chgtol 3e-14 | tt | 997 | 199,000 | -0.011% |
| trtol 20, chgtol 3e-14 | ss_cold | 1039 | 208,000 | +0.228%, +0.100% |
| trtol 20, chgtol 3e-14 | ff_hot | 1116 | 223,000 | +1.006%, +0.502% |
| 1 ns step limit, chgtol 3e-14 | ss_cold | 1394 | 279,000 | +0.020% |
| 1 ns step limit, chgtol 3e-14 | ff_hot | 1230 | 246,000 | +0.298%, +0.158% |
| 1 ns step limit, trtol 15 | ss_cold | 1355 | 271,000 | +0.045%, 6 notices |
| 1 ns step limit, trtol 20, chgtol 3e-14 | ss_cold | 1196 | 239,000 | +0.038% |
| 1 ns step limit, trtol 20, chgtol 3e-14 | ff_hot | 1636 | 327,000 | +0.776%, +0.658% |
| 1 ns step limit, trtol 20, chgtol 1e-13 | ff_hot | 1249 | 250,000 | +0.983%, +0.652% |
| abstol 1e-10 | tt | 1234 | 247,000 | +0.032% |
| Sparse in place of KLU | tt | 1276 | 255,000 | +0.038% |
| itl4 6 or 20, maxord 3 | tt | 1271 | 254,000 | no change at all |
| guard 0.25 V wide | tt | 1232 | 246,000 | +0.083% |
| guard capacitor 3 fF | tt | 1080 | 216,000 | +0.193% |
| guard capacitor 1 fF | tt | 1204 | 241,000 | +0.307% |
| guard term on vint against gain_gate, 20 mV | ss_cold | 1436 | 287,000 | +0.305% |
| guard term on vint against gain_gate, 50 mV | ss_cold | 1381 | 276,000 | +0.308% |
| the same with a 5 ns step limit | ss_cold | 1312 | 262,000 | +0.533% |
| trap | tt | 955 | 191,000 | +0.020%, +0.032%, 4 notices |
| trap | ss_cold | stopped | | |
| trap, reltol 1.5e-4 | tt | 893 | 179,000 | +0.018%, +0.022%, 32 notices |
| trap, reltol 1.5e-4 | ss_cold | 907 | 181,000 | -0.143%, +0.014% |
| trap, reltol 1.5e-4 | ff_hot | 923 | 185,000 | -0.084%, +0.344% |
| trap, reltol 2e-4 | tt | 794 | 159,000 | -0.154%, +0.035% |
| trap, reltol 2e-4, trtol 5 | tt | 955 | 191,000 | +0.020%, +0.017% |
| trap, reltol 3e-4 | tt | 546 | 109,000 | -5.53%, -6.74% |
| trap, trtol 10 | tt | 936 | 187,000 | +0.016%, stopped at 100 nA |
| trap, trtol 15 | tt | 745 | 149,000 | -0.427%, +0.018% |
| trap, 4 ns step limit | tt | 897 | 179,000 | -0.861%, +0.019% |
| trap, 10 ns step limit | tt | 866 | 173,000 | -1.035%, -0.349% |
| trap, trtol 10, 10 ns step limit | tt | 619 | 124,000 | -3.23%, stopped at 100 nA |
| trap, reltol 1.5e-4, 4 ns step limit | tt | 818 | 164,000 | -0.149%, -0.034% |
| trap, reltol 1.5e-4, trtol 10 | tt | 729 | 146,000 | -0.634%, +0.022% |
| trap, reltol 2e-4, guard 0.25 V wide | tt | 695 | 139,000 | -0.796%, -0.129% |
| trap, chgtol 3e-14 | tt | 894 | 179,000 | +0.107% |
| trap, chgtol 2e-14, reltol 1.5e-4 | tt | 793 | 159,000 | -0.610% |
| trap, chgtol 2e-14, trtol 10 | tt | 846 | 169,000 | -0.291% |
| trap, xmu 0.4, reltol 2e-4 | tt | 913 | 183,000 | -0.078%, 23 notices |
| trap, xmu 0.45, reltol 2e-4 | tt | 846 | 169,000 | -0.072%, 22 notices |
| trap, xmu 0.4, chgtol 2e-14, reltol 1.5e-4 | tt | stopped at 2.39 us | | |
| timing term 0.1 V wide (kept) | tt | 1326 | 265,000 | +0.026%, +0.018% |
| timing term 0.1 V wide | ss_cold | 1351 | 270,000 | +0.245%, +0.018% |
| timing term 0.1 V wide | ff_hot | 1332 | 266,000 | +0.045%, +0.065% |
| timing term 0.1 V wide, 1.25 ns step limit | ss_cold | 1455 | 291,000 | +0.080% |
| timing term 0.1 V wide, 1.5 ns step limit | ss_cold | 1404 | 281,000 | +0.131% |
| timing term 0.1 V wide, 1 ns step limit | tt | 1460 | 292,000 | +0.025%, +0.020% |
| the same | ss_cold | 1521 | 304,000 | +0.020%, +0.022% |
| the same | ff_hot | 1426 | 285,000 | +0.111%, +0.065% |
| the same, slice bench with its reference also at 1 ns | tt | 1460 | 292,000 | 0.030%, 0.019% |
| the same | ss_cold | 1521 | 304,000 | 0.055%, 0.021% |
| the same | ff_hot | 1426 | 285,000 | 0.102%, 0.066% |
| the same with a cmp term 0.05 V wide | tt | 1449 | 290,000 | +0.058% |
| the same with a cmp term 0.1 V wide (kept), slice bench | tt | 1429 | 286,000 | 0.018%, 0.026% |
| the same | ss_cold | 1529 | 306,000 | 0.068%, 0.023% |
| the same | ff_hot | 1397 | 279,000 | 0.114%, 0.043% |

Settings that loosen the truncation error (trtol, reltol, chgtol) miss the decision at
ss_cold and the pulse width at ff_hot, where the one-shot ends up to 0.15 ns late. trap is
cheaper at tt but stops at ss_cold and gives erratic periods (jitter of 0.5 to 4 ns between
pulses, against 0.15 ns in the reference) as soon as any tolerance is eased. The kept
settings are gear at reltol 1e-4, trtol 7 through xtrtol, KLU, a 1 ns step limit and the
guard with both terms 0.1 V wide. A 0.15 V cmp term let a dark frame stop at a slow decision
(doc/failures/frame_timestep.md).

The budget needs about 40% fewer evaluations than the kept settings, which only fewer
transistors or fewer edges a pulse can give.

## Run time of the pixel configuration

In the clean-clone CI run of d34edc3 the pixel configuration took 7,736 s with 49,090 CPU s
in ngspice runs, on a host where the frame at tt took 3,080 CPU s against 1,424 s the day
before. The linearity bench took 22,906 CPU s although two of its corners stopped early, the
input_cap bench 11,449 s and the frame bench 9,081 s. A linearity bench that runs through at
every corner costs about 15,000 CPU s a corner on such a host, and the gain phase's 1.00 uA
run alone took 4,870 s at ss_cold.

The linearity bench now reads both refresh phases in one run for each signal. Communications
A and B convert the offset word, C the gain word, and the acquisitions after B and C are the
frames after an offset refresh and after a gain refresh, the latter with the offset hold
drooped for a whole frame as before. Three runs of about 243 us replace six of 143 and 205 us,
so the bench simulates 30% less time, and a bench's runs take free cores in the order listed,
the 1.00 uA run first. In the clean-clone CI run of 9a1ea3e the bench at ss_cold took 8,631 CPU s
(686, 1,356, 1,797 and 4,793 s for the confirming frame and the dark, 100 nA and 1.00 uA runs)
where the run of d34edc3 had taken 14,945 s on a host about 1.3 times slower, and it read the
same 35, 91 and 599 counts after the offset refresh. The 1.00 uA run is 18% longer than the gain
phase's run was and bounded the pixel configuration's 5,519 s. signoff started the frame bench
and linearity at tt and ss_cold first, as before, although linearity now leads the benches in
signoff/pixel.toml.

A guard term on vint against the gain level let the step limit grow on the ramps. Slice bench
at each corner, the reference unchanged at gear, reltol 1e-5, trtol 1 and 1 ns (in the CI run
of d34edc3, 1 ns without the term: 0.033% and 0.031% at ss_cold, 0.119% and 0.091% at ff_hot,
4,698 and 3,757 iterations a pulse at 100 nA):

| Step limit, term width | Corner | Iterations a pulse at 100 nA, 1.00 uA | Error at 100 nA, 1.00 uA |
|---|---|---|---|
| 5 ns, 20 mV | ss_cold | 2331, 1903 | 0.079%, 0.069% |
| 10 ns, 20 mV | ss_cold | 2116, 1857 | 0.079%, 0.068% |
| 5 ns, 50 mV | ss_cold | 2274, 1869 | 0.079%, 0.061% |
| 10 ns, 50 mV | ss_cold | stopped at 7.37 us at 100 nA | |
| 5 ns, 20 mV | tt | 2237, 1902 | 0.104%, 0.078% |
| 10 ns, 20 mV | tt | 1988, 1893 | 0.040%, 0.079% |
| 2 ns, 20 mV | ff_hot | 2743, - | 0.194%, 0.173% |
| 3 ns, 20 mV | ff_hot | 2366, - | 0.194%, 0.176% |
| 5 ns, 20 mV | ff_hot | 2070, 1864 | 0.195%, 0.173% |
| 5 ns, 10 mV | ff_hot | 2042, - | 0.198%, 0.169% |
| 10 ns, 20 mV | ff_hot | 1890, 1887 | 0.199%, 0.173% |

The term halves the cost of the 100 nA slice and leaves the 1.00 uA slice as it was, because
the pulses' edges, not the ramp, set the steps there. At ff_hot it makes every decision about
0.1 ns later than the reference whatever the step limit, which leaves at most 0.006 points
of the 0.2% allowed.
It was not kept: a solver that sits at its own limit at one corner would move every frame's
trajectory for a figure that the next circuit change can push past it.

The CI run of the commits up to 33edb04, whose benches are those of 9a1ea3e, passed the 120
minutes that a run may take and did not land; the clean-clone run of 9a1ea3e here had taken 108. Three changes shorten the
linearity bench's chain of runs at ss_cold and fill the cores that the pixel configuration
leaves idle, without changing a circuit or a solver setting:

- `make test` runs the two mismatch configurations beside the pixel's in the idle scheduling
  class (`chrt --idle 0`), so that they take only cores that the pixel's runs leave idle. In the
  run of 9a1ea3e they took 441 and 488 s before the pixel configuration started; in the pixel
  configuration the three spare cores serve only the frame benches' runs, and the 1.00 uA
  linearity run at ss_cold ran alone in its bench for its last 4,793 s. Run at the same time
  on a host with other load (`make test` with the sink configuration in the place of the
  pixel's), the two configurations took 516 s and 806 s and gave the figures of the run of
  9a1ea3e.
- The confirming dark frame counts over 48 us, half an acquisition (doc/failures/frame_dark_code.md).
- The 1.00 uA run's first acquisition is 12 us, against 40 us at dark and 100 nA, because the
  pulse period settles from power-up much sooner at 1.00 uA. That run is 215 us long, against
  243 us.

The settling was read on the schematic, on the first 64 us of the three linearity runs at ss_cold, with the
sweep's code of 809, the schedule of 33edb04 and a 40 us first acquisition (count rises at
3.3 us, communication B from 43.3 to 46.4 us):

| Signal | First periods after count rises | Within 0.2% of the settled period | Period before B, after B |
|---|---|---|---|
| dark | 3,090 ns at 10.1 us, 2,529 ns at 20.7 us | about 30 us after count rises | 2,443 ns, 2,420 ns 17 us after B |
| 100 nA | 1,128 ns at 5.6 us, 1,010 ns at 14.9 us | about 12 us | 1,008.4 ns, 1,002.3 ns 17 us after B |
| 1.00 uA | 162.4 ns from 3 to 5 us, 159.9 ns from 5 to 7 us | about 4 us | 159.47 ns, 159.23 ns |

At 1.00 uA the period then falls by about 0.003% a microsecond on both sides of communication B,
so the frames measured 28 us earlier read about 0.1% fewer counts from that drift. Communication
B moves the sink by about 1 nA in every run, the part of the offset hold's first conversion
that the isolated gate kept (0.07 mV on the sink's source), and the period settles from it
over about 10 us of the measured frame; dark and 100 nA read it as before.

The linearity bench of 415d13b at the three corners (schematic, signoff sim outside CI, on a host where
the frame at tt took 1,474 CPU s) read at ss_cold the same dark and 100 nA counts as the run of
9a1ea3e (35 and 91 after the offset refresh, 35 and 92 after the gain refresh, code 810 from the
sweep's 809 and a confirming reading of 19; the dark and 100 nA decks are unchanged) and 598 and 601 at 1.00 uA,
one count fewer than the 599 and 602 of that run: 0.54% and 0.70% linearity, against 0.71% and
0.53%. Its 1.00 uA run took 2,526 CPU s after a
confirming frame of 206 s. At tt the 100 nA run stopped at 80.24 us and at ff_hot the confirming
frame at 43.25 us, as before (doc/failures/frame_timestep.md).

In the clean-clone CI run of 415d13b, on a host where the frame at tt took 1,327 CPU s against
2,372 s in the run of 9a1ea3e, `.ci/run` took 47 minutes. The pixel configuration took 2,794 s:
its linearity bench at ss_cold started with the configuration, its 1.00 uA run took 2,410 CPU
s after a confirming frame of 212 s and ended 2.5 minutes before the configuration, whose last
runs were slice, core and DAC runs. The mismatch configurations ran beside it and ended within
a minute of it (2,785 and 2,820 s). Every figure but the linearity at ss_cold is that of the run
of 9a1ea3e. Scaled by the frame's CPU time, the run would take about 84 minutes on the host of
the run of 9a1ea3e, against its 108.

The clean-clone CI run of 1bb3bfe, whose only change to the benches puts each linearity run's
signal and first acquisition in one table, gave the same figures in 42 minutes, on a host where
the frame at tt took 1,162 CPU s: the pixel configuration took 2,399 s and its 1.00 uA
linearity run at ss_cold 2,165 CPU s after a confirming frame of 176 s (runs/test.txt).
