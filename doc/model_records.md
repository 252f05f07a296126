# Model records

Every figure here comes from the Verilog-A model (model/rutmix_rx.va), not from transistors. Its parameters come from block runs at the same corner and code, on the schematic LNA, IF buffer and bias cells and the extracted mixer core, as the model bench takes them. The record was made by `make model_records`, and its data are in records/model/.

## Conversion gain over the trim codes

Gain at 60 GHz and -40 dBm with the LO at 55 GHz, each code with its own block runs. The code that the trim routine picks at each corner is marked.

| Code | tt high | tt low | ss_cold high | ss_cold low | ff_hot high | ff_hot low |
|---|---|---|---|---|---|---|
| 0 | 9.50 | -5.71 | 7.01 | -7.99 | 10.90 | -4.29 |
| 1 | 11.02 | -4.02 | 8.70 | -6.13 | 12.26 | -2.84 |
| 2 | 12.04 | -2.86 | 9.84 | -4.92 | 13.15 | -1.86 |
| 3 | 12.76 | -2.08 | 10.65 | -3.99 | 13.78 (trim) | -1.16 (trim) |
| 4 | 13.30 | -1.48 | 11.25 | -3.32 | 14.25 | -0.63 |
| 5 | 13.73 | -1.00 | 11.73 | -2.80 | 14.62 | -0.21 |
| 6 | 14.07 (trim) | -0.61 (trim) | 12.11 | -2.37 | 14.91 | 0.12 |
| 7 | 14.34 | -0.29 | 12.42 | -2.00 | 15.15 | 0.40 |
| 8 | 14.56 | -0.04 | 12.65 | -1.72 | 15.33 | 0.63 |
| 9 | 14.75 | 0.19 | 12.86 | -1.46 | 15.50 | 0.83 |
| 10 | 14.91 | 0.39 | 13.04 | -1.24 | 15.63 | 0.99 |
| 11 | 15.04 | 0.56 | 13.19 | -1.05 | 15.73 | 1.14 |
| 12 | 15.15 | 0.71 | 13.31 | -0.90 | 15.82 | 1.26 |
| 13 | 15.24 | 0.84 | 13.42 (trim) | -0.76 (trim) | 15.89 | 1.37 |
| 14 | 15.32 | 0.95 | 13.51 | -0.63 | 15.94 | 1.46 |
| 15 | 15.39 | 1.05 | 13.59 | -0.53 | 15.99 | 1.53 |

## Conversion gain over the band

High range at the trimmed code, -40 dBm. With the LO fixed at 55 GHz the IF moves from 3 to 7 GHz through the IF tank. With the LO moved the IF stays at 5 GHz. The model's LNA gain and input resistance follow the LNA block's AC response at each RF frequency; the LO path and the RF pair are taken as flat over the band.

| RF (GHz) | tt LO fixed | tt LO moved | ss_cold LO fixed | ss_cold LO moved | ff_hot LO fixed | ff_hot LO moved |
|---|---|---|---|---|---|---|
| 58 | 5.42 | 12.71 | 5.46 | 12.24 | 5.16 | 12.47 |
| 58.5 | 8.37 | 13.06 | 8.61 | 12.56 | 7.87 | 12.81 |
| 59 | 11.17 | 13.38 | 11.55 | 12.86 | 10.43 | 13.14 |
| 59.5 | 13.31 | 13.72 | 13.45 | 13.15 | 12.58 | 13.46 |
| 60 | 14.07 | 14.07 | 13.42 | 13.42 | 13.78 | 13.78 |
| 60.5 | 13.47 | 14.39 | 12.12 | 13.65 | 13.87 | 14.12 |
| 61 | 12.33 | 14.71 | 10.60 | 13.84 | 13.19 | 14.46 |
| 61.5 | 11.16 | 15.03 | 9.21 | 14.04 | 12.24 | 14.79 |
| 62 | 10.12 | 15.32 | 8.01 | 14.20 | 11.32 | 15.11 |

The low range is in records/model/band.csv.

## Compression

Output power into 100 ohm against the input power at 60 GHz, at the trimmed code, is in records/model/compression.csv. The input P1dB that the model gives:

| Corner | High range (dBm) | Low range (dBm) |
|---|---|---|
| tt | -23.1 | -10.8 |
| ss_cold | -25.0 | -13.2 |
| ff_hot | -20.4 | -7.0 |

## Model parameters at the trimmed code

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| r_in_high | 55.0544 | 63.8862 | 50.9344 |
| r_in_low | 51.4998 | 55.2765 | 49.8086 |
| lna_gain_high | 11.9419 | 11.1111 | 11.8547 |
| lna_gain_low | 2.2767 | 2.32219 | 2.14615 |
| lna_limit_high | 0.441591 | 0.346665 | 0.567918 |
| lna_limit_low | 0.304688 | 0.232188 | 0.433291 |
| r_lo | 47.3285 | 58.4902 | 31.0273 |
| lo_gain | 1.51588 | 1.17148 | 2.28378 |
| mixer_gm | 0.00639527 | 0.00619887 | 0.00659891 |
| mixer_limit | 0.00461346 | 0.00361015 | 0.00669739 |
| tank_r | 189.338 | 197.539 | 179.778 |
| tank_l | 2.97506e-09 | 2.97472e-09 | 2.97556e-09 |
| tank_c | 3.5765e-13 | 3.91823e-13 | 3.23853e-13 |
| buffer_gain | 0.957024 | 0.960166 | 0.954235 |
| buffer_r_out | 27.7414 | 33.0189 | 23.2332 |

## Failures

No run failed.
