# Counting kicked the bias lines by 15 mV

The comparator tail and the integrator load take their gates from vbp through rppd and cmim
filters of about 1 ns. With those filters the core bench read 15.5 mV peak to peak on vbp
and 9.1 mV on vbn at 1.04 uA net at tt, against 1 mV. Every decision and every reset moves
the tail node and the load drain by hundreds of millivolts, and the gate overlap of each
device returns a part of that step to its gate, which the short filter passed on to vbp.
vbn follows vbp through the ptat_bias core.

Both filter resistors are now 0.5 um by 300 um, about ten times the old value, so the kick
stays on the filter capacitor and bleeds back slowly. A 200 um resistor left 1.37 mV on vbp.
With 300 um the core bench reads 0.35, 0.29 and 0.38 mV on vbp and 0.25, 0.21 and 0.27 mV
on vbn at tt, ss_cold and ff_hot. The core's linearity moved from 0.06% to 0.11% at tt, and
the detection delay from 3.03 to 3.11 ns.
