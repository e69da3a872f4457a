# Latch loads made the decision slower

Cross-coupled loads were tried so that the input stage would regenerate: each diode had a
cross device from the other side, 1:1 on the a side so that it flips where the currents
balance, and two to four times on the b side. With L of 0.5 um the latch flipped 5 to 8 ns after
the crossing. With a fixed 1.8 uA tail it tripped 45 mV late at 5.3 mV/ns (8.6 ns), where plain
diode loads at the same current tripped 13 mV late.

Until the currents balance, the cross device holds the a node near vss, so regeneration starts
only at balance and from there it charges a node that the cross device and the copies load
with 8 to 10 fF. The input stage kept plain diode loads, and the decision is made on a separate
high-impedance node.
