# Operating point of the stability testbench

With four input_rgc copies tied straight to ptat_bias, the operating point failed at ss_cold, and at tt it converged only through source stepping. The same copies converged at once on bench diodes, and so did ptat_bias with the copies left off. During gmin stepping each of the hundred gates on vbn and vbp adds a large gmin, which holds the 100 nA bias diodes away from their working point.

The copies now take vbp and vbn from bench diodes fed by unit mirrors of ptat_bias, so their currents still follow ptat_bias over the corners. Whole-pixel decks that tie many gates to ptat_bias may need the same care or node sets on vbp and vbn.

With the present comparator as the load of vint and most of the integrator's capacitance in
cadvance, the operating point of the whole deck failed again at ss_cold, through gmin and
source stepping, and with the earlier comparator the transient stopped 0.2 ns after an
operating point that did not hold. The integrator loop is diode-connected there only through
the 1 Gohm that sets its level, so the stepping wandered. Node sets at 0.45 V on vint, sum,
the gate of M1, its drain and the advance node let it converge at all three corners.
