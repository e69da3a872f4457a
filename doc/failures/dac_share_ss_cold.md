# DAC share switches too weak at ss_cold

Run once at the crossed corners, the dac bench gave a step from code 511 to 512 of -61 LSB on
the gain hold and -10 LSB on the offset hold at ss with bcs passives, and the locked ss_cold
corner then gave -85 and -14 LSB, against 1.04 and 0.98 LSB at tt. The dac_step row is
judged at tt over mismatch, so CI had not shown it. At code 512 the gain hold reached only
0.411 V instead of 0.450 V, and at 511 it stayed at 0.487 V: the last share did not finish in
its 80 ns. At 1.08 V and 0 C the nmos of the gain share switch has about 0.1 V of overdrive at
the 0.45 V level, and the pmos, whose gate swings to ground, is below threshold there.

The gain share nmos is now w=0.45u l=0.25u, with its dummy at half that gate, because the
longer channel has the lower threshold. The gain step at ss_cold is -1.15 LSB, and 1.03 and
0.98 LSB at tt and ff_hot. A longer channel trades against leakage at ff_hot:

| Gain share nmos | Step at ss_cold | Gain droop at ff_hot |
|---|---|---|
| w=0.3u l=0.13u, first cut | -85.4 LSB | 0.62 mV |
| w=0.6u l=0.5u | +0.14 LSB | 3.38 mV |
| w=0.5u l=0.35u | -0.18 LSB | 1.89 mV |
| w=0.45u l=0.25u, kept | -1.15 LSB | 1.12 mV |

The offset hold's step at ss_cold then stayed at -13.8 LSB. Read on the dac bench's waveforms
at ss_cold, two things fell short, both switches that pass a level near 0.5 V at 1.08 V and 0 C:

- the sample of vrefo: cs reached only 0.475 V at the end of phi1 through xone_n 1u/0.13u and
  xone_p, settling with a time constant near 50 ns against the 78 ns of phi1;
- the offset share: with the first fix in place, the shares of code 511, whose hold climbs to
  0.49 V, each ended 3 to 12 mV short through xso_n 0.3u/0.13u.

Fix: xone_n is now w=3u l=0.5u and xso_n w=0.45u l=0.25u (dummy at half), for the lower
threshold of the longer channel, as on the gain side; xsg_n went to w=0.5u l=0.35u (dummy at
half), which lifts the gain step at ss_cold above zero; and the diffusion trims grew from
0.45 and 0.6 um to 1.2 and 1.4 um to balance the larger xone_n junction on cs. Nominal devices,
dac bench, schematic, on the working tree before the commit that carries them:

| Variant | Offset step ss_cold / tt / ff_hot | Gain step ss_cold / tt / ff_hot |
|---|---|---|
| before | -13.80 / 1.03 / 1.14 | -1.15 / 1.03 / 0.98 |
| xone_n 4u/0.5u, xso_n 0.6u/0.35u | 1.42 / 2.01 / 0.18 | -0.04 / 2.08 / 2.99 |
| xone_n 2u/0.35u, xso_n 0.6u/0.35u | 0.14 / 1.43 / -1.19 | -0.63 / 1.46 / 1.76 |
| xone_n 3u/0.5u, xso_n 0.45u/0.25u | 1.00 / 1.80 / 1.10 | -0.37 / 1.72 / 2.31 |
| the same with trims 1.2 and 1.4 um | 0.57 / 1.32 / 0.59 | -0.80 / 1.24 / 1.78 |
| the same with xsg_n 0.5u/0.35u (kept) | 0.58 / 1.34 / 0.66 | 0.16 / 1.23 / 1.82 |

A wider xone_n raises the gain step at ff_hot more than at tt: off, it leaks from the one
node at vrefh into cs during every share, and less so when the hold is high, as in code 511.
With the kept sizes the signoff runs give dac_step_corners 0.157 LSB at ss_cold and
1.82 LSB at ff_hot, dac_step over 30 mismatch samples at tt 0.61 to 1.76 LSB, and gain
droop 1.90 mV at ff_hot against 2 mV (1.12 mV before), offset droop 0.05 mV. The margins at
ss_cold on the gain step and at ff_hot on the gain droop are thin, and the gain share's
leakage is the trade between them.
