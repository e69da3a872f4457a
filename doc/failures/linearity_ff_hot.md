# Linearity at ff_hot: no figure with the dark trimmed; 15.56% with the dark reading at 18 counts

Until 1163875 every clean-clone CI run stopped one of the linearity bench's frames at ff_hot
with timestep too small (doc/failures/frame_timestep.md), so the row had no figure there. With
the thin-oxide offset share of 0a0c389 the confirming dark frame and all three runs at ff_hot
ran to their read-out (schematic, signoff sim of the linearity bench at tt and ff_hot, and the
clean-clone CI run of 79a981c):

| Run at ff_hot, offset code 658 | after the offset refresh | after the gain refresh |
|---|---|---|
| dark | 18 counts | 18 counts |
| 100 nA | 81 counts, 152 fC a count | 82 counts, 150 fC a count |
| 1.00 uA | 746 counts, 132 fC a count | 746 counts, 132 fC a count |

The error is 15.56% after the offset refresh and 13.75% after the gain refresh, against 3%.
The same dark and 100 nA decks with trim_dac of 1163875 (thick-oxide offset share) read 17, 17
and 79, 78 counts, so the figure does not come from the share.

## Cause: the dark reading is 14 counts under the trim's 32

The row is set with the dark current trimmed, and the trim brings the dark reading to 32 counts.
The bench's confirming dark frame read 41 counts over 48 us at code 647, about 82 over 96 us.
Its secant step (corrected_code in benches/frames.py) assumes 4.7 counts a code, where ff_hot
gives about 5.8 (82 counts at code 647 down to 18 at 658, over 11 codes). So the corrected code
went 11 codes up in place of about 9, and the dark reading landed at 18, 14 under 32.

At 132 fC a count, 18 counts over 96 us is about 25 nA of net input, the level at which
input_rgc's g5 clamp holds m5 (the clamp sits where m5 would carry about 25 nA). There the clamp
keeps m5 conducting while det sags, so the dark reading no longer follows the dark current. The
frame decks save qout, the pulse and the sink's source, not det, so this is read from the
clamp's level and the readings, not from a det waveform. The 100 nA run adds 87 nA of net input
over the dark run where it should add 100 nA, while the 1.00 uA run adds 1,001 nA. The missing
13 nA is 15% of the 87 nA, about the whole of the 15.56%. The figure measures the clamp at an
over-trimmed dark reading, not the row with the dark trimmed.

## Fix

Not made. The bench's step of 4.7 counts a code is unchanged, so the linearity row has no figure
at ff_hot with the dark trimmed, and it stays on the pending list with the figure above. The
circuit is not changed for it.

At tt the 100 nA run stops at 192.64 us with timestep too small, and linearity has no figure
there either.
