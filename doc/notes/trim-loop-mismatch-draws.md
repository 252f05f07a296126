# The trim loop bench drew two parts under mismatch

The first `make trim_loop_records` ran the trim_loop bench at the 41 conditions of the worst-combination search and over 20 mismatch samples at tt and ss_cold, on the extracted LNA and core. Over the samples the code error ran from -5 to +6 codes at tt and from -3 to +4 codes at ss_cold, and the routine's and the search's codes did not move together (correlation -0.03 at both corners), although each moved by about 2.2 codes of sigma. At tt sample 12 the routine read trial 7 4.5 mV from its threshold, and the search decided the other way.

Cause: ngspice draws the kit's mismatch instance by instance, in the order in which it expands the netlist, from the seed that signoff sets, and does not tie a draw to a device's name. A deck with two single-transistor cells under the header of tt sample 3 gave each transistor the other's gate voltage (0.5507 and 0.5636 V) when the two instances swapped places. The bench took the routine's code from a sweep of the whole chip and ran the loop on the LNA front, the bias cell, the load devices and the comparator placed one by one, so each sample's search ran on another part than the one whose sweep gave the routine's code.

Fix: the routine's sweep runs on the loop's own cells, in the loop deck's order, so that routine and search read the same part. The chain's gain at the found code still comes from the whole chip, which under mismatch is another draw of the same corner, and the trim loop record says so. The conditions without mismatch were not affected.
