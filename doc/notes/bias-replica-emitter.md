# Q1 replica emitter resistor sized on the wrong rsil width

The Q1 replica's emitter resistor was first drawn as rsil 2.5 um wide, which is 4.7 ohm rather than the 1.2 ohm that four times the emitter coil's DC resistance needs. Q1 then ran at 4.17 to 4.40 times the replica current instead of 4.

Fix: rsil 10 um wide, taken from a measured rsil value of 1.18 ohm. Note that the top level's 20 pH emitter coil is about 0.75 ohm at DC rather than the 0.3 ohm the replica assumes, which leaves Q1 about 3 % low at tt in a stand-in run.
