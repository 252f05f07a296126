# Gain table

The conversion gain must stay within 12 to 15 dB at every corner, and ss_hot holds the least. This record splits what ss_hot loses against tt into the blocks and the corner's factors. It was made by `make gain_table RECORD_JOBS=2` at commit ebc71be, and the record written at commit f02b2b6. Its figures are from lna and mixer_core extracted from their layouts, and bias and if_buffer from their schematics, with lumped coils and baluns. A figure outside its row's limit is marked, and misses and errors are listed as they came out.

## Summary

At its trimmed code ss_hot gains 10.83 dB against 13.97 dB at tt, -3.14 dB, of which the LNA and balun carry -2.26 dB, the mixer -0.70 dB and the IF buffer -0.18 dB. At code 6 the chain changes by -4.81 dB, and the trim gives +1.67 dB of it back. Moved alone from tt, the five factors add up to -1.53 dB of the chain's gain at the trimmed codes, and moved last into ss_hot to -4.30 dB. Moved alone from tt, the factor that costs the chain most is the passives' corner at the trimmed codes (-0.51 dB) and the HBT corner at code 6 (-3.03 dB). Moved last into ss_hot, the factor that costs the chain most is the HBT corner at the trimmed codes (-1.49 dB) and the HBT corner at code 6 (-3.62 dB).

## Block gains at the locked corners

At each corner the bench runs the trim sweep and picks the code as the rx bench does, then runs the rx bench's high-range transient at 60 GHz at that code and again at the fixed code 6. The LNA and balun gain runs from the source's available voltage to the RF-pair bases, the mixer's from there to the IF tank and the IF buffer's from the tank to the 100 ohm load, and the chain's conversion gain is their sum less 3.01 dB.

| Corner | Code | LNA mA | LNA and balun dB | Mixer dB | IF buffer dB | LO swing V | Gain dB | Gain at the fixed code dB | Power mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 6.61 | 19.95 | -0.46 | -2.51 | 0.47 | 13.97 | 13.97 | 40.27 |
| ss_cold | 13 | 7.57 | 20.15 | -0.95 | -2.83 | 0.40 | 13.35 | 10.55 | 34.82 |
| ss_hot | 12 | 11.09 | 17.69 | -1.16 | -2.69 | 0.48 | **10.83 miss** | 9.16 | 52.67 |
| ff_cold | 2 | 4.98 | 19.44 | -0.36 | -2.38 | 0.47 | 13.69 | 16.20 | 35.34 |
| ff_hot | 2 | 7.79 | 19.60 | -0.62 | -2.22 | 0.55 | 13.75 | 15.84 | 54.86 |

## What ss_hot loses against tt

Each block's gain at both corners, at the code that each picks and at code 6. The last row is what the trim buys at ss_hot by moving from code 6 to its own.

|  | LNA and balun dB | Mixer dB | IF buffer dB | Chain dB |
|---|---|---|---|---|
| tt, code 6 | 19.95 | -0.46 | -2.51 | 13.97 |
| ss_hot, code 12 | 17.69 | -1.16 | -2.69 | 10.83 |
| Change at the trimmed codes | -2.26 | -0.70 | -0.18 | -3.14 |
| tt, code 6 | 19.95 | -0.46 | -2.51 | 13.97 |
| ss_hot, code 6 | 16.02 | -1.16 | -2.69 | 9.16 |
| Change at code 6 | -3.93 | -0.70 | -0.18 | -4.81 |
| The trim at ss_hot, code 12 against 6 | +1.67 | +0.00 | +0.00 | +1.67 |

## One factor at a time

Five factors separate ss_hot from tt. Each is moved alone from tt to ss_hot's setting, and each is put back alone from ss_hot to tt's (corners tt_mos_ss and ss_hot_mos_tt, tt_hbt_wcs and ss_hot_hbt_typ, tt_rc_bcs and ss_hot_rc_typ, tt_1v43 and ss_hot_1v50, tt_85c and ss_hot_27c). The first change is the factor's cost on the typical chain, and the second its cost when the other four are already at ss_hot. The supply factor moves vdd_ctrl with vdd. What the sum of the five leaves of the whole change is the factors' interaction.

At the codes that each corner picks:

| Factor | Setting | Code | LNA and balun, alone | Mixer, alone | IF buffer, alone | Chain, alone | Code | LNA and balun, last | Mixer, last | IF buffer, last | Chain, last |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MOS | tt to ss | 6 | -0.08 | -0.01 | -0.01 | -0.11 | 12 | -0.03 | -0.01 | -0.01 | -0.04 |
| HBT | typ to wcs | 14 | +0.05 | -0.30 | -0.17 | -0.43 | 5 | -0.99 | -0.32 | -0.19 | -1.49 |
| passives | typ to bcs | 6 | -0.13 | -0.46 | +0.09 | -0.51 | 12 | -0.41 | -0.44 | +0.08 | -0.77 |
| supply | 1.50 V to 1.43 V | 6 | -0.15 | +0.00 | -0.04 | -0.19 | 13 | -0.56 | +0.01 | -0.05 | -0.60 |
| temperature | 27 C to 85 C | 6 | -0.35 | +0.08 | -0.02 | -0.29 | 13 | -1.41 | +0.04 | -0.03 | -1.40 |
| Sum of the five |  |  | -0.66 | -0.69 | -0.15 | -1.53 |  | -3.40 | -0.71 | -0.21 | -4.30 |
| All five, tt to ss_hot |  |  | -2.26 | -0.70 | -0.18 | -3.14 |  | -2.26 | -0.70 | -0.18 | -3.14 |
| Left to interaction |  |  | -1.60 | -0.01 | -0.03 | -1.61 |  | +1.14 | +0.01 | +0.03 | +1.16 |

At code 6 at every corner:

| Factor | Setting | LNA and balun, alone | Mixer, alone | IF buffer, alone | Chain, alone | LNA and balun, last | Mixer, last | IF buffer, last | Chain, last |
|---|---|---|---|---|---|---|---|---|---|
| MOS | tt to ss | -0.08 | -0.01 | -0.01 | -0.11 | -0.09 | -0.01 | -0.01 | -0.10 |
| HBT | typ to wcs | -2.55 | -0.30 | -0.17 | -3.03 | -3.12 | -0.32 | -0.19 | -3.62 |
| passives | typ to bcs | -0.13 | -0.46 | +0.09 | -0.51 | -0.17 | -0.44 | +0.08 | -0.53 |
| supply | 1.50 V to 1.43 V | -0.15 | +0.00 | -0.04 | -0.19 | -0.40 | +0.01 | -0.05 | -0.44 |
| temperature | 27 C to 85 C | -0.35 | +0.08 | -0.02 | -0.29 | -0.90 | +0.03 | -0.03 | -0.90 |
| Sum of the five |  | -3.26 | -0.68 | -0.15 | -4.13 | -4.68 | -0.71 | -0.21 | -5.60 |
| All five, tt to ss_hot |  | -3.93 | -0.70 | -0.18 | -4.81 | -3.93 | -0.70 | -0.18 | -4.81 |
| Left to interaction |  | -0.67 | -0.01 | -0.03 | -0.68 | +0.75 | +0.02 | +0.03 | +0.79 |

## The LNA's gain at every code

An AC run of the whole chip at 60 GHz with the LO stopped, from the source's available voltage to the RF-pair bases, in dB, at each of the 16 codes. The trimmed code is in bold. The AC gain at the trimmed code lies within 0.19 dB of the transient's at every corner.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16.13 | 16.91 | 17.65 | 18.33 | 18.99 | 19.55 | **20.07** | 20.54 | 20.99 | 21.37 | 21.71 | 22.02 | 22.30 | 22.53 | 22.72 | 22.88 |
| ss_cold | 13.16 | 14.01 | 14.82 | 15.57 | 16.32 | 16.94 | 17.53 | 18.06 | 18.58 | 19.01 | 19.40 | 19.75 | 20.08 | **20.34** | 20.56 | 20.75 |
| ss_hot | 12.58 | 13.30 | 13.97 | 14.59 | 15.24 | 15.75 | 16.19 | 16.58 | 16.97 | 17.25 | 17.49 | 17.68 | **17.86** | 17.97 | 18.00 | 17.88 |
| ff_cold | 17.91 | 18.73 | **19.50** | 20.21 | 20.90 | 21.48 | 22.02 | 22.51 | 22.97 | 23.36 | 23.73 | 24.05 | 24.36 | 24.62 | 24.85 | 25.06 |
| ff_hot | 18.30 | 19.00 | **19.65** | 20.24 | 20.82 | 21.30 | 21.74 | 22.14 | 22.52 | 22.83 | 23.11 | 23.36 | 23.59 | 23.75 | 23.88 | 23.97 |
| tt_hbt_wcs | 13.62 | 14.40 | 15.14 | 15.82 | 16.49 | 17.06 | 17.58 | 18.06 | 18.52 | 18.90 | 19.24 | 19.54 | 19.81 | 20.02 | **20.18** | 20.31 |
| tt_85c | 15.86 | 16.64 | 17.36 | 18.02 | 18.68 | 19.23 | **19.73** | 20.18 | 20.62 | 20.97 | 21.29 | 21.55 | 21.78 | 21.95 | 22.07 | 22.15 |
| tt_rc_bcs | 16.27 | 17.01 | 17.69 | 18.32 | 18.94 | 19.45 | **19.93** | 20.36 | 20.77 | 21.12 | 21.43 | 21.70 | 21.96 | 22.15 | 22.31 | 22.44 |
| tt_1v43 | 15.93 | 16.72 | 17.46 | 18.15 | 18.83 | 19.39 | **19.92** | 20.39 | 20.84 | 21.22 | 21.56 | 21.86 | 22.14 | 22.35 | 22.54 | 22.69 |
| tt_mos_ss | 15.98 | 16.78 | 17.52 | 18.21 | 18.89 | 19.46 | **19.99** | 20.46 | 20.92 | 21.31 | 21.66 | 21.97 | 22.26 | 22.49 | 22.69 | 22.85 |
| ss_hot_hbt_typ | 15.62 | 16.34 | 17.02 | 17.63 | 18.29 | **18.79** | 19.25 | 19.66 | 20.07 | 20.37 | 20.63 | 20.84 | 21.05 | 21.19 | 21.29 | 21.33 |
| ss_hot_27c | 13.33 | 14.08 | 14.78 | 15.42 | 16.07 | 16.61 | 17.09 | 17.53 | 17.96 | 18.30 | 18.60 | 18.85 | 19.09 | **19.27** | 19.41 | 19.51 |
| ss_hot_rc_typ | 12.45 | 13.23 | 13.96 | 14.62 | 15.32 | 15.87 | 16.37 | 16.81 | 17.24 | 17.57 | 17.84 | 18.07 | **18.29** | 18.43 | 18.52 | 18.54 |
| ss_hot_1v50 | 12.97 | 13.69 | 14.37 | 14.99 | 15.63 | 16.14 | 16.60 | 17.02 | 17.42 | 17.72 | 17.97 | 18.17 | 18.33 | **18.44** | 18.50 | 18.49 |
| ss_hot_mos_tt | 12.72 | 13.44 | 14.10 | 14.71 | 15.34 | 15.84 | 16.28 | 16.66 | 17.03 | 17.30 | 17.54 | 17.73 | **17.89** | 17.98 | 18.00 | 17.80 |

## The LNA over the band at the trimmed code

The LNA alone is the stab bench's two-port, from the 50 ohm source and the pad to the stage-2 output behind its bias tee, in the high range, at each locked corner's trimmed code.

| Corner | Code | 58 GHz dB | 59 GHz dB | 60 GHz dB | 61 GHz dB | 62 GHz dB | Peak GHz | Peak dB |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 10.85 | 11.18 | 11.47 | 11.71 | 11.90 | 64.3 | 12.09 |
| ss_cold | 13 | 11.31 | 11.54 | 11.71 | 11.82 | 11.84 | 61.9 | 11.84 |
| ss_hot | 12 | 10.14 | 10.22 | 10.22 | 10.16 | 10.03 | 59.6 | 10.23 |
| ff_cold | 2 | 9.56 | 9.98 | 10.39 | 10.78 | 11.14 | 67.8 | 12.28 |
| ff_hot | 2 | 10.65 | 11.01 | 11.34 | 11.64 | 11.91 | 66.4 | 12.49 |

## First-order estimate of the degenerated stages

Each degenerated stage's gain is its load over its emitter's impedance, re + 1/gm plus the degeneration, and a follower's is its load over the load plus that. Only re and the rppd parts move with the corner. The kit scales re by vbic_re of its HBT corner and rppd by the sheet resistance of its res corner, and 1/gm follows rppd because every bias current is a Delta-Vbe over rppd. The estimate is the shift from tt at code 8. Beside it is the simulated shift of the block that holds the stage, at the trimmed code, which also carries the other stages of that block.

| Stage | Block figure | re ohm | 1/gm ohm | Typical gain |
|---|---|---|---|---|
| LNA stage 2 | lna_gain_high_db | 3.56 | 6.46 | 3.676 |
| Mixer RF pair | mixer_gain_high_db | 7.13 | 12.93 | 1.579 |
| IF emitter follower | if_buffer_gain_high_db | 3.56 | 8.62 | 0.804 |

| Corner | re factor | rppd factor | LNA stage 2 estimate | simulated | Mixer RF pair estimate | simulated | IF emitter follower estimate | simulated |
|---|---|---|---|---|---|---|---|---|
| tt | 1.00 | 1.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| ss_cold | 1.27 | 1.10 | -0.12 | +0.20 | +0.27 | -0.48 | -0.25 | -0.32 |
| ss_hot | 1.27 | 0.90 | -0.31 | -2.26 | -0.59 | -0.70 | -0.01 | -0.18 |
| ff_cold | 0.73 | 1.10 | +0.26 | -0.51 | +0.51 | +0.11 | +0.01 | +0.13 |
| ff_hot | 0.73 | 0.90 | +0.15 | -0.35 | -0.36 | -0.15 | +0.26 | +0.29 |
| tt_hbt_wcs | 1.27 | 1.00 | -0.20 | +0.05 | -0.12 | -0.30 | -0.13 | -0.17 |
| tt_85c | 1.00 | 1.00 | +0.00 | -0.35 | +0.00 | +0.08 | +0.00 | -0.02 |
| tt_rc_bcs | 1.00 | 0.90 | -0.08 | -0.13 | -0.48 | -0.46 | +0.12 | +0.09 |
| tt_1v43 | 1.00 | 1.00 | +0.00 | -0.15 | +0.00 | +0.00 | +0.00 | -0.04 |
| tt_mos_ss | 1.00 | 1.00 | +0.00 | -0.08 | +0.00 | -0.01 | +0.00 | -0.01 |
| ss_hot_hbt_typ | 1.00 | 0.90 | -0.08 | -1.27 | -0.48 | -0.38 | +0.12 | +0.01 |
| ss_hot_27c | 1.27 | 0.90 | -0.31 | -0.85 | -0.59 | -0.73 | -0.01 | -0.15 |
| ss_hot_rc_typ | 1.27 | 1.00 | -0.20 | -1.85 | -0.12 | -0.26 | -0.13 | -0.26 |
| ss_hot_1v50 | 1.27 | 0.90 | -0.31 | -1.70 | -0.59 | -0.71 | -0.01 | -0.12 |
| ss_hot_mos_tt | 1.27 | 0.90 | -0.31 | -2.23 | -0.59 | -0.69 | -0.01 | -0.17 |

## Misses

- function at ss_hot: 10.83 dB against at least 12
- conv_gain_high at ss_hot: 10.83 dB against at least 12, at most 15

## Errors

Every bench gave its figures.
