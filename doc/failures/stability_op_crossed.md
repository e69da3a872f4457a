# Stability bench: no operating point at one crossed corner

At the crossed corner ss_cold_passives_fast (ss devices, 1.08 V, 0 C, rppd and cmim at their fast
ends) the stability bench's operating point fails: dynamic and true gmin stepping, source
stepping and the transient operating point all end with the nodes of the input copy's
ptat_bias at NaN, so neither the ac nor the transient analysis runs. The startup bench at the
same corner reaches its bias in 14 us, so the circuit starts; the solver finds no path to the
state with current in the self-bias loops of the bench's copies.

Node sets on vbp and vbn of the bench's two ptat_bias copies were tried, with the operating
points of the ac circuit and of the transient circuit (integrator loop closed) run alone at the
three locked and four crossed corners:

| Node sets | Corners whose operating point failed |
|---|---|
| none (kept) | ss_cold_passives_fast |
| vdd less 0.35 V and 0.22 V | ss_cold_high |
| vdd less 0.4 V and 0.2 V | ss_cold and ss_cold_high |
| vdd less 0.35 V and 0.22 V on the input copy only | none on the ac circuit; the transient circuit was not run |

Each set moved the failure to another corner, so none was kept, and the case is on the pending
list. The bench at the three locked corners and at the other three crossed corners finds its
operating point and meets its rows.
