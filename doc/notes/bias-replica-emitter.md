# Q1 replica emitter resistor sized wrong twice

The Q1 replica's emitter resistor must be four times the DC resistance of Q1's emitter coil, so that the replica and Q1 drop the same voltage at a current ratio of 4.

The first version was rsil 2.5 um wide, which is 4.7 ohm rather than the 1.2 ohm then intended, and Q1 ran at 4.17 to 4.40 times the replica current. The second version, rsil 10 by 0.4 um, gave 1.18 ohm, but it was sized for a 0.3 ohm coil. The 20 pH emitter coil of the top level is 0.75 ohm at DC (Q of 10 at 60 GHz), so Q1 carried 9.90 mA of LNA current at code 8 against 10.0 mA.

Cause: the replica was sized from a guessed coil resistance instead of the coil model in the top level.

Fix: rsil 10 by 3 um, 3.0 ohm in a DC run of the kit resistor alone, and the startup bench's stand-in coil set to 0.75 ohm. The rx bench at tt (schematic) then read 10.07 mA at code 8, and the trim target was read again from that sweep.
