# Counting kicked the bias lines

Every decision and every reset moves the comparator tail and the integrator load's drain by
hundreds of millivolts, and the gate overlap of each device returns a part of that step to its
gate. With 1 ns rppd and cmim filters on those gates the core bench read 15.5 mV peak to peak on
vbp and 9.1 mV on vbn at 1.04 uA net at tt, against 1 mV, because vbn follows vbp through the
ptat_bias core. Filters of 4.2 mm of rppd each (2.2 Mohm) held the ripple under 0.4 mV, but the
three of them took more area than the whole pixel of the reference imager.

The filters are gone. The integrator load and the comparator tail sit under cascodes whose gates
share vbpc, a line from ptat_bias 0.14 V under vbp with 1 pF of decoupling, so their drains no
longer move. The comparator's boost limit, which switches its own current at every decision,
has its gate on vbpc, not vbp. The one-shot's sink takes its gate from vbn through a device at
zero vgs (doc/failures/oneshot_sink_kick.md). The core bench reads at most about 0.35 mV on vbp
and 0.4 mV on vbn at 44 nA and at 1.04 uA at the three corners, and the bias steps by under
0.5 mV when count rises.
