# LO buffer saturated on a 110 GHz common mode

The first LO buffer load was a 60 pH coil a side, placed off resonance to keep the swing small. Its common-mode resonance with the quad bases fell near twice the LO frequency. The buffer collectors swung from 0.7 to 2.4 V, the pair saturated and its Vce reached 2.0 V in the block bench.

Cause: an off-resonance coil gives no damping at the common-mode harmonic, and the quad bases rectify the LO into exactly that harmonic.

Fix: 220 pH coils that resonate the quad bases at 55 GHz, with a 38 ohm rppd from each collector to `vdd`. The resistor sets 0.5 V peak differential from the 8 mA tail and damps the 110 GHz common mode. The largest Vce in the mixer bench dropped to 1.15 V.

The figures here are schematic figures from a transient block bench of the mixer and IF buffer, with plain current sources standing in for the bias cell. That bench was run outside the project and is not kept.
