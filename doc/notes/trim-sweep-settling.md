# The trim sweep read the on-chip law's inputs before they settled

The trim sweep held each code for 40 ns and read at its end. That was enough for the host's law, but the on-chip law compares Q1's base less the target at two codes, and a decision on the search's path can rest on a few tenths of a millivolt. At tt the sweep's readings of base less target lay up to 0.17 mV from the values that the same sweep gives with 200 ns holds, and the trim loop bench, whose phases last 400 ns, read up to 0.19 mV away from the sweep. Over the crossings and the worst combinations the first trim loop record found a code one and two away from the routine's at two conditions without mismatch.

Cause: after a code step the bias cell, Q1's heating and the target string take 60 to 120 ns to settle to 20 uV, as the loop bench's trial phases show, and the larger steps of the far phases take up to 380 ns.

Fix: the sweep holds each code for 200 ns and takes 1 ns steps instead of 0.2 ns, since with RF and LO off nothing in the chip moves faster. At tt this reads the same values as 200 ns holds at 0.2 ns steps and takes 45 s in place of 62 s for the 40 ns sweep. The trim cases were made again with it. In the trim loop record made after the change the search finds the routine's code at 39 of the 41 conditions without mismatch and one code lower at the other two, whose deciding trials lie 0.018 and 0.005 mV from their thresholds in the routine's sweep.

The figures come from the sweep deck of the trim loop bench at tt, run with the three hold and step settings outside the project, and from `make trim_loop_records` before the change.
