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

The offset hold's step at ss_cold stays at -13.8 LSB. There the sample of vrefo, 0.5 V,
through xone_n and xone_p is what falls short, and a longer xone_n would inject about 1 fC
into Cs at the end of every sample. Both cases stand as the row dac_step_corners, which is
listed in signoff/pending.
