# Mismatch samples of the core bench produced no figure

With the previous comparator, 7 of 20 samples of the core bench gave no figure:

| Samples | Cause |
|---|---|
| tt 3 and 8, ss_cold 3 | the comparator's offset made it trip before vint reached the gain level at 1.04 uA, so the delay measure found no sixth crossing |
| ss_cold 1 and 9 | the offset raised the charge per count enough that the fifth pulse at 144 nA fell after the end of the 5.6 us run |
| ss_cold 8 and 10 | timestep too small at a decision (see "Comparator decisions stopped the core bench with timestep too small") |

The first two come from the offset, which spanned -49 to +77 mV with 0.3 by 0.13 um diodes and
mirrors. The present comparator's offset has a sigma of 13 mV at tt and 14 mV at ss_cold, set
mostly by the 0.1 um2 input pair and the 0.5 by 0.5 um nmos mirrors. In the present ten samples
at each corner none failed for the first two causes, and two stopped with timestep too small. A
sample whose offset is more negative than the comparator's overshoot at 1.04 uA (about 18 mV at
tt) still gives no delay figure.
