# No operating point of the whole pixel at ss_cold

At ss_cold the frame deck stopped before its first time step. The first operating point
needed the transient fallback after gmin and source stepping failed, and the second one,
after the d_cosim outputs had settled, failed with "timestep too small" at xpix.vbp. With the
logic replaced by resistors the operating point also needed the fallback, and its result was
no DC solution: the sink amplifier sat with its output at ground and the isolated offset gate
had lost its initial level, because the fallback ignores .ic lines. Starting guesses as
.nodeset lines and more gmin and source steps did not help. A run with uic and .ic lines for
every node started from the wrong levels, because the inner node of each cmim behind its
series resistor starts at zero.

Frame decks now take every node's level from the last point of a power-up run of 150 us in
the reset state. The supply, the references and the detector current ramp together over
5 us, the holds and their gates are clamped to the loaded words by bench sources, and the
register's outputs are held low by resistors. The frame deck gives all these levels as .ic
lines, so its operating point only has to settle the logic view, and it converges at every
corner without stepping. Clamping the holds matters: with the references up before the
supply, the share switches dumped each hold onto the sample capacitor during the ramp. The
power-up run takes about 15 s.
