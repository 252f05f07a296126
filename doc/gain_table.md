# Gain table

The conversion gain must stay within 12 to 15 dB at every corner, so we track where each block's gain moves. This file was written by `make gain_table` at commit d6a2df4-dirty. Its figures are from the schematic, with mixer_core extracted from its layout, with lumped coils and baluns. A figure outside its row's limit is marked, and misses and errors are listed as they came out.

## Block gains at the corners

The rx bench picks its trim code at each corner and prints the gain of each block in the high range. The LNA and balun gain runs from the source's available voltage to the RF-pair bases, the mixer's from there to the IF tank and the IF buffer's from the tank to the 100 ohm load.

| Corner | Code | LNA mA | LNA and balun dB | Mixer dB | IF buffer dB | LO swing V | Gain dB | Step dB | Power mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6 | 7.56 | 21.83 | -2.35 | -2.51 | 0.47 | 13.96 | 14.65 | 41.89 |
| ss_cold | 13 | 8.01 | 21.74 | -2.63 | -2.83 | 0.40 | 13.27 | 14.14 | 35.45 |
| ff_hot | 3 | 8.81 | 21.49 | -2.52 | -2.22 | 0.55 | 13.74 | 14.93 | 56.62 |
| ss_0c_1v43 | 12 | 8.38 | 21.50 | -2.68 | -2.74 | 0.40 | 13.07 | 14.09 | 37.95 |
| ff_85c_1v43 | 4 | 8.31 | 22.05 | -2.00 | -2.38 | 0.54 | 14.66 | 14.94 | 46.70 |
| ss_bcs_passives | 10 | 9.52 | 20.99 | -3.11 | -2.61 | 0.43 | 12.26 | 14.13 | 47.27 |
| ff_wcs_passives | 4 | 6.47 | 21.86 | -2.01 | -2.42 | 0.49 | 14.42 | 14.95 | 38.39 |
| ss_85c_1v57 | 11 | 10.81 | 20.76 | -2.64 | -2.68 | 0.50 | 12.44 | 14.25 | 55.06 |
| ff_0c_1v43 | 4 | 6.30 | 21.94 | -2.15 | -2.35 | 0.45 | 14.43 | 14.86 | 35.55 |
| pad_20ff | 6 | 7.56 | 21.84 | -2.35 | -2.51 | 0.47 | 13.97 | 14.61 | 41.89 |
| pad_40ff | 6 | 7.56 | 21.74 | -2.35 | -2.51 | 0.47 | 13.87 | 14.69 | 41.89 |

## First-order estimate of the degenerated stages

Each degenerated stage's gain is its load over its emitter's impedance, re + 1/gm plus the degeneration, and a follower's is its load over the load plus that. Only re and the rppd parts move with the corner. The kit scales re by vbic_re of its HBT corner and rppd by the sheet resistance of its res corner, and 1/gm follows rppd because every bias current is a Delta-Vbe over rppd. The estimate is the shift from the typical corner at code 8. Beside it is the simulated shift of the block that holds the stage, which also carries the other stages of that block and the trim code that the corner picked.

| Stage | Block figure | re ohm | 1/gm ohm | Typical gain |
|---|---|---|---|---|
| LNA stage 2 | lna_gain_high_db | 3.56 | 6.46 | 2.714 |
| Mixer RF pair | mixer_gain_high_db | 7.13 | 12.93 | 1.266 |
| IF emitter follower | if_buffer_gain_high_db | 3.56 | 8.62 | 0.804 |

| Corner | re factor | rppd factor | LNA stage 2 estimate | simulated | Mixer RF pair estimate | simulated | IF emitter follower estimate | simulated |
|---|---|---|---|---|---|---|---|---|
| tt | 1.00 | 1.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| ss_cold | 1.27 | 1.10 | -0.12 | -0.09 | +0.32 | -0.28 | -0.25 | -0.32 |
| ff_hot | 0.73 | 0.90 | +0.15 | -0.34 | -0.42 | -0.17 | +0.26 | +0.29 |
| ss_0c_1v43 | 1.27 | 1.00 | -0.20 | -0.33 | -0.12 | -0.33 | -0.13 | -0.23 |
| ff_85c_1v43 | 0.73 | 1.00 | +0.21 | +0.22 | +0.12 | +0.35 | +0.14 | +0.13 |
| ss_bcs_passives | 1.27 | 0.90 | -0.31 | -0.84 | -0.65 | -0.76 | -0.01 | -0.10 |
| ff_wcs_passives | 0.73 | 1.10 | +0.26 | +0.03 | +0.57 | +0.34 | +0.01 | +0.09 |
| ss_85c_1v57 | 1.27 | 1.00 | -0.20 | -1.07 | -0.12 | -0.29 | -0.13 | -0.17 |
| ff_0c_1v43 | 0.73 | 1.00 | +0.21 | +0.11 | +0.12 | +0.20 | +0.14 | +0.16 |
| pad_20ff | 1.00 | 1.00 | +0.00 | +0.01 | +0.00 | +0.00 | +0.00 | +0.00 |
| pad_40ff | 1.00 | 1.00 | +0.00 | -0.09 | +0.00 | +0.00 | +0.00 | +0.00 |

## The LNA against one factor

The LNA alone is the stab bench's two-port, from the 50 ohm source and the pad to the stage-2 output behind its bias tee, in the high range. Each row moves one setting from the typical corner (tt, 1.50 V, 27 C, code 8). The supply current is the LNA's own at that code.

| Setting | Code | S21 at 60 GHz dB | Change dB | Peak GHz | Peak dB | Supply mA |
|---|---|---|---|---|---|---|
| typical | 8 | 16.12 | +0.00 | 66.4 | 18.25 | 8.24 |
| HBT wcs | 8 | 14.65 | -1.47 | 63.5 | 15.36 | 8.06 |
| HBT bcs | 8 | 17.04 | +0.92 | 69.7 | 20.94 | 8.38 |
| 0 C | 8 | 16.18 | +0.06 | 67.0 | 18.62 | 7.50 |
| 85 C | 8 | 15.91 | -0.21 | 65.1 | 17.36 | 9.82 |
| 1.43 V | 8 | 16.10 | -0.02 | 66.0 | 18.00 | 8.16 |
| 1.57 V | 8 | 16.13 | +0.01 | 66.8 | 18.43 | 8.32 |
| res wcs, cap wcs | 8 | 15.90 | -0.22 | 66.2 | 17.96 | 7.59 |
| res bcs, cap bcs | 8 | 16.29 | +0.17 | 66.7 | 18.49 | 9.02 |
| MOS ss | 8 | 16.09 | -0.03 | 66.4 | 18.22 | 8.19 |
| MOS ff | 8 | 16.14 | +0.02 | 66.4 | 18.27 | 8.29 |
| code 0 | 0 | 11.04 | -5.08 | 66.7 | 13.27 | 5.44 |
| code 4 | 4 | 14.85 | -1.27 | 66.5 | 17.02 | 6.86 |
| code 12 | 12 | 16.71 | +0.59 | 66.4 | 18.80 | 9.63 |
| code 15 | 15 | 16.96 | +0.84 | 66.3 | 19.00 | 10.66 |

## The LNA over the band at the trimmed code

The same two-port at each locked corner, at the code that the trim routine picks there.

| Corner | Code | 58 GHz dB | 59 GHz dB | 60 GHz dB | 61 GHz dB | 62 GHz dB | Peak GHz | Peak dB |
|---|---|---|---|---|---|---|---|---|
| tt | 6 | 14.56 | 15.10 | 15.62 | 16.13 | 16.60 | 66.5 | 17.77 |
| ss_cold | 13 | 14.36 | 14.83 | 15.23 | 15.56 | 15.80 | 63.3 | 15.92 |
| ff_hot | 3 | 14.60 | 15.12 | 15.64 | 16.17 | 16.69 | 69.2 | 19.19 |

## Misses

No figure missed its row's limit.

## Errors

Every bench gave its figures.
