# Sink loop margin of 0 degrees from the ac solution

Once the stability testbench took det from a copy of input_rgc instead of a fixed source, sink_stability read 0 degrees at ss_cold (code 511, 15 pF detector) and later at ff_hot (code 1023, 15 pF). The loop gain of the failing copy rose to +39 dB at 1 MHz, while the 1 pF copy with the same operating point fell to -8 dB, and the code 0 copies showed -35 dB peaks at 6 GHz instead of -54 dB. The loop was opened by a 1e9 H inductor from src to sense and a 1 F capacitor from sense to the test source. These span about 28 decades of admittance over the sweep, and any change in the matrix (the copy's bias, a bench sink that cancelled the detector resistor) moved the error onto another copy.

Each copy now takes sense from src through a unity buffer and a 1 Gohm, 1 F filter (a time constant of 1e9 s), with the ac test voltage in series. The margins are 71.0, 73.9 and 68.1 degrees at tt, ss_cold and ff_hot, the values the same loops gave with a fixed det source and the old injection.
