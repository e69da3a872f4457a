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

Fix:
- cs is held at vrefo whenever edac is low.
- The gain share is two short nmos in series whose gate a bootstrap capacitor lifts to cs plus
  about 1 V. They pass every level at ss_cold and leak about 7 pA into a hold at 0.1 V at
  ff_hot. The capacitor's bottom plate is emptied on phi1, after the gate has fallen.
- The offset share is a pair of long nmos with the pmos across both. In acquisition their
  middle node sits at vrefl after a conversion of code 0, so that the hold at 0 V sees no drain
  voltage, and at vrefo after any other code. A latch records whether a one was sampled during
  the offset conversion, and each offset share copies it into a second latch.
- The diffusion trims were reset for the new junctions and the bootstrap's charge.

With the fix (schematic, clean-clone CI run of e16e987 in runs/test.txt), the droop is at most
1.13 mV on the offset hold (code 666) and 1.75 mV on the gain hold (code 114) over the nine
pairs at ff_hot, and 0.76 and 0.39 mV at 770 and 226. The step from 511 to 512 is 0.24 and
1.82 LSB on the worse hold at ss_cold and ff_hot, and 0.55 to 1.70 LSB over the 30 samples at
tt. Nominal steps from signoff sim on the same circuit are 0.27, 1.19 and 1.08 LSB on the offset
hold and 0.24, 0.91 and 1.82 LSB on the gain hold at ss_cold, tt and ff_hot.

Still open:
- Offset codes from 1 to about 500 droop by 78.6 mV (code 1), 6.6 mV (code 300) and 2.1 mV (code
  500) at ff_hot (droop bench, schematic, circuit of e16e987). The hold is then below about 0.25
  V while the middle sits at vrefo, so the long nmos next to the hold has too little negative
  gate voltage. These codes set a sink of under 3.5 uA, and the frame bench's dark codes are 647
  at ff_hot, 723 at tt and 809 at ss_cold.
- During the first nanoseconds of a gain share the bootstrapped gate stands up to 1.89 V above
  the hold side of the pair at ff_hot, until cs and the hold meet. Between cs and the gate it
  stays within 1.21 V (dac bench at ff_hot, schematic, with the trims before their last change
  of a few tenths of a micrometre).
- The gain step spans 1.58 LSB over the corners, as it did before, which leaves 0.24 LSB at
  ss_cold and 0.18 LSB at ff_hot.
