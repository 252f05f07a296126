# vb_lo follower had 30 degrees of phase margin

The vb_lo_loop bench breaks the follower loop at the gate of MLOOUT and measures the loop gain with a voltage and a current injection, with the whole chip around the bias cell (LO balun centre tap, LO buffer pair at its DC point, RF and LO sources at rest). With RZ at 1 kohm the margin was 30.1 deg at tt, 31.0 deg at ss_cold and 29.3 deg at ff_hot, with the crossover at 10 to 13 MHz and 56 dB of loop gain at DC. A loop break by a 1 MH inductor and a 1 kF injection capacitor gave 29.7 deg at tt, so the figure is not an artefact of the injection method.

Cause: CF makes the dominant pole at the fold node, near 20 kHz. The second pole is at vb_lo, where CLO (5.1 pF) sits behind the low impedance of MLOF's source, and it lies at a few MHz. The LO pair adds little to that node, because its tail is a current sink and so its base current is fixed. RZ of 1 kohm put the zero of CLO at 32 MHz, above the crossover, so the phase at the crossover was near -150 deg.

Fix: RZ was made 3.8 kohm (rppd, 14.4 um long), which moves the zero to 8 MHz, under the crossover. The margin is now 60.9 deg at tt, 62.6 deg at ss_cold and 59.4 deg at ff_hot, with the crossover at 12 to 15 MHz. Four times CF would have given about 55 deg as well, but at sixteen times the capacitor area. RZ does not change the DC level of vb_lo, and above a few hundred MHz CLO is isolated by RZ either way, so the LO path sees no change. After the change the lo_ft bench at tt gave -54.30 and -54.07 dBm for its first two samples (-54.29 and -54.07 before), and the rx bench at tt gave 13.46 dB of conversion gain and 0.460 V of LO swing, as before.

A planted fault that puts RZ back to 1 kohm fails the vb_lo_phase_margin row.

The figures are schematic figures from `signoff sim signoff/rutmix.toml vb_lo_loop --corner tt,ss_cold,ff_hot`, before and after the change, and from `signoff sim` of lo_ft (`--corner tt --samples 2`) and rx (`--corner tt`). The inductor break was run in a copy of the tt deck outside the project and was not kept.
