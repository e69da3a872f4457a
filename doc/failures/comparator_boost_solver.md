# Comparator decisions stopped the core bench with timestep too small

The core bench stops with "timestep too small" in a few mismatch samples, always at a decision
and at the instant the first output inverter starts to switch, after the step has grown to 2 to
5 ns on the slow ramp. The node that ngspice names (det, hold_in, ctia_vbp) lies outside the
comparator and changes from run to run. The mechanism is the one described in "Long frames stop
with timestep too small": the step that spans the snap fails, and cutting it down never
recovers.

| Circuit | Stops in ten samples at tt and ten at ss_cold |
|---|---|
| previous comparator | 2 (both at ss_cold) |
| present comparator | 2 (both at tt, in the 1.04 uA and 1.42 uA runs) |

A stop of a trial version at tt ran through with a 0.5 ns step limit in place of 5 ns, and
also with reltol 1e-5. A femtofarad added on x, on cmp or on out removed that stop, and other
versions stopped in other samples, so no change in the comparator was kept for it. The remedy is the step limit or the step guard that the frame decks use.

The earlier regenerative boost stalled the whole-pixel deck in the first instants of a decision
until its feedback was taken from the input-side diode. The present boost is a copy of the
vint-side current with no regenerative loop before the decision (see "Boost without a limit ran
up to 13 uA").
