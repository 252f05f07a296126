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
| 7 | As 6, with the cascode bases on a 1 kohm rppd from `vdd_lna` that an 80 uA PTAT sink pulls about 0.1 V down | | | |
| 8 | As 6, with the RF balun's primary fed through a 23 ohm rppd and bypassed by a 1.35 pF MIM, about 90 mV under `vdd_lna` | 12.23 dB, code 13 | 13.33 dB, code 0 | 1.10 dB |

Moving the trim into stage 2 (attempts 1 to 3) buys plenty of gain at ss_hot, but a stage whose gain follows its current follows fT as well, so the fast corners gain more than the slow ones and the gap grows. The lower-Q input of attempt 4 holds the match while Q1 runs at code 0 at ff_cold, and the gap falls to about 1 dB, but every condition loses about 1 dB. Attempts 5 and 6 put that decibel back in stage 2. Attempt 5 widens the gap again, because less degeneration favours the fast corners. Attempt 6 keeps the gap near 1 dB, and the stress bench then gives 1.621 V on a Q4 unit at ff_cold, code 15 and -10 dBm (`signoff sim signoff/rutmix.toml stress --corner ff_cold --at vdd=1.57` in the copy), over the specification's 1.6 V. Its fast corners also sit at code 0 with S11 at -10.0 dB and the gain at 62 GHz near 15 dB, so it holds no margin anywhere. Attempt 7 tried to lower that stress and raised it to 1.733 V in the same stress run, because Q4's emitter follows its base down while its collector stays at `vdd_lna`, so we stopped its exploration run before the gains came out. Attempt 8 lowers Q4's collector instead, and the stress run gives 1.542 V at ff_cold with the gains of attempt 6 (ss_hot and ff_cold alone were run). It still has no margin. At ss_hot the gain is 12.12 dB at code 12 but only 11.66 dB at 62 GHz, under band_62's 12 dB, and at ff_cold code 0 holds S11 at -10.02 dB while code 1 gives 15.19 dB at 62 GHz.

## Where this leaves the design

The circuit stays as built, and conv_gain_high, function, model_gain, band_58 and band_62 at ss_hot and s11 at ff_cold stay listed in `signoff/pending` with the figures above. Attempt 8 is the direction to take further. Its lower-Q input keeps the gap between the ends near 1 dB, and its stage-2 feed keeps Q4 under 1.6 V, but it meets 12 to 15 dB at ss_hot and ff_cold with a tenth of a decibel to spare and misses band_62 at ss_hot. It needs a flatter band at the slow corners and some margin at both ends before the trim law is refitted on it, since on the chain as built no weight, target or resistor scaling meets both ends.
