# Crossings

The locked corners pair the slow devices with the cold, low supply and the fast ones with the hot, high supply. The crossings below break those pairings, so each block's shortest bench ran once at each of them. This file was written by `make crossings` at commit 3d34132, and its figures are from the schematic. Misses and errors are listed as they came out.

## Crossings

Devices are the MOS and HBT corners together, passives the res and cap corners. The pad is a square kit MIM of the side given.

| Crossing | MOS | HBT | res | cap | Supply | Temperature | Pad side |
|---|---|---|---|---|---|---|---|
| ss_0c_1v43 | ss | wcs | typ | typ | 1.43 V | 0 C | 4.4 um |
| ff_85c_1v43 | ff | bcs | typ | typ | 1.43 V | 85 C | 4.4 um |
| ss_bcs_passives | ss | wcs | bcs | bcs | 1.50 V | 27 C | 4.4 um |
| ff_wcs_passives | ff | bcs | wcs | wcs | 1.50 V | 27 C | 4.4 um |
| ss_85c_1v57 | ss | wcs | typ | typ | 1.57 V | 85 C | 4.4 um |
| ff_0c_1v43 | ff | bcs | typ | typ | 1.43 V | 0 C | 4.4 um |
| pad_20ff | tt | typ | typ | typ | 1.50 V | 27 C | 3.6 um |
| pad_40ff | tt | typ | typ | typ | 1.50 V | 27 C | 5.11 um |

## Figures

Each figure is the worst that its row's bench gave at that crossing. LO feedthrough is the worse of two mismatch samples, the fewest that signoff sim draws, and the largest Vce is taken at 1.57 V at every crossing, as its row sets.

| Row | Limit | Unit | ss_0c_1v43 | ff_85c_1v43 | ss_bcs_passives | ff_wcs_passives | ss_85c_1v57 | ff_0c_1v43 | pad_20ff | pad_40ff |
|---|---|---|---|---|---|---|---|---|---|---|
| function | at least 12 | dB | **10.3 miss** | 14.31 | **9.216 miss** | 15.75 | **8.557 miss** | 15.3 | 13.46 | 13.38 |
| conv_gain_high | at least 12, at most 15 | dB | **10.3 miss** | 14.31 | **9.216 miss** | **15.75 miss** | **8.557 miss** | **15.3 miss** | 13.46 | 13.38 |
| gain_step | at least 12, at most 18 | dB | 13.68 | 14.71 | 13.55 | 14.85 | 13.33 | 14.78 | 14.31 | 14.4 |
| p1db_low | at least -20 | dBm | -11.75 | -12.35 | -10.34 | -14.5 | -8.318 | -15.21 | -11.91 | -11.74 |
| s11 | at most -10 | dB | -13.37 | -16.77 | -12.52 | -14.31 | -10.7 | -14.06 | -14.73 | -12.99 |
| lo_feedthrough | at most -40 | dBm | -55.14 | -52.46 | -52.77 | -55.42 | -52.62 | -55.06 | -54.07 | -54.07 |
| vce_max | at most 1.6 at vdd 1.57 | V | 1.344 | 1.489 | 1.301 | 1.567 | 1.238 | 1.59 | 1.436 | 1.435 |
| lna_stability | at least 1 |  | 1.204 | 1.204 | 1.203 | 1.205 | 1.204 | 1.204 | 1.204 | 1.204 |
| bias_startup | at most 5 | % | 2.0493 | 3.6429 | 2.6397 | 2.6012 | 3.657 | 2.043 | 2.6241 | 2.6241 |
| mixer_gain | at least -4, at most 0 | dB | -2.424 | -1.778 | -2.887 | -1.723 | -2.419 | -1.912 | -2.099 | -2.098 |

## Misses

- function at ss_0c_1v43: 10.3 dB against at least 12
- function at ss_bcs_passives: 9.216 dB against at least 12
- function at ss_85c_1v57: 8.557 dB against at least 12
- conv_gain_high at ss_0c_1v43: 10.3 dB against at least 12, at most 15
- conv_gain_high at ss_bcs_passives: 9.216 dB against at least 12, at most 15
- conv_gain_high at ff_wcs_passives: 15.75 dB against at least 12, at most 15
- conv_gain_high at ss_85c_1v57: 8.557 dB against at least 12, at most 15
- conv_gain_high at ff_0c_1v43: 15.3 dB against at least 12, at most 15

## Errors

Every bench ran at every crossing.
