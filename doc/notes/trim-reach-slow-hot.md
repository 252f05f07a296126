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

## Attempts 9 to 23

A second round started from attempt 8 and ran on the same exploration bench, again outside the project with copies not kept. Its runs cover ss_hot and ff_cold (two conditions), those with tt (three), or those three with ss_cold, ff_hot, the typical HBT's two ends and a slow HBT at 85 C and 1.43 V (eight). Since the gains at 58 and 62 GHz had become as binding as the gain at 60 GHz, we judge these attempts by a window instead of the gap. The window is the range of a gain offset, added alike at every condition of the run, over which each condition keeps a code whose gains at 58, 60 and 62 GHz lie within 12 to 15 dB with S11 at most -10 dB. A window that holds 0 dB means that the circuit meets the rows at its best codes, and its width is what is left for a law. On the chain as built the window is empty by 3.02 dB at the eight conditions, and attempt 8's is 0.39 dB wide at its two.

| Attempt | Change | Conditions | ss_hot, highest gain with S11 in limit | Worst S11 at any code | Window |
|---|---|---|---|---|---|
| 9 | As 8, IF tank resistor 186 ohm of rppd | 3 | 12.66 dB, code 13 | -9.4 dB | -0.18 to +0.26 dB |
| 12 | As 8, IF tank resistor 187 ohm of rsil | 3 | 13.36 dB, code 13 | -9.4 dB | -0.88 to +0.47 dB |
| 16 | As 12, 40 fF MIM across Q1's base and emitter, base coil 172 pH, emitter coil 18 pH | 3 | 11.55 dB, code 14 | -13.4 dB | +0.86 to +5.06 dB |
| 17 | As 16 with 25 fF, 190 pH and 17 pH | 3 | 12.20 dB, code 14 | -11.5 dB | +0.25 to +3.54 dB |
| 19 | As 17, tank 180 ohm of rsil, IF buffer at 6 mA a side, Rload2 250 ohm | 8 | 13.00 dB, code 14 | -11.1 dB | -0.50 to +0.43 dB |
| 20 | As 19, DAC code 0 at 80 % with code 15 kept (dac_ratio 1.137) | 8 | 12.99 dB, code 14 | -11.1 dB | -0.50 to +2.08 dB |
| 22 | As 19, DAC code 0 at 80 % with dac_ratio kept | 8 | 12.90 dB, code 15 | -11.7 dB | -0.41 to +2.08 dB |
| 23 | As 22, code 0 at 75 % | 8 | 12.81 dB, code 15 | -11.8 dB | -0.32 to +2.61 dB |

The rppd of the IF tank works against the trim. Its bcs corner and its heat both lower it, so ss_hot loses tank gain while ff_cold, with wcs passives at 0 C, gains it. An rsil resistor rises 18 % from 27 to 85 C, which at ss_hot more than makes up its own bcs corner. Against an rppd tank of about the same typical value it gives ss_hot 0.7 dB more and ff_cold 0.2 dB less (attempts 9 and 12). A larger tank resistor adds gain everywhere, as in attempt 13 (209 ohm of rsil) and attempt 18 (300 ohm, window -1.52 to +0.38 dB at eight conditions). At ff_cold their transients give the mixer and IF buffer 0.68 and 2.25 dB more gain than attempt 8's, which would take the mixer's -0.35 dB there past the 0 dB of the mixer_gain row, so the tank stays near 180 ohm. The rx bench, which measures that row, was not run on them. Attempts 10 and 11 raised the base resistor to 11 and 12 ohm and left S11 at ff_cold and code 0 at -10.0 dB. Attempts 14 and 15 split Rload2 into rppd and an rsil shunt across the balun primary, and widened the window by 0.1 and 0.25 dB only.

The capacitor across Q1's base and emitter (attempts 16 and 17, after two AC runs of the match alone) is the step that gave the circuit reach. Q1's own capacitance grows with its current, and the fixed capacitor in parallel makes the input resonance and its real part follow the trim far less. S11 then stays at -11.1 dB or better at every code, both ranges and all eight conditions, so the match no longer bounds the trim. The capacitor also takes more gain off the fast corners than off the slow ones (at code 0 ff_cold loses 4.4 dB, while ss_hot's highest gain falls by 1.8 dB), because a fast HBT at low current has the smaller capacitance of its own. The gain that attempt 19 put back comes from the IF buffer and Rload2, since the tank is bounded. At the hot corners, which share bcs passives and 85 C, ff_hot then sat at code 0, so attempts 20 to 23 lowered the DAC's code 0. A stage-1 load of 112 or 118 pH in place of 106 pH (attempt 21, with seven of its eight conditions run, and one more run) tilted the slow corners' band more than the fast ones' and narrowed attempt 20's window from 2.58 to 1.96 and 1.36 dB. Attempt 20 raises the power at tt from 40.3 to 48.8 mW in the chain's transient. Q4's stress was not run for attempts 19 to 23, whose Rload2 is larger than attempt 8's.

## The law is now the limit

In attempts 20 to 23 each of the eight conditions has a code with its band and S11 in limit, but a law must find it. The fast corners have one or two such codes, since one DAC code moves their gain by about 0.8 dB and their band spans 2.2 dB (58 GHz 1.2 dB under the 60 GHz gain and 62 GHz 1.0 dB over it at ff_cold). We fitted the law of the plan (1/gm + w r_series against a target that follows a blend of rppd with rsil or rhigh, w from 0 to 8) on the runs of attempt 22. Its best worst-case margin is -0.83 dB at the eight conditions and -0.06 dB at the five locked corners, against -1.45 dB on the chain as built. A target that does not move with the resistors (w of 4.1, 53.5 ohm) holds all eight with 0.16 dB, and one that falls as the square root of rsil holds them with 0.21 dB. With w near 4 the target may rise at most 1.5 % from tt to ff_cold, where the wcs passives put rsil 3.9 %, rppd 8.9 % and rhigh 30 % over typical at 0 C. Margins of a fifth of a decibel on these estimates are not a design, and they do not hold beyond the eight. We ran attempt 22 at all 41 conditions of the crossings record. Every condition keeps a code with its band and S11 in limit (the least margin is 0.15 dB, a fast HBT with typical passives at 0 C and 1.57 V), and the window is 2.45 dB wide. But the flat target fitted on the eight misses at 11 of the other 33 conditions (worst -1.20 dB, a fast HBT with bcs passives at 0 C and 1.43 V), and no law of this form fitted on all 41 holds them all, with its target any product of powers up to 2 of rppd, rsil and rhigh (best -0.53 dB). Q1's 1/gm and series resistance alone do not tell these conditions apart finely enough. The exploration bench takes the gains at 58 and 62 GHz from the LNA's AC gain with the mixer and IF buffer at their 60 GHz values, while the band bench moves the LO. On the chain as built the estimate spans 1.15 dB over the band at tt where the band bench measures 0.77 dB, and 1.54 against 1.13 dB at ff_hot (crossings record), so the estimates lean to the pessimistic side, but not by enough.

## Where this leaves the design

The circuit stays as built, and conv_gain_high, function, model_gain, band_58 and band_62 at ss_hot and s11 at ff_cold stay listed in `signoff/pending` with the figures of the first section. Attempts 20 to 23 are the direction to take further. Their input holds the match at every code and their gain has a window 2.5 to 2.9 dB wide at eight conditions, so the circuit would reach at its best codes. What they lack is a law that picks those codes with margin and that the chip can evaluate. That needs a reading that tells the conditions apart better than Q1's 1/gm and series resistance do, or a finer trim step at the fast corners, where one code now spans a third of the room that their band leaves. Both belong with the on-chip trim, and the law's refit waits on them.
