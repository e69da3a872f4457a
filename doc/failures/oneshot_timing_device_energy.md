# One-shot timing device took a third of the switching energy

The switching energy stayed near 250 fJ a count against the plan's 100 fJ after the first round
of changes (runs/attempts.md). A copy of the power bench's acquisition deck at tt with each
block on a supply source of its own (scratch deck outside the project, commit 4078f77) split
the 253 fJ a count as follows:

| Block | fJ a count |
|---|---|
| reset_path | 142 |
| comparator (tail boost during a decision) | 84 |
| kit buffers at the pins of the logic view | 30 |
| all others | under 1 |

Cause: the one-shot's timing device, an nmos of 0.15u/20u with its gate on q, put about
40 fF of gate on q, and its channel coupled every rise of q into the timing node, which rose
to 1.8 V, above the supply, and fell below ground when q fell. Charging q and restoring the
timing node cost near 100 fJ a count by estimate, and the slow, overdriven node also cost the
simulator steps.

Fix: the timing node now falls through a minimum switch on q into a sink of 2.5 vbn units,
whose gate sits behind an rppd of 300 um and an 8 um cmim so that the step of the sink's drain
at every pulse stays off the shared vbn line. The pulse width is 9.4, 13.0 and 6.6 ns at tt,
ss_cold and ff_hot (runs/timing.txt, 9.1, 12.3 and 7.4 ns before). On the split deck
reset_path fell to 109 fJ and the total to 218 fJ a count. The core bench at the three corners
kept core_linearity (0.03 to 0.10%), core_delay (unchanged), bias ripple (vbn 0.10 to 0.14 mV)
and 0.34 V across M5 at 1.42 uA at ss_cold.

What is left of reset_path's 109 fJ: the set latch 42 fJ, crowbar while cmp climbs slowly
through the aoi21; the switch drive 23 fJ; the timing node and clear inverter 20 fJ; the pulse
inverters 17 fJ; the s_in gate 6 fJ. A pmos pair that lifted cmp once setb began to fall
removed the slow climb, but the core bench then stopped at ss_cold with timestep too small,
and it was not kept. The switching_energy row stays missed.
