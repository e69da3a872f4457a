# Reset path edges and the solver of the whole-pixel decks

## Time reversal in the acquisition slice

The slice bench at tt failed with "time reversal in Icarus Shim VPI" with the first sizings
of the ordered drive (in both bench runs of one sizing and in one of four runs of the slice
deck of another), while the earlier reset path ran four of four without it. The slice deck
saved around each notice showed the logic view's buffered copy of pulse crossing its bridge
threshold in the same 10 to 30 ps as s_in fell, so the step that carried the digital event
was rejected and ngspice backed up past it. A stronger s_in pull-down, which moved the two
edges closer, gave notices in 5 of 6 runs.

Fix: s_in falls through a 0.15 by 0.6 um nmos on pulse, 0.14 ns after pulse crosses half the
supply at tt (0.10 ns at ff_hot, 0.24 ns at ss_cold), and s_int through a 1 um long device
so that it still follows s_in. Nine runs of the slice deck at slightly different input
currents and the slice bench itself then ran without a notice or a stop. The cost is about
0.05 ns more from cmp to S_in.

## Stops of the core bench

The core bench stops with timestep too small at a decision in some runs, with this reset
path as with the earlier one (see "Long frames stop with timestep too small"). Small changes
of sizing move the stop between corners: of eleven sizings run at all three corners, five
ran through everywhere. With the kept sizing it stops at ss_cold at 5.27 us of the 144 nA
run. A copy of the bench with KLU and the frame decks' step guard runs through at every
corner.
