# Gain table

The conversion gain must stay within 12 to 15 dB at every corner, so we track where each block's gain moves. This file was written by `make gain_table`. Its figures are from the schematic, with lumped coils and baluns. A figure outside its row's limit is marked, and misses and errors are listed as they came out.

## Block gains at the corners

The rx bench picks its trim code at each corner and prints the gain of each block in the high range. The LNA and balun gain runs from the source's available voltage to the RF-pair bases, the mixer's from there to the IF tank and the IF buffer's from the tank to the 100 ohm load.

| Corner | Code | LNA mA | LNA and balun dB | Mixer dB | IF buffer dB | LO swing V | Gain dB | Step dB | Power mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | 10.07 | 21.08 | -2.10 | -2.51 | 0.46 | 13.46 | 14.36 | 46.68 |
| hot | 0 clipped | 9.50 | 22.00 | -1.90 | -2.40 | 0.48 | **15.50 miss** | 14.20 | 50.10 |
| cold | error | error | error | error | error | error | error | error | error |

## First-order estimate of the degenerated stages

Each degenerated stage's gain is its load over its emitter's impedance, re + 1/gm plus the degeneration, and a follower's is its load over the load plus that. Only re and the rppd parts move with the corner. The kit scales re by vbic_re of its HBT corner and rppd by the sheet resistance of its res corner, and 1/gm follows rppd because every bias current is a Delta-Vbe over rppd. The estimate is the shift from the typical corner at code 8. Beside it is the simulated shift of the block that holds the stage, which also carries the other stages of that block and the trim code that the corner picked.

| Stage | Block figure | re ohm | 1/gm ohm | Typical gain |
|---|---|---|---|---|
| Stage 2 | lna_gain_high_db | 3.57 | 6.46 | 4.996 |

| Corner | re factor | rppd factor | Stage 2 estimate | simulated |
|---|---|---|---|---|
| tt | 1.00 | 1.00 | +0.00 | +0.00 |
| hot | 0.73 | 1.00 | +0.21 | +0.92 |
| cold | 1.27 | 1.00 | -0.21 | error |

## The LNA against one factor

The LNA alone is the stab bench's two-port, from the 50 ohm source and the pad to the stage-2 output behind its bias tee, in the high range. Each row moves one setting from the typical corner (tt, 1.50 V, 27 C, code 8). The supply current is the LNA's own at that code.

| Setting | Code | S21 at 60 GHz dB | Change dB | Peak GHz | Peak dB | Supply mA |
|---|---|---|---|---|---|---|
| typical | 8 | 15.20 | +0.00 | 55.0 | 17.90 | 10.07 |
| HBT wcs | 8 | 11.90 | -3.30 | 52.5 | 16.00 | 10.00 |
| code 0 | 0 | 14.10 | -1.10 | 54.5 | 16.80 | 6.90 |

## The LNA over the band at the trimmed code

The same two-port at each locked corner, at the code that the trim routine picks there.

| Corner | Code | 58 GHz dB | 59 GHz dB | 60 GHz dB | 61 GHz dB | 62 GHz dB | Peak GHz | Peak dB |
|---|---|---|---|---|---|---|---|---|
| tt | 8 | 15.90 | 15.60 | 15.20 | 14.80 | 14.30 | 55.0 | 17.90 |

## Misses

- gain at hot: 15.5 dB against at least 12, at most 15

## Errors

- rx at cold gave no figures (see gain/rx)
