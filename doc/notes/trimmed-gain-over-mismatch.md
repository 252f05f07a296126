# Trimmed gain spreads under mismatch

`make trim_mismatch` runs the trimmed chain over 20 fixed-seed mismatch samples at tt and ss_cold, each sample with its own trim sweep. Before the changes below (the record made at d6a2df4-dirty), the high-range gain spread with 0.70 dB sigma at tt and 0.76 dB at ss_cold. One sample at tt gave 15.94 dB and two at ss_cold gave 11.41 and 11.98 dB, outside 12 to 15 dB. The picked code ran from 4 to 12 at tt, and 6 of 20 samples clipped at code 15 at ss_cold.

Every figure in this note is from the schematic of lna, bias and if_buffer with the extraction of mixer_core, as `signoff sim` builds it.

## Cause

Almost all of it was the LNA's own gain at a given code, and most of that was the capacitance of single large HBTs on the stage-1 tank at c1. Q3 (one Nx=8 device) and the main cascode (two Nx=2 devices) each get one 10 % area draw from the kit, and their capacitance is part of that tank. The tank is tuned to 66 GHz so that the HBT corner's capacitance and fT cancel at 60 GHz, which puts 60 GHz on its slope, so a few per cent of capacitance moves the gain by tenths of a dB. The trim law reads Q1 alone and cannot see any of this.

The law's own reading adds a smaller part. Q1's four units take four area draws, and a larger Q1 has a lower series resistance and, since its current follows its area from the bias replica, a lower 1/gm as well. The law reads that as a faster HBT and lowers the code by half a code for one unit's sigma, while the gain at a fixed code rises by only 0.05 dB, so the trimmed gain falls by 0.12 dB.

The wide scatter of the code is mostly the trim doing its job. The bias replica QR1 (one Nx=1 device) and the PTAT core move Q1's current by 7 % and 5 % at one sigma, the law reads the current directly, and the code follows it back to within 0.02 dB for the replica and 0.10 dB for the core.

### The LNA at a fixed code and at the picked code

`benches/lna_codes.py` runs the trim sweep and then an AC run of the chip at 60 GHz at every code, with the LO stopped, from the source to the RF-pair bases. Over the 20 tt samples of the record its gain at the picked code agrees with the rx bench's lna_gain_high_db within 0.011 dB sigma. Both rows come from an exploration copy of that bench with the same deck and readings, run as `signoff sim CONFIG probe --corner tt --samples 20 -j 3`, the first at 10c0ab5 and the second with Q3 and Q4 as eight units (attempt 1) but still the 115 pH coil, so its gains sit 0.3 dB high while its spread holds.

| Circuit | Gain at code 6 (dB) | Sigma | Gain at the picked code (dB) | Sigma | Law's crossing code sigma |
|---|---|---|---|---|---|
| Before | 19.65 to 24.00 | 0.95 | 21.12 to 23.69 | 0.59 | 2.04 |
| Q3 and Q4 as eight units | 21.55 to 23.38 | 0.47 | 21.76 to 22.88 | 0.25 | 1.59 |

### Which devices

We moved one device at a time by one sigma of the kit's mismatch and ran the same sweep and gain readings at tt, in exploration decks outside the project that use the kit's typical models and a copy of its npn13G2 model with the area as an instance parameter. HBTs moved by 10 % of area, resistors by 2 % and MOS widths by 3 %. The trimmed gain is read at the law's crossing code, interpolated between codes, so that the integer pick does not hide small moves.

| Device | Code 6 gain (dB) | Trimmed gain (dB) | Crossing code | Q1 current at code 6 |
|---|---|---|---|---|
| Q3, one Nx=8 | +0.59 | +0.59 | 0.00 | 0 |
| Main cascode, one of two Nx=2 | +0.23 | +0.23 | +0.01 | 0 |
| Stage-2 cascode Q4, one Nx=8 | +0.13 | +0.13 | 0.00 | 0 |
| Q1, one of four units | +0.05 | -0.12 | -0.51 | +1.9 % |
| PTAT core QA | -0.25 | -0.10 | +0.42 | -4.6 % |
| Bias replica QR1 | -0.25 | +0.02 | +0.83 | -7.0 % |
| Stage-2 replica QR3 | -0.03 | -0.03 | 0.00 | 0 |
| Rdegen3, 2 % | -0.13 | -0.13 | 0.00 | 0 |
| Rload2, 2 % | +0.09 | +0.09 | 0.00 | 0 |
| Core mirror MPD, 3 % | -0.23 | -0.10 | +0.38 | -4.1 % |
| DAC diode MPDAC, 3 % | -0.08 | +0.00 | +0.26 | -2.8 % |
| DAC fixed units MDBASE, 3 % | +0.03 | -0.03 | -0.18 | 0 |
| RF pair QRFP | +0.01 | +0.01 | 0.00 | 0 |

The other devices of the LNA and bias moved the trimmed gain by less than 0.06 dB. We read the kit's area draw of every HBT in each of the 20 tt samples from the simulator and weighted it by these figures. That predicts the trimmed LNA gain of the samples with a correlation of 0.991 and 0.079 dB of residual sigma, and splits its 0.56 dB into Q3 0.57, Q1's units 0.24, the main cascodes 0.20, the PTAT core 0.11, Q4 0.11 and QR1 0.02 dB (the parts overlap in these draws).

## Attempt 1

Q3 and Q4 became eight separate Nx=1 units each, which averages eight draws. Their capacitance is about 5 % above that of one Nx=8 device (the kit scales it as Nx to the power 0.975), which raised the LNA gain by 0.3 dB at every locked corner, and the stage-1 coil went from 115 to 113.5 pH to give it back.

The rx bench (`signoff sim signoff/rutmix.toml rx --corner tt,ss_cold,ff_hot -j 3`, 1 min 40 s) gave 13.94, 13.11 and 13.78 dB at codes 6, 13 and 3, against 13.96, 13.27 and 13.74 dB before. `make trim_mismatch RECORD_JOBS=3` (24 min 30 s, made at 29cf9c0 and committed in 8cdb0a8):

| Corner | Least (dB) | Greatest (dB) | Mean (dB) | Sigma (dB) | LNA sigma (dB) | Mixer sigma (dB) | Clipped | Outside |
|---|---|---|---|---|---|---|---|---|
| tt | 13.56 | 15.10 | 14.19 | 0.39 | 0.25 | 0.26 | 0 | 1 |
| ss_cold | 12.66 | 14.30 | 13.25 | 0.42 | 0.27 | 0.29 | 6 | 0 |

Adding instances changes the order of the kit's draws, so each circuit's 20 samples are other draws of the same statistics. The LNA's spread halved, and the mixer's is now as large. The sample above 15 dB had both a high LNA (22.54 dB) and a high mixer gain (-1.92 dB). The mean at tt lies 0.25 dB above the nominal 13.94 dB.

## Attempt 2

The main cascode became four separate Nx=1 units and the twin twenty, so the low range still splits 1:5 by count of the same unit. The coil went to 112 pH, which gives back the units' extra capacitance and lowers the gain by a further 0.15 dB, so that the spread sits between the high mean at tt and the low tail at ss_cold. The rx bench (1 min 47 s) gave 13.81, 12.97 and 13.64 dB at codes 6, 13 and 3. `make trim_mismatch RECORD_JOBS=3` (23 min 45 s, made at e8df9af and committed in 2809635):

| Corner | Least (dB) | Greatest (dB) | Mean (dB) | Sigma (dB) | LNA sigma (dB) | Mixer sigma (dB) | Clipped | Outside |
|---|---|---|---|---|---|---|---|---|
| tt | 12.64 | 15.14 | 14.06 | 0.63 | 0.44 | 0.25 | 0 | 1 |
| ss_cold | 11.63 | 14.10 | 13.10 | 0.63 | 0.39 | 0.28 | 6 | 1 |

One main cascode unit now moves the trimmed LNA gain by 0.12 dB for one sigma of its area (the same exploration decks at e8df9af), against 0.23 dB for one of the two Nx=2 units, and a Q3 unit by 0.07 dB against 0.59 dB for the Nx=8 device. Summed over independent draws, the sensitivities give 0.44 dB of LNA sigma at tt for this circuit, against 0.75 dB before the changes, with Q3 0.21, the main cascode 0.24 and Q1's units 0.24 dB the largest parts. These draws spread more than those of attempt 1. In both tails the LNA and the mixer moved together (15.14 dB from 22.56 and -1.92 dB, 11.63 dB from 20.71 and -3.17 dB), and their correlation over the samples was 0.44 at tt and 0.58 at ss_cold, against 0.08 and -0.03 in attempt 1.

The same 20 samples through `signoff sim records/lna_mismatch.toml lna_codes --corner tt,ss_cold --samples 20 -j 3` (10 min) show what the trim can and cannot reach in them. Their AC gain at the picked code lies 0.04 dB (tt) and 0.13 dB (ss_cold) above the rx bench's, within 0.014 dB sigma.

| Corner | Gain at code 6 (dB) | Sigma | Gain at the picked code (dB) | Sigma | Picked code |
|---|---|---|---|---|---|
| tt | 21.09 to 22.33 | 0.44 | 21.09 to 22.61 | 0.44 | 5 to 9 |
| ss_cold | 19.59 to 20.89 | 0.47 | 20.82 to 22.23 | 0.40 | 10 to 15 |

### Other rows with the circuit of attempt 2

`signoff sim signoff/rutmix.toml p1db s11 stress stab startup noise vb_lo_loop --corner tt,ss_cold,ff_hot -j 3` (6 min 50 s) and `signoff sim signoff/rutmix.toml step lo_ft --corner tt --samples 20 -j 3` (3 min 38 s), at e8df9af:

| Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| p1db_low (dBm) | -12.64 | -13.42 | -6.41 | at least -20 |
| s11 (dB) | -16.92 | -14.74 | -15.53 | at most -10 |
| vce_max at 1.57 V (V) | 1.567 | 1.505 | 1.557 | at most 1.6 |
| lna_stability | 1.204 | 1.205 | 1.203 | at least 1 |
| bias_startup (%) | 2.62 | 2.01 | 3.80 | at most 5 |
| nf_dsb, stretch (dB) | 6.01 | 6.78 | 5.61 | at most 10 |
| vb_lo_phase_margin (deg) | 60.9 | 62.5 | 59.3 | at least 45 |
| gain_step_mismatch, 20 samples (dB) | 13.89 to 14.99 | not run | not run | 12 to 18 |
| lo_feedthrough, 20 samples (dBm) | -57.0 worst | not run | not run | at most -40 |

The 0.15 dB that the coil took off for centring costs the crossings at their low end. `signoff sim records/crossings.toml rx --corner ss_bcs_passives,ff_85c_1v43,ss_85c_1v57 -j 3` (1 min 24 s, at e8df9af) gave 11.95 dB for ss devices with bcs passives (12.26 dB in the crossings record, before these changes), 12.09 dB for ss at 85 C and 1.57 V (12.44 dB) and 14.56 dB for ff at 85 C and 1.43 V (14.66 dB). The first lies below 12 dB. The other crossings were not run. `make trim_cases` (2 min 30 s) regenerated the trim cases, in which every locked corner and crossing keeps its code, and the trim_rtl bench still meets trim_bench and trim_reset on them.

## Attempt 3

The mean of the tt samples sits 0.96 dB above that at ss_cold, because the law leaves the nominal tt chain 0.84 dB above ss_cold and ss_cold already runs near the top of the DAC. We refitted the law's weight and target on the three locked corners alone, keeping the target at least 0.4 of a step from the readings on either side, for the least spread between them with tt at code 5 or above. The best is 2.13 and 30.74 ohm, which picks codes 5, 13 and 2 (tt, ss_cold, ff_hot) and leaves 0.51 dB between the corners, against 0.75 dB for 1.55 and 23.9 ohm. We tried it on paper on the 20 samples of attempt 2 at each corner, each sample taking its new code from its own sweep and its gain at that code from the lna_codes run above, with the mixer and IF buffer as the rx bench gave them.

| Corner | Law | Least (dB) | Greatest (dB) | Mean (dB) | Sigma (dB) | Clipped | Outside |
|---|---|---|---|---|---|---|---|
| tt | as built | 12.64 | 15.14 | 14.06 | 0.63 | 0 | 1 |
| tt | refitted | 12.25 | 14.91 | 13.75 | 0.68 | 0 | 0 |
| ss_cold | as built | 11.63 | 14.10 | 13.10 | 0.63 | 6 | 1 |
| ss_cold | refitted | 11.46 | 14.18 | 13.06 | 0.67 | 6 | 1 |

The refit moves tt down by 0.3 dB but spreads both corners more, since the heavier weight reads Q1's area mismatch more strongly, and ss_cold keeps its low sample. We did not adopt it.

## What is left

The trimmed gain still leaves 12 to 15 dB in 2 of 40 samples with the circuit as it stands (attempt 2), and the crossing of ss devices with bcs passives now misses 12 dB by 0.05 dB. Taking the coil back to about 112.8 pH would undo the centring, which moves that crossing back towards 12.1 dB and every mismatch sample up by about 0.15 dB; it was not run. What remains is shared by several parts, none as large as Q3 was. Q3's eight units, the main cascode's four and Q1's units (through the law) each give 0.21 to 0.24 dB of sigma at tt, the PTAT core 0.1 dB, and the mixer core 0.25 to 0.29 dB, which was not traced. No reading of the present sweep separates Q1's area from the HBT corner, since both move its series resistance, and Q1 cannot take more units without a lower current density. The 0.8 to 0.9 dB between the tt and ss_cold means takes a third of the window on its own, and ss_cold cannot gain it back with code because its LNA gain flattens near code 15.

## Attempt 2 at 112.8 pH, and why the circuit went back

We took the coil of attempt 2 back to 112.8 pH, which gave 13.97, 13.10 and 13.80 dB at tt, ss_cold and ff_hot (`signoff sim signoff/rutmix.toml rx --corner tt,ss_cold,ff_hot -j 3`) and 12.08, 12.21 and 12.91 dB at the three slow crossings. `make crossings` then ran every crossing. Its gains ran from 12.08 to 14.73 dB, but the largest HBT Vce at 1.57 V missed 1.6 V at two crossings, 1.688 V for ff devices with wcs passives and 1.702 V for ff devices at 0 C, both on a unit of the main cascode (`xqmain1`). The first cut's record gave 1.567 and 1.593 V there. We did not trace why. The units add capacitance to the stage-1 tank, which the lower coil gives back at 60 GHz, so the tank's swing at the fast corners is the likely path. The change that halves the spread thus takes the stress row out of the specification.

We therefore kept the circuit as it was before these attempts (Q3 and Q4 one Nx=8 device each, two Nx=2 main cascodes, ten twins, 115 pH), whose records in `doc/trim_mismatch.md` and `doc/crossings.md` stand. Attempt 1 alone (Q3 and Q4 as units, the cascodes as before) was not run through the stress bench at the crossings, so we do not know whether it holds 1.6 V. A design that holds both needs less swing at c1 in the fast corners, which was not tried. The spread stays in `signoff/pending` with the figures of the circuit as built, after the three attempts above.

## Attempt 4, the drawn LNA with units and the refitted law

The LNA is now drawn with Q3 and Q4 as eight units each, the stage-1 shunt at 236 ohm, the DAC steps by a fixed ratio and the law was refitted on the locked corners and the crossings with a weight of 3.6 on Q1's series resistance (note 'The trim law left the slow end without margin'). `make trim_mismatch RECORD_JOBS=3` on the extracted LNA and core (`doc/trim_mismatch.md`) gave 12.77 to 15.80 dB at tt with 0.83 dB sigma, 2 of 20 samples over 15 dB, and 12.01 to 14.82 dB at ss_cold with 0.79 dB sigma, 3 of 20 clipped at code 15. The picked code at tt ran from 4 to 8 and the LNA's own gain carried 0.76 dB of the sigma. The heavier weight makes the law read a larger Q1 as a faster HBT, as attempt 3 found for 2.13, so the corners and the crossings narrowed (12.76 to 14.06 dB) while the mismatch spread grew. A law that holds both needs a reading of Q1 that separates its area from the HBT corner, which the on-chip comparator's sampled far code may give; it was not tried here.

