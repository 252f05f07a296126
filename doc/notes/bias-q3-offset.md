# Q3 ran 18 % low

With a 1 uA offset sink in the Q3 replica, Q3 carried 3.27 mA at code 8 against 4.0 mA.

Cause: the replica runs at about half of Q3's current density, so its Vbe and re drop differ, and the offset sink's drop in the replica feed must make up exactly that difference.

Fix: the offset sink was set to 2.74 uA PTAT, which brings Q3 to 4.00 mA at tt and within 2 % of its scaling at the other corners.

The figures here are schematic figures from DC and supply-ramp decks of the bias cell with stand-in loads, run outside the project and not kept, except the start-up errors, which the startup bench gives.
