# LO input unmatched

Without a match the LO balun primary presented 5.9 + j43 ohm at 55 GHz, and only -6.3 dBm of the 0 dBm source reached the buffer. The LO swing at the quad bases then followed the drive level.

Cause: the balun's magnetising inductance with the buffer's input capacitance is far from 50 ohm.

Fix: an L-match of two kit MIM capacitors at the top level, 108 fF in series and 158 fF shunt. The block bench then showed -16 dB reflection at tt, -13.5 dB at ss_cold and -7.5 dB at ff_hot, with at most 0.9 dB of drive lost.

The figures here are schematic figures from a transient block bench of the mixer and IF buffer, with plain current sources standing in for the bias cell. That bench was run outside the project and is not kept.
