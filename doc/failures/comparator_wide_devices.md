# Wide single-finger devices did not carry their width ratio

Against a 2 um by 2 um unit on vbp, single-finger pmos devices of L 2 um carried:

| Width | 8 um | 10 um | 16 um | 20 um | 40 um | 40 um, ng = 8 |
|---|---|---|---|---|---|---|
| units at tt | 3.6 | 4.5 | 6.8 | 6.8 | 0.63 | 18.5 |

The previous boost limit, 16 um in one finger, was therefore about 6.8 units rather than 8.
nmos devices on vbn scale just as unevenly. A tail of 40 um in one finger carried 62 nA, which
made one trial comparator look dead. The present tail is 14 um in four fingers, and its current
is measured (650 nA at tt, seven units), not taken from its width.
