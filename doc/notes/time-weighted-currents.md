# Supply currents read about 5 % off

A plain mean over the points of a transient gave supply currents about 5 % off, because ngspice takes shorter steps where the waveform moves fastest.

Fix: every current and power is a time-weighted mean over whole records, as the rx bench's power figure is.

The figures here are schematic figures from a transient block bench of the mixer and IF buffer, with plain current sources standing in for the bias cell. That bench was run outside the project and is not kept.
