# Comparator decisions kicked the shared bias line

Every earlier comparator switched a device whose gate sat on vbp. The last of them had its tail
and a 16 um boost limit on vbp under cascodes on vbpc, and the limit went from no current to its
full current at every decision. A device in triode at zero current holds more channel charge
under its gate than it does in saturation, so the cascode did not help: vbp fell by about 6 mV as
the boost turned on. Before that, the tail and boost stepped by several hundred millivolts with no
cascode at all, and each block took vbp through an rppd and cmim filter of its own.

| Circuit | vbp ripple at 1.04 uA (tt, ss_cold, ff_hot) | vbn ripple |
|---|---|---|
| limit on vbp under a vbpc cascode | 6.8, 5.8, 8.3 mV | 1.7, 1.2, 2.2 mV |
| present circuit | 0.29, 0.32, 0.29 mV | 0.10, 0.09, 0.10 mV |

The only device on vbp is now the tail, seven units under a vbpc cascode, which carries the
same current at rest and during a decision. The boost enters the tail node below the cascode.
Its limit has its gate on vbpc, where the line's own 1 pF absorbs the limit's switching: with
vint held below vth, so that the limit stays on, vbpc moved by 0.42 mV at tt. The comparator
holds no rppd.
