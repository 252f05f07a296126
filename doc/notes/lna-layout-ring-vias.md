# Overlapping via arrays at the LNA's supply corners

The same first DRC of the drawn LNA found Via1 cuts of the wrong size and too close together (V1.a, V1.b) and Metal2 end caps too short (M2.c1), all at the corners of the vss ring and the vdd_lna spines.

Cause: each side of the ring and each spine was filled with its own Via1 array over its whole length, so at a corner two arrays on different grids overlapped. Their cuts merged into shapes that are neither 0.19 um square nor 0.22 um apart.

Fix: the side arrays stop half a bar short of the bars that cross them, and the stacks that take the capacitors' bottom plates down to the ring start at Metal2, above the ring's Via1. DRC then found no error of these rules.
