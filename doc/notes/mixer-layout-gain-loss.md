# The drawn core lost conversion gain

With the first layout of the mixer core, the mixer gain of the chain at tt (from the RF-pair bases to the IF tank) fell from -2.09 dB on the schematic to -2.98 dB on the extraction, and the trimmed chain gain from 13.48 to 12.76 dB. Both came from `signoff sim signoff/rutmix.toml rx --corner tt`, with `--schematic` for the first figure.

Cause: capacitance on the RF pair's collectors and emitters. Magic found 13.6 fF on x_p, 3.5 fF of it to x_n, and 4.7 fF on e_p, none of which the schematic carried. The emitter's capacitance sits across the 170 pH degeneration coil and raises its impedance at 60 GHz. We ran the extracted chain again in ngspice by hand with the capacitors of chosen nets taken out (those decks are not kept). That gave back 0.39 dB for x_p and x_n, 0.46 dB for the emitters and bases together and 0.13 dB for out_p and out_n.

Fix: each x track now spans only the three devices that it joins, with 1 um between x_p and x_n. The emitter plate runs straight out to its pin on Metal2 instead of down two legs to a Metal3 bar, and the RF pin sits right under the base. The extraction then gave -2.68 dB of mixer gain and 13.05 dB of chain gain at tt. What is left is the devices' own emitter plates, the pin stacks up to TopMetal2 and the x tracks.
