# The trim has no reach at slow and hot

With the corners ss_hot and ff_cold locked, the chain as built gives 10.83 dB of trimmed gain at ss_hot (code 12) against the specification's 12 to 15 dB, and -9.36 dB of S11 at ff_cold (code 2, low range) against at most -10 dB. Both come from `signoff sim signoff/rutmix.toml` runs of the gain and s11 benches, with the LNA and the mixer core extracted.

## Cause

The trim has one lever, Q1's current, and the two new corners pull it in opposite directions. Stage 1 is matched and inductively degenerated, so its transconductance at 60 GHz follows fT and not current. At ss_hot the LNA's gain peaks at code 14, where Q1 reaches its peak-fT density, and stage 2 is degenerated, so its gain hardly follows current either. At the fast corners the law trims to codes 1 and 2 to take gain off, and there Q1 runs below the current that the match was set for.

We judge a circuit by the gap between the two ends. At ss_hot we take the highest gain of any code whose S11 is at most -10 dB, and at ff_cold the lowest gain of any such code. A trim can put both inside 12 to 15 dB only if ff_cold's lowest gain lies less than 3 dB above ss_hot's highest, and inside the plan's 12.5 to 14.5 dB only if it lies less than 2 dB above. On the chain as built the gap is 4.71 dB, with 10.96 dB at ss_hot (code 14) and 15.67 dB at ff_cold (code 5). The gain table (`doc/gain_table.md`) splits the loss at ss_hot into its blocks and factors.

## Attempts

Each attempt changed the circuit in a copy of the project. An exploration bench outside the project ran the trim sweep, an AC run of the chip at every code (the LNA and RF balun's gain at 58, 60 and 62 GHz, and S11 from 58 to 62 GHz in both ranges) and one high-range transient for the mixer and IF buffer gains. It ran at eight conditions: the five locked corners, the typical HBT at 0 C and 1.57 V and with bcs passives at 85 C and 1.43 V, and a slow HBT at 85 C and 1.43 V. The LNA and the mixer core were extracted, and the chain's gain at a code is the AC gain plus the transient's mixer and IF buffer gains. The bench and the copies were not kept.

| Attempt | Change | ss_hot, highest gain with S11 in limit | ff_cold, lowest gain with S11 in limit | Gap |
|---|---|---|---|---|
| As built | | 10.96 dB, code 14 | 15.67 dB, code 5 | 4.71 dB |
| 1 | The DAC also feeds stage 2 (its replica mirrors the DAC), Rdegen3 15 ohm | 14.40 dB, code 13 | 19.96 dB, code 5 | 5.55 dB |
| 2 | Q1 at a fixed PTAT current (code 9's), the DAC on stage 2 alone, Rdegen3 10 ohm | 15.00 dB, code 15 | 21.83 dB, code 0 | 6.83 dB |
| 3 | Q1 at a PTAT floor plus a third of the DAC's swing, the DAC on stage 2, Rdegen3 6.5 ohm | 16.23 dB, code 15 | 21.57 dB, code 0 | 5.33 dB |
| 4 | A 12 ohm rppd in series with the base coil, emitter coil 14 pH | 10.09 dB, code 13 | 11.14 dB, code 0 | 1.05 dB |
| 5 | As 4 with 10 ohm and 15 pH, Rdegen3 22 ohm, Rload2 170 ohm | 12.40 dB, code 13 | 14.33 dB, code 0 | 1.92 dB |
| 6 | As 4 with 10 ohm and 15 pH, Rload2 210 ohm | 12.21 dB, code 13 | 13.39 dB, code 0 | 1.17 dB |

Moving the trim into stage 2 (attempts 1 to 3) buys plenty of gain at ss_hot, but a stage whose gain follows its current follows fT as well, so the fast corners gain more than the slow ones and the gap grows. The lower-Q input of attempt 4 holds the match while Q1 runs at code 0 at ff_cold, and the gap falls to about 1 dB, but every condition loses about 1 dB. Attempts 5 and 6 put that decibel back in stage 2. Attempt 5 widens the gap again, because less degeneration favours the fast corners. Attempt 6 keeps the gap near 1 dB, and the stress bench then gives 1.621 V on a Q4 unit at ff_cold, code 15 and -10 dBm (`signoff sim signoff/rutmix.toml stress --corner ff_cold --at vdd=1.57` in the copy), over the specification's 1.6 V. Its fast corners also sit at code 0 with S11 at -10.0 dB and the gain at 62 GHz near 15 dB, so it holds no margin anywhere.

## Where this leaves the design

The circuit stays as built, and conv_gain_high and function at ss_hot and s11 at ff_cold stay listed in `signoff/pending` with the figures above. The lower-Q input is the only change that closed the gap. It needs about 2 dB of gain that raises no swing at Q4 or at the main cascode at code 15. Only what follows the LNA qualifies. There the mixer_gain row leaves 0.36 dB (ff_cold gives -0.36 dB against its 0 dB ceiling), and the IF buffer's followers would give some for more current, which was not tried. A cascode base below `vdd_lna` would lower Q4's and the main cascode's Vce and let stage 2's load rise. That is the next attempt, and the trim law is refitted on whatever circuit it leaves, since on the chain as built no weight, target or resistor scaling meets both ends.
