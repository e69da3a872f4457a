# Offset servo of the stability testbench

When the behavioural sinks of the input-loop copies and the recovery run were replaced by the real dark sink, the ofs_gate level that leaves the intended residual had to be found at each corner. A bench integrator (a current source into a 1 GF capacitor) gave no operating point: gmin and source stepping ended with NaN on every node. A proportional source with a gain of 1e8 V/A converged to ofs_gate at 484 V, where the input pair of the sink amplifier is cut off and the sink carries nothing. In the transient the same gain stopped the solver at the first time point.

The servo output is now limited by a tanh to 0.16 to 0.56 V, its error is forced to zero once the transient starts, and a 1 GF capacitor holds the level through the ac and transient analyses. M5 carries its target within 0.05 nA at 45 nA. The over-trim level comes from a second servo on a replica sink whose det follows the real one, so the step is 0.58 uA at every corner whatever the sink's resistor and offset.
