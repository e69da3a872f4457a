# Cascode gate line kicked through the integrator load's cascode

The rppd filters on the integrator load and the comparator tail (4.2 mm each) were replaced
by cascodes whose gates share a new line vbpc from ptat_bias, a diode at about 17 times the
unit's current density that sits 0.14 V under vbp. With 150 fF of decoupling on vbpc the core
bench at 1.04 uA and tt still read 7.0 mV peak to peak on vbp. A wave dump showed vbpc moving
by 44 mV and the cascode's source by 32 mV: the M1 drain swings by 0.73 V at every count, the
cascode's gate overlap returns part of it to vbpc, whose 12 nA diode recovers in about a
microsecond, and the cascode's source follows its gate onto the drain of the load, whose
overlap passes it on to vbp.

vbpc now has 1 pF of cmim to vdd, which holds it within 12 mV and the load's drain within
8 mV. The rest of the vbp ripple at that point came from the comparator's boost limit device,
which switched its own current on and off at every decision (see the comparator notes).
