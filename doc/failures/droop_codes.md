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

Fix, as the circuit stands:
- cs is held at vrefo whenever edac is low.
- The gain share is two short nmos in series whose gate a bootstrap capacitor lifts to cs plus
  about 1 V. They pass every level at ss_cold and leak about 7 pA into a hold at 0.1 V at
  ff_hot. The capacitor's bottom plate is emptied on phi1, after the gate has fallen.
- The offset share is one thick-oxide nmos of 0.6u/0.45u with a thick-oxide dummy of 0.3u. The
  same bootstrap circuit, standing on vdd, lifts its gate to 2.0 V at ss_cold and 2.4 V at
  ff_hot. The middle node and its zero-code latches are gone.
- Both bootstrap capacitors' bottom plates are emptied on phi1 and held at vss while count is
  high, so that they do not float through acquisition.
- Junction trims of 0.6u on cs, 2.7u on the offset hold and 5.3u on the gain hold centre both
  steps between ss_cold and ff_hot.

With the fix (schematic, signoff sim of the droop and dac benches on d34edc3), the offset hold
droops by at most 1.14 mV over all 24 pairs of offset codes 0, 1, 100, 300, 400, 500, 666 and 1023 with
gain codes 114, 226 and 511 at ff_hot: 1.14 mV at code 0, 1.13 at 1, 0.69 at 100, 0.36 at 300,
0.26 at 400, 0.17 at 500, 0.03 at 666 and 0.31 at 1023, below the first cut at every code run.
At code 0 (ammeters on 26c1826) the thin-oxide isolation nmos, gate at vrefh, tunnels 4 of the 8 pA
into the hold, and the thick-oxide share nmos leaks 2.2 pA. The gain hold droops by at most
1.75 mV (code 114), as before. Nominal steps are 0.22 / 1.04 / 1.76 LSB on the offset hold and
0.22 / 0.90 / 1.81 LSB on the gain hold at ss_cold, tt and ff_hot.

Still open:
- During the first nanoseconds of a gain share the bootstrapped gate stands up to 1.89 V above
  the hold side of the thin-oxide pair at ff_hot, until cs and the hold meet. Inside both
  bootstrap circuits thin oxide sees up to 1.45 V for moments at the edges (dac bench at
  ff_hot).
- The steps leave 0.22 LSB of margin at ss_cold on both holds and 0.19 LSB at ff_hot on the
  gain hold.
- The offset hold side carries 0.43 um2 of thin-oxide gate, the junction trim's 0.35 um2 (gate
  at vss) and the isolation pair's, against the plan's 0.1 um2. At code 1023 the trim tunnels
  about 1.9 pA out of the hold.
