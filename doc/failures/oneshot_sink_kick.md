# Unfiltered timing sink kicked vbn by 11 mV

Without the rppd and cmim filter, the one-shot's sink with its gate on vbn moved vbn by 10.9
mV peak to peak at each pulse. The figure is from a copy of the core bench at 1.04 uA and tt
in which the integrator and the comparator take vbp and vbpc through ideal buffers, so that
only the reset path acts on the bias. The same copy read 0.073 mV with the filter.

Cause: the sink's drain steps from 0 to about 0.7 V when the switch above it closes and
returns after the pulse. The overlap and channel charge of a 1 by 2 um device return about
0.5 fC of that step to its gate, and vbn holds only about 100 fF.

Attempts:

| Variant | vbn, peak to peak |
|---|---|
| sink 1u/2u, switch on its drain | 10.9 mV |
| sink 0.5u/2u | 6.8 mV |
| switch on the sink's source, sink 1u/2u and 0.5u/2u | 8.0 and 4.3 mV |
| gate sampled from vbn by a switch on count_slow during communication | steps of 1.8 to 2.4 mV at the rise of count and 0.8 to 1.4 mV at its fall |
| gate fed through an nmos with gate and source on vbn (kept) | 0.19, 0.21 and 0.22 mV at ss_cold, tt and ff_hot |

Fix: the sink's gate (width_bias) is fed from vbn through a 0.3 by 1 um nmos at zero vgs.
Its subthreshold resistance keeps the step on the sink's own gate, which rises by 40 to 65
mV during a pulse and falls back within 15 ns of its end. Between pulses the gate sits 0.4
mV below vbn at tt and 5.5 mV below at ss_cold. The raised gate makes the sink carry 260 to
600 nA while the node falls, against 100 nA at rest, and the pulse width is set with that
current.

Caveats: the isolating device's resistance follows its subthreshold current, so after power-
up the sink's gate reaches vbn slowly. From a step of vbn it comes within 20 mV in about 10
us at tt and 280 us at ss_cold, and within 2 mV in about 50 us at tt. Pulses in the first
frames after power-up at ss_cold are therefore longer than the design value.

The 96 fF cmim of the old filter also decoupled vbn. With it gone, the core bench reads 4.3,
3.1 and 5.4 mV on vbn at tt, ss_cold and ff_hot, against 1.7, 1.2 and 2.2 mV before, because
vbp moves by 5.8 to 8.3 mV through the integrator load and comparator tail and vbn follows
it through ptat_bias. The ripple on vbn from the reset path alone is the 0.2 mV above.
