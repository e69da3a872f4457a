# Over-trim recovery over 10 us at ss_cold

With the real dark sink on det, the recovery from an over-trimmed frame to 0.1 uA net takes 9.3 us at tt, 12.8 us at ss_cold and 7.1 us at ff_hot. The block with sink stacks on vbn and a behavioural sink gave 9.1, 12.5 and 6.9 us. Among the crossed corners ss at 1.32 V and 0 C gives 10.8 us and ss with bcs resistors and capacitors 10.2 us.

At ss_cold det returns to its working level about 2 us after the sink drops. boost_sense then needs about 9 us to fall from 1.06 V, where the over-trimmed frame left it, to the 0.1 V at which the boost pmos conducts. Its sink outruns the sense copy only as det climbs above the threshold, at about 4 mV/us with 0.1 uA on 15 pF, so the fall is slow. In that time g5 comes down from the clamp level by only 1.3 mV/us, and it falls about 30 mV in the 3 us after the boost conducts.

The attempts below were each measured against the block as it stood, given in the rows marked none.

| Change | Line current, keep ratio | tt | ss_cold | ff_hot | Result |
|---|---|---|---|---|---|
| none | 13 nA, 0.7 | 8.3 us | 12.0 us | 6.1 us | keeper leaks at ff_hot |
| boost branch doubled (26 um, two sinks) | 13 nA, 0.7 | 7.7 us | 11.5 us | 5.8 us | 3.7 nA over the amplifier's budget |
| boost pmos 4 um wide | 13 nA, 0.7 | 9.9 us | 13.5 us | 7.0 us | more gate on boost_sense |
| boost pmos 4 um with its well on g5 | 13 nA, 0.7 | 9.3 us | 12.6 us | 6.5 us | well capacitance on g5 |
| boost pmos with a 0.13 um channel | 13 nA, 0.7 | 7.7 us | 12.4 us | 5.4 us | higher threshold at ss_cold |
| inverter after boost_sense driving an nmos on g5 | 13 nA, 0.7 | 4.1 us | no operating point | no figure | boost_sense idles at 0.5 to 1.0 V, so the inverter trips at rest and the 1.4 uA margin falls to 31 degrees |
| nmos mirror of the sense copy against a pmos copy of det_copy, nmos on g5, ratio 1.1 | 13 nA, 0.7 | 5.1 us | 7.8 us | 4.6 us | active at rest, 35 degrees |
| the same, ratio 1.3 and 1 um mirror channels | 13 nA, 0.7 | 7.5 us | no operating point | 10.5 us | |
| none | 12 nA, 0.7 | 8.6 us | 12.3 us | 6.3 us | |
| single bleed device | 12 nA, 0.7 | 10.1 us | 13.5 us | 8.2 us | keeper engages later |
| none | 12 nA, 0.6 | 9.3 us | 12.8 us | 7.1 us | kept |
| pmos cascode with its gate on g5 limiting the top of boost_sense | 12 nA, 0.6 | 8.6 us | 12.6 us | 6.3 us | one more device and more gate on g5 for 0.2 us |
| 1.3 pF at g5 | 12 nA, 0.6 | 9.2 us | 12.5 us | 7.1 us | 57 degrees at ff_hot |

The block keeps the original boost, and the ss_cold figure remains open. A faster detector for det above its working level needs a reference with margin that still leaves the trip point far from the rest level, because the sense copy and its sink differ in drain voltage and boost_sense therefore idles in its linear range.
