# Trim switches driven at vdd_ctrl levels set the bits' drain voltages

A DAC whose step is a ratio needs each bit's device to carry an exact fraction of its stage's main device. With drain switches driven straight from the trim pins, as in the linear DAC, the switched devices and the main device sat at different drain voltages.

Cause: with its gate at `vdd_ctrl`, an HV NMOS drain switch runs as a source follower, so the switched device's drain sits one switch Vgs below the pin's level. For 30 uA in a 10/0.45 um switch that is 0.20 V at ss_cold (1.08 V on the pin), 0.35 V at tt and 0.48 V at ff_hot, while the main device's drain sits at the stage's output, near 0.6 V. An HV NMOS of 10/3 um at 1 uA per um carries 2.1 % more at 0.6 V than at 0.3 V, and 5 % less at 0.2 V, where it nears triode. That is up to 3 % on one code's step, and it follows `vdd_ctrl`, which moves independently of `vdd`.

Fix: each trim bit passes a level shifter onto `vdd` (an NMOS on the pin against a 5 uA PMOS load, then an inverter on `vdd`). With `vdd` on their gates the drain switches sit in triode with 20 to 45 mV across them. Each switch is sized to its device's current, the pair that forms a two-bit AND is twice as wide, and each stage's main device has an always-on switch of the same density. At ss_cold and code 15 every device of a stage then sits within 12 mV of one Vds, with 0.2 V above its saturation voltage.

The switch and device figures come from DC decks of single HV MOS devices at the three locked corners, and the headroom from a DC deck of the bias cell with Q1 as its load at ss_cold. Both were run outside the project and not kept.
