# Linearity bench stopped on its own dark frame

The linearity bench takes the offset code from a DC sweep of the sink with the real input
block at its corner. At ff_hot the dark frame with that code read 80 counts, outside the
bench's confirmation range of 8 to 64, and the bench stopped without a figure
(runs/linearity.txt).

## Cause

The sweep holds the hold node at a fixed level and sees no switching, so it misses the
sink's settled level after a refresh and the charge that the input block loses at each
pulse. One code moves the dark reading by about 4.7 counts (about 5.8 at ff_hot, where the
step below overshoots; doc/failures/linearity_ff_hot.md), so a few codes of error in the
sweep are enough to leave the range. A range check can only report such an error.

## Fix

The bench runs one confirming dark frame with the sweep's code and corrects the code with
one secant step toward a dark reading of 32 counts, at 4.7 counts a code (a larger code
sinks more current and lowers the reading). Every later frame uses the corrected code, and
each refresh phase has its own dark frame. Only a dark reading outside 8 to 64 counts after
the correction fails the bench. A confirming reading of 0 or full scale is clipped and gives
no step, so it fails the bench as well. The counts scale with the acquisition time.

The confirming frame counts over half an acquisition, 16 counts at the target and 2.35 counts
a code, which places the code within about a fifth of a code. It starts the bench's longest
chain of runs, which the 1.00 uA run ends.
