# Via2 too close on the LNA's n1 and n3 tracks

The same first DRC of the drawn LNA found Via2 cuts under 0.22 um apart (V2.b, 18 places) on the n1 and n3 tracks.

Cause: a collector riser of Q1 or Q3 and an emitter leg of the unit above it land on the same track a few tenths of a micron apart, and each had its own Via2 array, centred on its own Metal2.

Fix: the script collects every Metal2 column that lands on a track, merges those that touch or nearly do, and draws one Via2 array for each merged span. DRC then found no error, and the match held.
