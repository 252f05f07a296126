# The loop and its sweep drew different mismatch

Over 20 mismatch samples at tt the first trim loop record found codes up to six away from the routine's, while the five corners without mismatch agreed exactly. At tt sample 12 the routine read code 7's trial 4.5 mV below its threshold and the loop read it above.

Cause: the bench took the routine's code from a sweep of the whole chip and ran the loop on the cells that the trim drives and reads. ngspice draws a sample's mismatch device by device in netlist order, so the two decks gave Q1 and the target string different draws, and the two codes belonged to different dies.

Fix: the routine's sweep runs on the loop's own cells, so routine and loop see the same sample. The chain's gain at the found code still comes from the whole chip, which under mismatch is another draw, and the trim loop record says so.
