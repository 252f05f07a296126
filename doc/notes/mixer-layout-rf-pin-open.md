# RF pins left open after a move

When the RF pins of the drawn core moved up under the RF pair's bases, the match failed: the bases of QRFP and QRFN were each on a net of their own.

Cause: the Metal2 between the base's Via1 and the pin's stack was dropped with the move, and the two did not touch.

Fix: the script draws that Metal2 from the via to the pin again. The match passed.
