# Linearity at ff_hot misses 3% once its frames run through

Until 1163875 every clean-clone CI run stopped one of the linearity bench's frames at ff_hot
with timestep too small (doc/failures/frame_timestep.md), so the row had no figure there. With
the thin-oxide offset share of 0a0c389 the confirming dark frame and all three runs at ff_hot
ran to their read-out (schematic, signoff sim of the linearity bench at tt and ff_hot):

| Run at ff_hot, offset code 658 | after the offset refresh | after the gain refresh |
|---|---|---|
| dark | 18 counts | 18 counts |
| 100 nA | 81 counts, 152 fC a count | 82 counts, 150 fC a count |
| 1.00 uA | 746 counts, 132 fC a count | 746 counts, 132 fC a count |

The error is 15.56% after the offset refresh and 13.75% after the gain refresh, against 3%. The
100 nA run adds 87 nA of net input over the dark run where 1.00 uA adds 1,001 nA. The confirming
dark frame read 41 counts at the sweep's code 647, and the corrected code 658 gives 18 where
the correction aims at about 32.

The same dark and 100 nA decks, with trim_dac of 1163875 (thick-oxide offset share) in place of
the present one and every other line unchanged, read 17, 17 and 79, 78 counts, so the error was
there before the share changed and does not come from it. It was not traced further: the frame
decks save only qout, the pulse and the sink's source, so det and the integrator's levels
through the frame are not in the records.

At tt the 100 nA run stops at 192.64 us with timestep too small, and linearity has no figure
there. The row stays on the pending list with these figures.
