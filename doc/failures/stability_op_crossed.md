# Stability bench: no operating point at ss_cold with fast passives

At the crossed corner ss_cold_passives_fast (ss devices, 1.08 V, 0 C, rppd and cmim at their fast
ends) the stability bench's first operating point failed: dynamic and true gmin stepping and
source stepping all ended with every node of the input copy's ptat_bias at NaN, so neither the
ac nor the transient analysis ran. The startup bench at the same corner reaches its bias in
14 us, so the circuit starts; the failure is the solver's, which found no path to the state with
current in the self-bias loop.

Fix: node sets on vbp and vbn of the two ptat_bias copies in the bench (vdd less 0.35 V and
0.22 V). The bench then gives 68.1, 72.6 and 93.2 degrees and 11.92 us of recovery at that
corner, and with the node sets it still meets its rows at tt, ss_cold and ff_hot (input 63.1 to
74.4, sink 68.1 to 73.9 and ctia 89.3 to 98.4 degrees; signoff sim at the three corners).
