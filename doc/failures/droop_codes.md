# Hold droop away from the converted codes

The droop bench first converted one pair of codes, offset 770 and gain 226, and met its rows
there (0.05 and 1.90 mV at ff_hot). Run over offset codes 0, 666 and 1023 with gain codes 114,
226 and 511, the same circuit drooped by up to 53.4 mV on the offset hold (code 0 with gain
511) and 17.1 mV on the gain hold (code 511 with offset 0), and by 9.8 to 11.0 mV at gain code
114 with any offset code.

Between conversions cs floated at the level of the last conversion and drifted by tens of
millivolts, and both off share switches sat between cs and a hold. Each switch nmos leaked
whenever the two levels differed and the lower one was near 0 V, so each hold drooped with its
own level and with the other hold's. The paths cancelled only near the bench's pair of codes.
At ff_hot a long nmos under a gate at 0 V leaks about 50 pA with its source at 0.1 V and over
600 pA at 0 V. It was long because the short one does not pass 0.45 to 0.6 V at ss_cold, where
the pmos is below threshold as well.

Attempts, each on the droop bench at ff_hot over the nine pairs and the dac bench at the three
corners, nominal devices:

| Circuit | Offset droop, worst | Gain droop, worst | Gain step ss_cold / tt / ff_hot |
|---|---|---|---|
| first cut | 53.4 mV | 17.1 mV | 0.16 / 1.23 / 1.82 LSB |
| cs parked at vrefo; gain share two short nmos in series with a 2u/0.25u pmos, well at vrefo | 61.7 mV | 3.33 mV | -15.5 / 0.74 / 1.28 LSB |
| the same pair of 0.3u under a bootstrapped gate, no pmos | 61.7 mV | 1.17 mV | 0.00 / 2.25 / 3.18 LSB |
| pair of 0.6u, bootstrapped | 61.7 mV | 1.79 mV | 1.39 / 2.24 / 3.12 LSB |
| offset share also a bootstrapped pair, its middle held by the zero-code memory | not run | not run | offset step 1.12 / 1.93 / 3.21 LSB |

The pmos of the second row passes too little at 0.45 V at ss_cold, and the last share of code
511 ended 7 mV above its level. The 0.3u pair under the bootstrapped gate settled with a 10 ns
time constant at ss_cold, against about 5 ns for the 0.6u pair. The bootstrapped offset share
spread its step over 2.1 LSB between the corners, so the offset side kept long devices.

The first fix met the rows at offset codes 0, 666 and 1023, but it drooped two to three times
more than the first cut at every offset code from 1 to 600 (droop bench at ff_hot, gain code
226, the first cut's trim_dac put in place of the fixed one):

| Offset code | First cut | First fix |
|---|---|---|
| 0 | 48.1 mV | 0.48 mV |
| 1 | 47.8 mV | 78.6 mV |
| 100 | 18.7 mV | 41.2 mV |
| 300 | 2.40 mV | 6.62 mV |
| 500 | 0.83 mV | 2.11 mV |
| 512 | 0.77 mV | 2.00 mV |
| 600 | 0.45 mV | 1.44 mV |
| 666 | 0.24 mV | 1.13 mV |
| 1023 | 0.62 mV | 0.14 mV |

In that fix the offset share was a pair of long thin-oxide nmos (0.9u/0.25u) with a pmos
across both, a half-size thin-oxide dummy whose gate sat at vrefh over the hold, and a middle
node held at vrefo in acquisition (at vrefl after a conversion of code 0, from a latch that
recorded whether a one was sampled). With cs and the middle at 0.5 V and the hold near 0 V, the
nmos next to the hold leaked at Vgs of minus the hold level. Ammeters on every device at the
offset hold (droop bench at ff_hot, 10 to 55 us) read 970, 377, 23 and 1 pA from that nmos at
codes 1, 100, 300 and 500, 41, 34, 19 and 9 pA of gate tunnelling from the dummy, and 2 to 4 pA
from the pmos. The budget is 10 pA. At ff and 70 C a thin-oxide nmos under a gate at 0 V leaks
0.5 nA per um (0.13 um long) to 5 nA per um (1 um long) into a node at 0 V with 0.5 V across
it, and a short pair of 0.6u with a floating middle still leaks 110 pA. A thick-oxide nmos of 0.6u/0.45u leaks 2.3 pA there, and a
thin-oxide dummy under 0.5 V instead of 0.9 V tunnels 25 times less. Holding the middle at the
hold's level would need a follower within a fraction of a millivolt at 0 V.

Attempts at codes 1 to 500, each on the droop bench at ff_hot and the dac bench at the three
corners, nominal devices:

| Offset share | Offset droop, codes 0 to 300 | Offset step ss_cold / tt / ff_hot |
|---|---|---|
| thick-oxide nmos 2.4u/0.45u under a gate bootstrapped on cs, thick-oxide dummy 1.2u at vdd | 1.85 mV (code 0) | 2.86 / 3.86 / 6.56 LSB |
| the same without its dummy, or with a dummy of 0.6u | not run | 3.34 / 4.37 / 7.11 and 3.10 / 4.11 / 6.82 LSB |
| thick-oxide nmos 0.6u/0.45u, gate lifted to about twice vdd by a capacitor that stands on vdd, dummy 0.3u at vdd | not run | 1.55 / 2.48 / 3.34 LSB |
| the same with junction trims of 2.7u on the offset hold and 0.6u on cs | 1.14 mV (code 0) | 0.22 / 1.03 / 1.76 LSB |

The bootstrap on cs charges its capacitor's bottom plate and the wide thick-oxide gate from
cs at each share. Ideal gate drives in its place, as a diagnosis only, gave 1.18 / 2.13 / 2.98
LSB (2.4u with its dummy, gate at cs plus 1.0 V), 1.7 to 3.6 LSB under the bootstrap, and 1.68
/ 2.61 / 3.48 LSB (0.6u, gate at 2.0 V): the thick-oxide share itself leaves about 1.8 LSB of
spread between the corners, which the junction trims, nmos like the sample switches on cs,
narrow to 1.54 LSB. At 0.6u under 2.0 V the share settles at ss_cold: a 1.0u device moved the
step by 0.1 LSB or less at each corner.

That fix (26c1826, kept in d34edc3) held cs at vrefo whenever edac is low, made the gain share
two short nmos in series under a gate bootstrapped on cs, and made the offset share one
thick-oxide nmos of 0.6u/0.45u with a thick-oxide dummy of 0.3u, its gate lifted to 2.0 V at
ss_cold and 2.4 V at ff_hot by the same bootstrap circuit standing on vdd. Junction trims of
0.6u on cs, 2.7u on the offset hold and 5.3u on the gain hold centred both steps. On the droop
and dac benches of d34edc3 the offset hold drooped by at most 1.14 mV over all 24 pairs at
ff_hot (1.14 mV at code 0, 1.13 at 1, 0.69 at 100, 0.36 at 300, 0.26 at 400, 0.17 at 500, 0.03
at 666 and 0.31 at 1023), and the nominal offset steps were 0.22 / 1.04 / 1.76 LSB.

## Thick oxide outside the allowed devices

The requirements allow sg13_lv devices, cap_cmim and rppd only, and the thick-oxide share and
its dummy were neither. benches/device_kinds.py, run by tests/test_device_kinds.py, now fails
on any other device in the analog blocks, and failed on those two.

The leak that the thick oxide avoided is the subthreshold current of a thin-oxide nmos at a
gate to source voltage of 0 V, with the hold at the source. Below 0 V it falls by about ten
times every 0.1 V. Current out of the hold terminal at ff_hot, nmos with its source at 0 V and
its drain at 0.5 V (0.9 V), kit models swept alone:

| Gate | 1.5u/0.5u | 1u/0.3u | 0.6u/0.13u |
|---|---|---|---|
| 0 V | 7,170 pA (9,570) | 3,310 pA | 321 pA |
| -0.20 V | 34.5 pA (44.6) | 18.3 pA | 3.4 pA |
| -0.30 V | 2.4 pA (3.1) | 1.4 pA | 0.33 pA |
| -0.35 V | 0.24 pA (0.67) | 0.14 pA | 0.02 pA |

A thin-oxide pmos of 0.6u/0.13u, gate at 0.9 V and well at 0.9 V, leaks 1.9 pA there, but it
needs a gate well below vss to pass vrefl when on, for the whole share. An nmos gate taken
below vss only while off needs a node that no n+ diffusion touches. Attempts on a copy of the
driver alone (share 1.5u/0.5u between 1.5 pF and a source, kit models, the three corners):

| Driver | Off gate ss_cold / tt / ff_hot |
|---|---|
| xpass cut off by the same edge that drops the capacitor's plate | 0.02 / 0.02 / 0.32 V: xpass still conducted while the plate fell |
| xpass cut off half-way along a chain of four inverters of 0.15u/0.5u, plate dropped at its end | -0.11 / -0.18 / -0.26 V: the gate was still at 0.8 V when xpass was cut off at ss_cold |
| the same chain at 0.15u/1u, xpass 0.6u | -0.21 / -0.31 / -0.50 V, and -0.37 V after 200 us at ff_hot |

In the pixel the third gives -0.24, -0.35 and -0.49 V (dac bench). The wider thin-oxide drain on
cs raised both steps by about 0.3 LSB (offset 0.15 / 0.91 / 1.65, gain 0.49 / 1.19 / 2.13 LSB
at ss_cold, tt and ff_hot), so the junction trims moved: 0.15u on cs, 2.1u on the offset hold,
5.35u on the gain hold.

## Fix, as the circuit stands

- cs is held at vrefo whenever edac is low.
- The gain share is two short nmos in series whose gate a bootstrap capacitor lifts to cs plus
  about 1 V. They pass every level at ss_cold and leak about 7 pA into a hold at 0.1 V at
  ff_hot. The capacitor's bottom plate is emptied on phi1, after the gate has fallen.
- The offset share is one thin-oxide nmos of 1.5u/0.5u, long for its low threshold, so that a
  gate at vdd passes vrefo at ss_cold. trim_dac_negoff drives its gate: on, a pmos joins it to
  vdd; off, that pmos first pulls it down near its own threshold and is cut off, and then a
  24 fF cmim whose far plate falls from vdd takes it below vss. The gate touches only that
  capacitor, the share's gate and the pmos drain, in a well at vdd, so it holds its level until
  the next offset refresh.
- The offset dummy is a thin-oxide nmos of 0.3u/0.13u, its gate at vrefo while the share is
  off.
- Junction trims of 0.15u on cs, 2.1u on the offset hold and 5.35u on the gain hold centre both
  steps between ss_cold and ff_hot.
- The frame benches' power-up run ends with one offset share while the holds are clamped, so
  that every frame starts with the offset share's gate below vss, as in operation.

With the fix (schematic, signoff sim of the droop, dac, sink and slice benches and of the frame
at tt on 0a0c389), the offset hold droops by at most 0.90 mV over all 24 pairs at ff_hot:
0.90 mV at code 0, 0.90 at 1, 0.64 at 100, 0.32 at 300, 0.19 at 400, 0.06 at 500, 0.15 at 666
and 0.75 at 1023, worst over the gain codes. The gain hold droops by at most 1.75 mV (code
114), as before. Ammeters on a copy of the droop deck (code 0 and 1023, gain code 511, 10 to 190
us) read, at code 0, 5.2 pA into the hold from the isolation nmos under vrefh and 0.35 pA from
the share; at code 1023, 3.3 pA out through the share, 1.4 pA through the junction trim and
1.2 pA through the isolation pmos. The share's gate rises from -0.41 V 5 us after the refresh
to -0.35 V at 199 us (code 0, ff_hot). Nominal steps are 0.24 / 1.00 / 1.75 LSB on the offset
hold and 0.23 / 0.89 / 1.80 LSB on the gain hold at ss_cold, tt and ff_hot, and 0.35 to 1.42
LSB over the 30 samples at tt. The sink gives 7.00, 6.43 and 7.65 uA at code 1023. The frame at
tt reads 701 counts with no read-out error, and the acquisition slices agree with the reference
within 0.052%, 0.033% and 0.117% at tt, ss_cold and ff_hot, where the 100 nA slice at tt had
stopped at 4.29 us on the thick-oxide share.

Still open:
- During the first nanoseconds of a gain share the bootstrapped gate stands up to 1.89 V above
  the hold side of the thin-oxide pair at ff_hot, until cs and the hold meet. Inside the
  bootstrap circuit thin oxide sees up to 1.45 V for moments at the edges (dac bench at
  ff_hot).
- The offset share's gate oxide sees up to 1.38 V at ff_hot while cs carries a gain level
  (gate at -0.49 V, cs at 0.9 V), and the gate of the pmos that drives it stands 1.39 V above
  its drain between refreshes (1.46 V at the edge; dac bench at ff_hot).
- The steps leave 0.23 LSB of margin at ss_cold on the gain hold and 0.20 LSB at ff_hot.
- The offset hold side carries 0.39 um2 of thin-oxide gate besides the share, the junction
  trim's 0.27 um2 (gate at vss), the dummy's and the isolation pair's, against the plan's
  0.1 um2; the share's own 0.75 um2 sits at -0.35 to -0.49 V at ff_hot.
