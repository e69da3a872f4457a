# Boost without a limit ran up to 13 uA

A copy of the p current returned to the tail at 0.95 of it by size, with no limit, was meant to
stay bounded because its loop gain is below one. The a-side copy carries 1.2 to 1.3 times its
diode's current, though, so the loop gain passes one beyond a split of about 0.8, after the
decision. Held below vth the comparator drew 8.6 uA at tt and 12.7 uA at ff_hot, against 4.2 and
6.5 uA for the previous comparator.

| Bound tried | Held below vth, tt and ff_hot | What went wrong |
|---|---|---|
| none, 0.95 of p | 8.6 and 12.7 uA | no real bound |
| a pmos on cmp in series with the boost | 1.6 and 2.2 uA | at the trip of the noise bench's DC sweep cmp sits at half the supply and the cut closes a loop, so the comparator term read 3.4 to 4.2 counts at 1 uA instead of 0.41; on the supply side the stability bench stopped at 0.2 ns at ss_cold |
| 0.6 of p | 4.0 and 6.2 uA | slower, -1.24% core linearity at ss_cold |
| a stack of an a copy and a b copy, which peaks at balance | 2.3 and 3.7 uA | spread of the core linearity over samples of 0.5 to 0.6% |
| limit on vbpc (kept) | 3.1 and 4.3 uA | none found |

The boost is now a copy of p through a 0.5 um pmos on vbpc, which holds it to 0.69 uA at tt
(0.51 to 0.92 uA over the corners). At balance the limit already shapes the boost, which adds
430 nA at tt and lifts the tail to 1.7 times its rest current.
