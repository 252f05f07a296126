# Gain table

The conversion gain must stay within 12 to 15 dB at every corner, and hot holds the least. This record splits what hot loses against tt into the blocks and the corner's factors. It was made by `make gain_table` at commit abc1234. Its figures are from lna extracted from its layout, and bias from its schematic, with lumped coils and baluns. A figure outside its row's limit is marked, and misses and errors are listed as they came out.

## Summary

At its trimmed code hot gains 10.90 dB against 14.00 dB at tt, -3.10 dB, of which the LNA and balun carry -3.10 dB, the mixer +0.00 dB and the IF buffer +0.00 dB. At code 6 the chain changes by -4.60 dB, and the trim gives +1.50 dB of it back. Moved alone from tt, the five factors add up to -2.80 dB of the chain's gain at the trimmed codes, and moved last into hot to -3.40 dB. Moved alone from tt, the factor that costs the chain most is the HBT corner at the trimmed codes (-1.50 dB) and the HBT corner at code 6 (-3.00 dB). Moved last into hot, the factor that costs the chain most is the HBT corner at the trimmed codes (-1.80 dB) and the HBT corner at code 6 (-3.30 dB).

## Block gains at the locked corners

At each corner the bench runs the trim sweep and picks the code as the rx bench does, then runs the rx bench's high-range transient at 60 GHz at that code and again at the fixed code 6. The LNA and balun gain runs from the source's available voltage to the RF-pair bases, the mixer's from there to the IF tank and the IF buffer's from the tank to the 100 ohm load, and the chain's conversion gain is their sum less 3.01 dB.

| Corner | Code | LNA mA | LNA and balun dB | Mixer dB | IF buffer dB | LO swing V | Gain dB | Gain at the fixed code dB | Power mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 9.00 | 19.00 | -1.00 | -2.00 | 0.47 | 14.00 | 14.00 | 45.00 |
| hot | 12 | 9.00 | 15.90 | -1.00 | -2.00 | 0.47 | **10.90 miss** | 9.40 | 45.00 |

## What hot loses against tt

Each block's gain at both corners, at the code that each picks and at code 6. The last row is what the trim buys at hot by moving from code 6 to its own.

|  | LNA and balun dB | Mixer dB | IF buffer dB | Chain dB |
|---|---|---|---|---|
| tt, code 6 | 19.00 | -1.00 | -2.00 | 14.00 |
| hot, code 12 | 15.90 | -1.00 | -2.00 | 10.90 |
| Change at the trimmed codes | -3.10 | +0.00 | +0.00 | -3.10 |
| tt, code 6 | 19.00 | -1.00 | -2.00 | 14.00 |
| hot, code 6 | 14.40 | -1.00 | -2.00 | 9.40 |
| Change at code 6 | -4.60 | +0.00 | +0.00 | -4.60 |
| The trim at hot, code 12 against 6 | +1.50 | +0.00 | +0.00 | +1.50 |

## One factor at a time

Five factors separate hot from tt. Each is moved alone from tt to hot's setting, and each is put back alone from hot to tt's (corners from_tt_mos and back_mos, from_tt_hbt and back_hbt, from_tt_passives and back_passives, from_tt_supply and back_supply, from_tt_temp and back_temp). The first change is the factor's cost on the typical chain, and the second its cost when the other four are already at hot. The supply factor moves vdd_ctrl with vdd. What the sum of the five leaves of the whole change is the factors' interaction.

At the codes that each corner picks:

| Factor | Setting | Code | LNA and balun, alone | Mixer, alone | IF buffer, alone | Chain, alone | Code | LNA and balun, last | Mixer, last | IF buffer, last | Chain, last |
|---|---|---|---|---|---|---|---|---|---|---|---|
| MOS | tt to ss | 6 | -0.10 | +0.00 | +0.00 | -0.10 | 12 | -0.10 | +0.00 | +0.00 | -0.10 |
| HBT | typ to wcs | 12 | -1.50 | +0.00 | +0.00 | -1.50 | 6 | -1.80 | +0.00 | +0.00 | -1.80 |
| passives | typ to bcs | 6 | -0.60 | +0.00 | +0.00 | -0.60 | 12 | -0.60 | +0.00 | +0.00 | -0.60 |
| supply | 1.50 V to 1.43 V | 6 | -0.20 | +0.00 | +0.00 | -0.20 | 12 | -0.20 | +0.00 | +0.00 | -0.20 |
| temperature | 27 C to 85 C | 6 | -0.40 | +0.00 | +0.00 | -0.40 | 12 | -0.70 | +0.00 | +0.00 | -0.70 |
| Sum of the five |  |  | -2.80 | +0.00 | +0.00 | -2.80 |  | -3.40 | +0.00 | +0.00 | -3.40 |
| All five, tt to hot |  |  | -3.10 | +0.00 | +0.00 | -3.10 |  | -3.10 | +0.00 | +0.00 | -3.10 |
| Left to interaction |  |  | -0.30 | +0.00 | +0.00 | -0.30 |  | +0.30 | +0.00 | +0.00 | +0.30 |

At code 6 at every corner:

| Factor | Setting | LNA and balun, alone | Mixer, alone | IF buffer, alone | Chain, alone | LNA and balun, last | Mixer, last | IF buffer, last | Chain, last |
|---|---|---|---|---|---|---|---|---|---|
| MOS | tt to ss | -0.10 | +0.00 | +0.00 | -0.10 | -0.10 | +0.00 | +0.00 | -0.10 |
| HBT | typ to wcs | -3.00 | +0.00 | +0.00 | -3.00 | -3.30 | +0.00 | +0.00 | -3.30 |
| passives | typ to bcs | -0.60 | +0.00 | +0.00 | -0.60 | -0.60 | +0.00 | +0.00 | -0.60 |
| supply | 1.50 V to 1.43 V | -0.20 | +0.00 | +0.00 | -0.20 | -0.20 | +0.00 | +0.00 | -0.20 |
| temperature | 27 C to 85 C | -0.40 | +0.00 | +0.00 | -0.40 | -0.70 | +0.00 | +0.00 | -0.70 |
| Sum of the five |  | -4.30 | +0.00 | +0.00 | -4.30 | -4.90 | +0.00 | +0.00 | -4.90 |
| All five, tt to hot |  | -4.60 | +0.00 | +0.00 | -4.60 | -4.60 | +0.00 | +0.00 | -4.60 |
| Left to interaction |  | -0.30 | +0.00 | +0.00 | -0.30 | +0.30 | +0.00 | +0.00 | +0.30 |

## The LNA's gain at every code

An AC run of the whole chip at 60 GHz with the LO stopped, from the source's available voltage to the RF-pair bases, in dB, at each of the 16 codes. The trimmed code is in bold. The AC gain at the trimmed code lies within 0.02 dB of the transient's at every corner.

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 18.40 | 18.50 | 18.60 | 18.70 | 18.80 | 18.90 | **19.00** | 19.10 | 19.20 | 19.30 | 19.40 | 19.50 | 19.60 | 19.70 | 19.80 | 19.90 |
| hot | 14.70 | 14.80 | 14.90 | 15.00 | 15.10 | 15.20 | 15.30 | 15.40 | 15.50 | 15.60 | 15.70 | 15.80 | **15.90** | 16.00 | 16.10 | 16.20 |
| from_tt_mos | 18.30 | 18.40 | 18.50 | 18.60 | 18.70 | 18.80 | **18.90** | 19.00 | 19.10 | 19.20 | 19.30 | 19.40 | 19.50 | 19.60 | 19.70 | 19.80 |
| from_tt_hbt | 16.30 | 16.40 | 16.50 | 16.60 | 16.70 | 16.80 | 16.90 | 17.00 | 17.10 | 17.20 | 17.30 | 17.40 | **17.50** | 17.60 | 17.70 | 17.80 |
| from_tt_passives | 17.80 | 17.90 | 18.00 | 18.10 | 18.20 | 18.30 | **18.40** | 18.50 | 18.60 | 18.70 | 18.80 | 18.90 | 19.00 | 19.10 | 19.20 | 19.30 |
| from_tt_supply | 18.20 | 18.30 | 18.40 | 18.50 | 18.60 | 18.70 | **18.80** | 18.90 | 19.00 | 19.10 | 19.20 | 19.30 | 19.40 | 19.50 | 19.60 | 19.70 |
| from_tt_temp | 18.00 | 18.10 | 18.20 | 18.30 | 18.40 | 18.50 | **18.60** | 18.70 | 18.80 | 18.90 | 19.00 | 19.10 | 19.20 | 19.30 | 19.40 | 19.50 |
| back_mos | 14.80 | 14.90 | 15.00 | 15.10 | 15.20 | 15.30 | 15.40 | 15.50 | 15.60 | 15.70 | 15.80 | 15.90 | **16.00** | 16.10 | 16.20 | 16.30 |
| back_hbt | 17.10 | 17.20 | 17.30 | 17.40 | 17.50 | 17.60 | **17.70** | 17.80 | 17.90 | 18.00 | 18.10 | 18.20 | 18.30 | 18.40 | 18.50 | 18.60 |
| back_passives | 15.30 | 15.40 | 15.50 | 15.60 | 15.70 | 15.80 | 15.90 | 16.00 | 16.10 | 16.20 | 16.30 | 16.40 | **16.50** | 16.60 | 16.70 | 16.80 |
| back_supply | 14.90 | 15.00 | 15.10 | 15.20 | 15.30 | 15.40 | 15.50 | 15.60 | 15.70 | 15.80 | 15.90 | 16.00 | **16.10** | 16.20 | 16.30 | 16.40 |
| back_temp | 15.40 | 15.50 | 15.60 | 15.70 | 15.80 | 15.90 | 16.00 | 16.10 | 16.20 | 16.30 | 16.40 | 16.50 | **16.60** | 16.70 | 16.80 | 16.90 |

## The LNA over the band at the trimmed code

The LNA alone is the stab bench's two-port, from the 50 ohm source and the pad to the stage-2 output behind its bias tee, in the high range, at each locked corner's trimmed code.

| Corner | Code | 58 GHz dB | 59 GHz dB | 60 GHz dB | 61 GHz dB | 62 GHz dB | Peak GHz | Peak dB |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 16.40 | 16.20 | 16.00 | 15.80 | 15.60 | 57.5 | 16.50 |
| hot | 12 | 16.40 | 16.20 | 16.00 | 15.80 | 15.60 | 57.5 | 16.50 |

## First-order estimate of the degenerated stages

Each degenerated stage's gain is its load over its emitter's impedance, re + 1/gm plus the degeneration, and a follower's is its load over the load plus that. Only re and the rppd parts move with the corner. The kit scales re by vbic_re of its HBT corner and rppd by the sheet resistance of its res corner, and 1/gm follows rppd because every bias current is a Delta-Vbe over rppd. The estimate is the shift from tt at code 8. Beside it is the simulated shift of the block that holds the stage, at the trimmed code, which also carries the other stages of that block.

| Stage | Block figure | re ohm | 1/gm ohm | Typical gain |
|---|---|---|---|---|
| Stage 2 | lna_gain_high_db | 3.57 | 6.46 | 4.996 |

| Corner | re factor | rppd factor | Stage 2 estimate | simulated |
|---|---|---|---|---|
| tt | 1.00 | 1.00 | +0.00 | +0.00 |
| hot | 1.27 | 0.90 | -0.31 | -3.10 |
| from_tt_mos | 1.00 | 1.00 | +0.00 | -0.10 |
| from_tt_hbt | 1.27 | 1.00 | -0.21 | -1.50 |
| from_tt_passives | 1.00 | 0.90 | -0.09 | -0.60 |
| from_tt_supply | 1.00 | 1.00 | +0.00 | -0.20 |
| from_tt_temp | 1.00 | 1.00 | +0.00 | -0.40 |
| back_mos | 1.27 | 0.90 | -0.31 | -3.00 |
| back_hbt | 1.00 | 0.90 | -0.09 | -1.30 |
| back_passives | 1.27 | 1.00 | -0.21 | -2.50 |
| back_supply | 1.27 | 0.90 | -0.31 | -2.90 |
| back_temp | 1.27 | 0.90 | -0.31 | -2.40 |

## Misses

- gain at hot: 10.9 dB against at least 12, at most 15

## Errors

Every bench gave its figures.
