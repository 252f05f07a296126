# vb_lo follower oscillated after a fast ramp

After the 10 ns supply ramp, `vb_lo` swung between 1.02 and 1.36 V with the LO pair as its load. A 20 ns maximum step in the slow-ramp run had hidden it.

Cause: two high-impedance nodes inside the follower loop, driving capacitively loaded emitter followers.

Fix: 1 pF from the fold node to `vdd`, and 5 pF with a 1 kohm series zero resistor on the output. A 10 uA load step now settles within 200 ns with one overshoot at every corner.

The figures here are schematic figures from DC and supply-ramp decks of the bias cell with stand-in loads, run outside the project and not kept, except the start-up errors, which the startup bench gives.

RZ was later raised to 3.8 kohm, which moved the zero under the loop's crossover (see the note 'vb_lo follower had 30 degrees of phase margin').
