# Low-current line diode below 4 Ut

The first low-current line fed half a pmos unit (55 nA at tt) into twelve nmos fingers of 1 um by 2 um, so that one such device on the line would carry 4.6 nA. A single device carried 6.4 nA at tt, 4.5 nA at ss_cold and 12.0 nA at ff_hot, which is 40% to 85% above the ratio. At that current density the diode sat at 0.11 V at tt and 0.04 V at ff_hot, below 4 Ut, so it carried less than a saturated copy with the same gate voltage and the copies made up the difference.

The line devices now have 20 um channels, which lift the diode to 0.13 V at tt, 0.18 V at ss_cold and 0.07 V at ff_hot. The excess over the ratio that remains is smaller and steadier over the corners, and is absorbed in the finger count. One line device carries 3.6, 2.7 and 5.5 nA at tt, ss_cold and ff_hot, which follows the 22-unit stacks on vbn that it replaces (4.1, 2.9 and 6.1 nA) within 12%.
