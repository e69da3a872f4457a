# Comparator trip level moves with the ramp slope

The comparator trips where the difference current, which grows with the ramp after the
crossing, has charged the decision node to the first inverter's threshold. The extra ramp at a
decision therefore grows with the slope, and only its constant part is cancelled by the time
advance in the integrator. What limits the linearity is the part that differs between corners
and between mismatch samples.

In the previous comparator the 0.3 by 0.13 um diodes and mirrors set both the trip point and the
moment the boost fired (it returned four times the vint-side current and fired about 100 mV
before the crossing). Their mismatch moved the trip by 27 to 42 mV between 144 nA and 1.04 uA in
two of ten samples instead of 13 to 16 mV. The present comparator has 1:1 mirrors at L of 0.5 um,
a static tail of seven units and a boost that saturates at its limit.

Extra ramp at the trip on the stand-alone ramp (mV past vth, negative is early):

| Slope | tt | ss_cold | ff_hot |
|---|---|---|---|
| 5.3 mV/ns (1.04 uA) | 17.6 | 28.7 | 7.9 |
| 0.7 mV/ns (144 nA) | -4.1 | 2.8 | -11.1 |
| 0.23 mV/ns (44 nA) | -7.3 | -1.0 | -13.9 |

| Ten samples at each corner | previous comparator | present comparator |
|---|---|---|
| trip offset at 0.23 mV/ns, sigma (tt, ss_cold) | 38, 38 mV | 13, 14 mV |
| 1.04 uA less 144 nA, sigma (tt, ss_cold) | 8.7, 24 mV | 1.7, 2.4 mV |
| core linearity, signed, tt | -0.38% to +1.63% in seven, -27% in one (its 1.04 uA charge read 188 fC), two without a figure | -0.54% to -1.46%, sigma 0.25% |
| core linearity, signed, ss_cold | -0.37% to +1.57% in five, five without a figure | -0.66% to -1.81%, sigma 0.31% |

With the present advance the core reads -0.94%, -1.16% and -0.94% at tt, ss_cold and ff_hot, so
the comparator's slope-dependent part is larger than the one the advance was tuned for, by about
1.5 ns at 1.04 uA. The spread over samples and corners is 1.3% peak to peak, which fits the 1.0%
bar once the advance is retuned to this comparator. The detection delay is 3.2, 5.5 and 1.4 ns,
which misses the 3 ns bar at tt and ss_cold.
