# No one-bit reading picks the trim code

The on-chip search needs a comparator whose bit says whether the reading at the trial code lies above its target, and the search then finds the first code where it does not. The routine's law uses Q1's series resistance, which it takes from the Vbe span over all 16 codes. A comparator sees one trial code at a time, so we looked for a reading it can take at that code which picks within one code of the routine at every locked corner and crossing.

We tried three readings on the committed trim cases (`make trim_proxies`, which writes `doc/trim_proxies.md`). Each threshold was the best over a grid and independent of corner and temperature, so a reference built from the kit's devices can only do worse.

| Attempt | Reading | Worst miss |
|---|---|---|
| 1 | Current into `vdd_lna` against a fixed current | 6 codes |
| 2 | Q1's Vbe against a reference with a linear temperature slope | 7 codes |
| 3 | Q1's Vbe less the `vdd_lna` current on a resistor, against a sloped reference | 5 codes |

The cause is that the code follows the HBT corner through Q1's series resistance (7.8 ohm at the fast corner, 11.8 ohm at the slow one). The current and Vbe at a code follow the PTAT reference, the rppd corner and temperature at least as strongly, and none of them separates the series resistance from those.

A comparator can read the law itself, as I_Q1 (23.9 ohm - 1.55 r_series) against Vt at the trial code. One code then moves its input by 1.49 mV at ss_cold, while the 1.55 r_series term that its side must build is 81 mV there. Built from a replica HBT, that term carries the kit's 2.6 mV of Vbe mismatch for each instance, weighted by 1.55, which is near three codes at one sigma. An average of 16 separate instances still leaves 0.7 of a code at one sigma and two codes at three. Reading Q1 itself avoids the replica but needs Q1's Vbe sampled at two codes and a comparator that cancels its own offset to well under a millivolt, which is a switched-capacitor block with its own phases.

The comparator was therefore left unbuilt at first. It now reads the law that the note 'The trim law on chip' describes, Q1's chord resistance to a far code, which needs Q1's base sampled at two codes and a comparator that cancels its own offset, and no replica. The note 'The trim comparator's offset after auto-zero' gives its design.
