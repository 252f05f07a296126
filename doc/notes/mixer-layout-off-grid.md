# Dummy ties off the drawing grid

The first DRC of the drawn mixer core (`signoff run signoff/mixer_core.toml --only drc`) found eight Metal2 corners off the 5 nm grid, all on the ties from the end dummies' emitter plates to the vss spines.

Cause: the ties were drawn about the middle of the emitter plate, which lies 7.5 nm off the grid in the kit's npn13G2 cell.

Fix: the layout script snaps every rectangle and the first cut of every via array to the 5 nm grid. DRC then found no error.
