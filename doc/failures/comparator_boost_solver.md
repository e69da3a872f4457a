# Tail boost stalled the transient solver

The comparator's tail boost is a positive-feedback loop: once cmp rises, a PMOS adds tail
current, which drives the output further. Fed from the output node, from a buffered copy of
cmp, and with the tail gate filtered from vbp, the whole-pixel deck still stopped with
"timestep too small" at the first instants of a decision, after 3 to 20 us of acquisition.
With the boost device removed the same deck ran 20 us of acquisition.

The boost is left out of this cut, so the comparator runs on its static 400 nA tail and
mirror. It trips about 38 mV late at the 1.00 uA slope. The specification's positive-feedback
boost is listed as open in signoff/pending until a form of it simulates through a frame.

The present boost takes its feedback from the vint-side diode current instead of the output,
through an nmos copy and a pmos mirror into the tail, limited to 800 nA by a pmos on the
filtered tail bias. Every node of the loop is a diode or the tail, so the loop has no
high-impedance node and the current grows smoothly over the last 20 to 30 mV before the
trip. The core bench runs it through 25 pulses at each corner with method=gear and
reltol=1e-4 without a step failure.
