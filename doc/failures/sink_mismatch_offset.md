# Sink amplifier offset over mismatch samples

With the kit's mismatch, the dark_sink amplifier had a random offset of about 20 mV sigma and no offset of its own, so code 0 relied on the 0.7 mV that the cascode bias leaves across the resistor. In 30 samples of a standalone operating-point run, code 0 carried more than 0.1 uA in 7 samples at tt and 8 at ss_cold (worst 0.35 uA), and code 1023 spread from 5.60 to 6.65 uA at ss_cold. The two-device stacks of w=0.3u l=0.2u in the first-stage mirror gave most of the spread (16 mV sigma of threshold each), and the 0.1 um2 input pair the rest.

The input pair now builds in an offset of -31 mV: the sense side is four units in series, each of two fingers of the ofs_gate unit, for half its strength, and the mirror output takes 0.8 of the diode current. The mirror is one long nmos on each side (w=0.625u and 0.5u, l=8u). The random offset is now about 8 mV sigma, most of it from the 0.1 um2 ofs_gate device, whose area is fixed by gate tunnelling. The resistor was shortened to 130.5 um (about 66 kohm) to re-centre code 1023 at 7.0 uA at tt, and the Miller capacitor was raised to 96 fF, because the long mirror's pole took the margin at ff_hot to 60 degrees.

Two other forms were tried. A single sense device of half the width-to-length ratio kept only about -8 mV at tt as w=0.2u l=1u, and as w=0.4u l=2u or w=0.6u l=3u its offset turned positive at ss_cold, where code 0 carried 0.13 to 0.16 uA, because the threshold falls with channel length in this kit. Equal units on both sides with the whole ratio in the mirror (w=1u against 0.4u, l=10u) moved with the corner: code 1023 at ss_cold and ff_hot came to 0.902 and 1.114 times its tt value, against 0.916 and 1.096 with the ratio in the pair, which would have pushed the samples out of 6.1 to 7.4 uA. The ratio therefore stays in the pair.

Over 30 samples each through the trim DAC (signoff/sink_mismatch.toml), code 0 now carries at most 1.1 nA at tt and 0.03 nA at ss_cold, and code 1023 lies between 6.77 and 7.29 uA at tt and between 6.16 and 6.65 uA at ss_cold. Without mismatch the sink bench reads 7.04, 6.41 and 7.72 uA at code 1023 and 1.0 nA, 0.02 nA and 25 nA at code 0 at tt, ss_cold and ff_hot. The loop margin is 71.0, 73.9 and 68.1 degrees.
