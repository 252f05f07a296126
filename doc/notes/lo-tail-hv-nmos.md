# HV NMOS could not sink the LO tail current

An HV NMOS of 100 um width gave only 1.7 mA at 0.2 V drain-source voltage, even with 1 V on the gate. The LO tail needs 8 mA with about 0.23 V of headroom at 1.43 V and 0 C, so an HV tail would have been millimetres wide.

Cause: the HV device's threshold near 0.7 V leaves it deep in the linear region at that headroom.

Fix: the tail is an LV NMOS of 390/0.5 um in 39 fingers. None of its nodes exceeds 0.73 V at ff_hot, well inside the 1.32 V that LV devices may see.

The figures here are schematic figures from a transient block bench of the mixer and IF buffer, with plain current sources standing in for the bias cell. That bench was run outside the project and is not kept.
