# Gain table

The conversion gain must stay within 12 to 15 dB at every corner, so we track where each block's gain moves. This file was written by `make gain_table` at commit dd25215. Its figures are from the schematic, with lumped coils and baluns. A figure outside its row's limit is marked, and misses and errors are listed as they came out.

## Block gains at the corners

The rx bench picks its trim code at each corner and prints the gain of each block in the high range. The LNA and balun gain runs from the source's available voltage to the RF-pair bases, the mixer's from there to the IF tank and the IF buffer's from the tank to the 100 ohm load.

| Corner | Code | LNA mA | LNA and balun dB | Mixer dB | IF buffer dB | LO swing V | Gain dB | Step dB | Power mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 10.07 | 21.08 | -2.10 | -2.51 | 0.46 | 13.46 | 14.36 | 46.68 |
| ss_cold | 15 clipped | 10.07 | 18.76 | -2.34 | -2.83 | 0.40 | **10.58 miss** | 13.75 | 39.02 |
| ff_hot | 0 clipped | 9.75 | 21.69 | -2.34 | -2.22 | 0.54 | 14.12 | 14.76 | 58.93 |
| ss_0c_1v43 | 15 clipped | 10.91 | 18.48 | -2.42 | -2.74 | 0.40 | **10.30 miss** | 13.68 | 42.35 |
| ff_85c_1v43 | 0 clipped | 8.64 | 21.48 | -1.78 | -2.38 | 0.53 | 14.31 | 14.71 | 47.69 |
| ss_bcs_passives | 15 clipped | 13.37 | 17.73 | -2.89 | -2.61 | 0.43 | **9.22 miss** | 13.55 | 54.36 |
| ff_wcs_passives | 1 | 7.07 | 22.90 | -1.72 | -2.42 | 0.48 | **15.75 miss** | 14.85 | 39.81 |
| ss_85c_1v57 | 15 clipped | 14.68 | 16.66 | -2.42 | -2.68 | 0.49 | **8.56 miss** | 13.33 | 62.52 |
| ff_0c_1v43 | 0 | 6.48 | 22.57 | -1.91 | -2.35 | 0.44 | **15.30 miss** | 14.78 | 36.15 |
| pad_20ff | 8 | 10.07 | 21.08 | -2.10 | -2.51 | 0.46 | 13.46 | 14.31 | 46.68 |
| pad_40ff | 8 | 10.07 | 20.99 | -2.10 | -2.51 | 0.46 | 13.38 | 14.40 | 46.67 |

## First-order estimate of the degenerated stages

Each degenerated stage's gain is its load over its emitter's impedance, re + 1/gm plus the degeneration, and a follower's is its load over the load plus that. Only re and the rppd parts move with the corner. The kit scales re by vbic_re of its HBT corner and rppd by the sheet resistance of its res corner, and 1/gm follows rppd because every bias current is a Delta-Vbe over rppd. The estimate is the shift from the typical corner at code 8. Beside it is the simulated shift of the block that holds the stage, which also carries the other stages of that block and the trim code that the corner picked.

| Stage | Block figure | re ohm | 1/gm ohm | Typical gain |
|---|---|---|---|---|
| LNA stage 2 | lna_gain_high_db | 3.56 | 6.46 | 2.714 |
| Mixer RF pair | mixer_gain_high_db | 7.13 | 12.93 | 1.217 |
| IF emitter follower | if_buffer_gain_high_db | 3.56 | 8.62 | 0.804 |

| Corner | re factor | rppd factor | LNA stage 2 estimate | simulated | Mixer RF pair estimate | simulated | IF emitter follower estimate | simulated |
|---|---|---|---|---|---|---|---|---|
| tt | 1.00 | 1.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 | +0.00 |
| ss_cold | 1.27 | 1.10 | -0.12 | -2.32 | +0.33 | -0.24 | -0.25 | -0.32 |
| ff_hot | 0.73 | 0.90 | +0.15 | +0.61 | -0.43 | -0.24 | +0.26 | +0.29 |
| ss_0c_1v43 | 1.27 | 1.00 | -0.20 | -2.60 | -0.12 | -0.33 | -0.13 | -0.23 |
| ff_85c_1v43 | 0.73 | 1.00 | +0.21 | +0.40 | +0.12 | +0.32 | +0.14 | +0.13 |
| ss_bcs_passives | 1.27 | 0.90 | -0.31 | -3.35 | -0.66 | -0.79 | -0.01 | -0.10 |
| ff_wcs_passives | 0.73 | 1.10 | +0.26 | +1.82 | +0.57 | +0.37 | +0.01 | +0.09 |
| ss_85c_1v57 | 1.27 | 1.00 | -0.20 | -4.42 | -0.12 | -0.32 | -0.13 | -0.17 |
| ff_0c_1v43 | 0.73 | 1.00 | +0.21 | +1.49 | +0.12 | +0.19 | +0.14 | +0.16 |
| pad_20ff | 1.00 | 1.00 | +0.00 | +0.00 | +0.00 | -0.00 | +0.00 | +0.00 |
| pad_40ff | 1.00 | 1.00 | +0.00 | -0.09 | +0.00 | +0.00 | +0.00 | +0.00 |

## The LNA against one factor

The LNA alone is the stab bench's two-port, from the 50 ohm source and the pad to the stage-2 output behind its bias tee, in the high range. Each row moves one setting from the typical corner (tt, 1.50 V, 27 C, code 8). The supply current is the LNA's own at that code.

| Setting | Code | S21 at 60 GHz dB | Change dB | Peak GHz | Peak dB | Supply mA |
|---|---|---|---|---|---|---|
| typical | 8 | 15.20 | +0.00 | 55.0 | 15.95 | 10.07 |
| HBT wcs | 8 | 11.93 | -3.27 | 52.6 | 13.49 | 9.85 |
| HBT bcs | 8 | 18.03 | +2.83 | 57.5 | 18.21 | 10.25 |
| 0 C | 8 | 15.67 | +0.47 | 55.5 | 16.27 | 9.14 |
| 85 C | 8 | 13.93 | -1.27 | 53.7 | 15.09 | 12.04 |
| 1.43 V | 8 | 14.84 | -0.36 | 54.6 | 15.70 | 9.91 |
| 1.57 V | 8 | 15.48 | +0.28 | 55.2 | 16.14 | 10.22 |
| res wcs, cap wcs | 8 | 15.20 | +0.00 | 54.9 | 16.01 | 9.29 |
| res bcs, cap bcs | 8 | 15.13 | -0.07 | 55.0 | 15.80 | 11.01 |
| MOS ss | 8 | 15.18 | -0.02 | 55.0 | 15.92 | 9.98 |
| MOS ff | 8 | 15.23 | +0.03 | 55.0 | 15.97 | 10.16 |
| code 0 | 0 | 13.79 | -1.41 | 55.0 | 14.52 | 7.09 |
| code 4 | 4 | 14.65 | -0.55 | 55.0 | 15.38 | 8.59 |
| code 12 | 12 | 15.57 | +0.37 | 54.9 | 16.34 | 11.54 |
| code 15 | 15 | 15.74 | +0.54 | 54.8 | 16.55 | 12.64 |

## The LNA over the band at the trimmed code

The same two-port at each locked corner, at the code that the trim routine picks there.

| Corner | Code | 58 GHz dB | 59 GHz dB | 60 GHz dB | 61 GHz dB | 62 GHz dB | Peak GHz | Peak dB |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 15.67 | 15.46 | 15.20 | 14.91 | 14.57 | 55.0 | 15.95 |
| ss_cold | 15 clipped | 13.38 | 13.03 | 12.65 | 12.24 | 11.81 | 52.7 | 14.32 |
| ff_hot | 0 clipped | 16.37 | 16.28 | 16.14 | 15.95 | 15.72 | 56.8 | 16.41 |

## Misses

- function at ss_cold: 10.58 dB against at least 12
- conv_gain_high at ss_cold: 10.58 dB against at least 12, at most 15
- function at ss_0c_1v43: 10.3 dB against at least 12
- conv_gain_high at ss_0c_1v43: 10.3 dB against at least 12, at most 15
- function at ss_bcs_passives: 9.216 dB against at least 12
- conv_gain_high at ss_bcs_passives: 9.216 dB against at least 12, at most 15
- conv_gain_high at ff_wcs_passives: 15.75 dB against at least 12, at most 15
- function at ss_85c_1v57: 8.557 dB against at least 12
- conv_gain_high at ss_85c_1v57: 8.557 dB against at least 12, at most 15
- conv_gain_high at ff_0c_1v43: 15.3 dB against at least 12, at most 15

## Errors

Every bench gave its figures.
