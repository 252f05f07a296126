# Crossings

The locked corners pair the slow devices with the cold, low supply and the fast ones with the hot, high supply. The crossings below break those pairings, so each block's shortest bench ran once at each of them. This file was written by `make crossings` at commit 06eba82-dirty, and its figures are from the schematic, with mixer_core and lna extracted from its layout. Misses and errors are listed as they came out.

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
| function | at least 12 | dB | 13.55 | 13.83 | 12.82 | 13.58 | 12.76 | 13.75 | 14.06 | 13.79 |
| conv_gain_high | at least 12, at most 15 | dB | 13.55 | 13.83 | 12.82 | 13.58 | 12.76 | 13.75 | 14.06 | 13.79 |
| gain_step | at least 12, at most 18 | dB | 13.7 | 14.96 | 13.61 | 15 | 13.74 | 14.91 | 14.5 | 14.53 |
| p1db_low | at least -20 | dBm | -12.27 | -2.531 | -10.57 | -2.846 | -9.549 | -4.055 | -7.925 | -7.811 |
| s11 | at most -10 | dB | -12.63 | -11.43 | -12.07 | **-9.769 miss** | -10.74 | -10.11 | -17.8 | -10.51 |
| lo_feedthrough | at most -40 | dBm | -63.31 | -60.3 | -60.5 | -63.83 | -60.38 | -63.33 | -62.03 | -62.03 |
| vce_max | at most 1.6 at vdd 1.57 | V | 1.341 | 1.44 | 1.312 | 1.533 | 1.252 | 1.548 | 1.414 | 1.408 |
| lna_stability | at least 1 |  | 1.207 | 1.207 | 1.206 | 1.208 | 1.207 | 1.207 | 1.207 | 1.207 |
| bias_startup | at most 5 | % | 2.0493 | 3.6429 | 2.6397 | 2.6012 | 3.657 | 2.043 | 2.6241 | 2.6241 |
| mixer_gain | at least -4, at most 0 | dB | -0.7933 | -0.1001 | -1.207 | -0.3024 | -0.7422 | -0.2648 | -0.4626 | -0.4625 |
| vb_lo_phase_margin | at least 45 | deg | 60.94 | 61 | 59.91 | 61.67 | 63.01 | 59.51 | 60.87 | 60.87 |
| band_58 | at least 12, at most 15 | dB | 13.39 | 13.12 | 12.74 | 12.72 | 12.79 | 12.95 | 13.55 | 13.26 |
| band_62 | at least 12, at most 15 | dB | 13.34 | 14.3 | 12.56 | 14.23 | 12.32 | 14.37 | 14.28 | 14.02 |

## Misses

- s11 at ff_wcs_passives: -9.769 dB against at most -10

## Errors

Every bench ran at every crossing.

## Worst combinations

The plan's search sets every HBT corner against every passive corner (res and cap together), at 0 and 85 C and at 1.43 and 1.57 V, with the MOS corner following the HBT's and vdd_ctrl the supply. Of those 36 conditions, 8 are a locked corner or a crossing and ran under that name, so the table holds 5 locked corners, 8 crossings and 28 further conditions. Its figures are from the schematic, with mixer_core and lna extracted from its layout.

At each condition the rx bench gives the trim code and the trimmed gain at 60 GHz with the LO at 55 GHz, the band bench the trimmed gains at 58 and 62 GHz with the LO 5 GHz below, and the stress bench the largest Vce at code 15 and 1.57 V. The trim law was fitted on tt, ss_cold, ff_hot, ss_0c_1v43, ff_85c_1v43, ss_bcs_passives, ff_wcs_passives, ss_85c_1v57, ff_0c_1v43, pad_20ff, pad_40ff, and the other conditions are held out. A condition misses a row of the specification or the project that holds at every corner, or one of the plan's targets: a trimmed gain of 12.5 to 14.5 dB, a code from 2 to 12 and a largest Vce of at most 1.57 V.

| Condition | Set | HBT | Passives | Supply | Temperature | Law | Code | 58 GHz dB | 60 GHz dB | 62 GHz dB | Vce V | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | locked | typ | typ | 1.50 V | 27 C | training | 6 | 13.44 | 13.97 | 14.21 | 1.412 |  |
| ss_cold | locked and search | wcs | wcs | 1.43 V | 0 C | training | 13 | 13.16 | 13.36 | 13.16 | 1.344 | plan code |
| ss_hot | locked and search | wcs | bcs | 1.43 V | 85 C | held out | 12 | 11.01 | 10.83 | 10.27 | 1.250 | function, conv_gain_high, band_58, band_62, plan gain |
| ff_cold | locked and search | bcs | wcs | 1.57 V | 0 C | held out | 2 | 12.80 | 13.70 | 14.40 | 1.569 |  |
| ff_hot | locked and search | bcs | bcs | 1.57 V | 85 C | training | 2 | 13.08 | 13.75 | 14.22 | 1.431 |  |
| ss_0c_1v43 | crossing and search | wcs | typ | 1.43 V | 0 C | training | 14 | 13.39 | 13.55 | 13.34 | 1.341 | plan code |
| ff_85c_1v43 | crossing and search | bcs | typ | 1.43 V | 85 C | training | 2 | 13.12 | 13.83 | 14.30 | 1.440 |  |
| ss_bcs_passives | crossing | wcs | bcs | 1.50 V | 27 C | training | 15 | 12.74 | 12.82 | 12.56 | 1.312 | plan code |
| ff_wcs_passives | crossing | bcs | wcs | 1.50 V | 27 C | training | 2 | 12.72 | 13.58 | 14.23 | 1.533 |  |
| ss_85c_1v57 | crossing and search | wcs | typ | 1.57 V | 85 C | training | 14 | 12.79 | 12.76 | 12.32 | 1.252 | plan code |
| ff_0c_1v43 | crossing and search | bcs | typ | 1.43 V | 0 C | training | 2 | 12.95 | 13.75 | 14.37 | 1.548 |  |
| pad_20ff | crossing | typ | typ | 1.50 V | 27 C | training | 6 | 13.55 | 14.06 | 14.28 | 1.414 |  |
| pad_40ff | crossing | typ | typ | 1.50 V | 27 C | training | 6 | 13.26 | 13.79 | 14.02 | 1.408 |  |
| hbt_typ_rc_typ_0c_1v43 | search | typ | typ | 1.43 V | 0 C | held out | 6 | 13.30 | 13.84 | 14.12 | 1.443 |  |
| hbt_typ_rc_typ_0c_1v57 | search | typ | typ | 1.57 V | 0 C | held out | 7 | 14.08 | 14.67 | 14.99 | 1.443 | plan gain |
| hbt_typ_rc_typ_85c_1v43 | search | typ | typ | 1.43 V | 85 C | held out | 6 | 13.11 | 13.45 | 13.43 | 1.343 |  |
| hbt_typ_rc_typ_85c_1v57 | search | typ | typ | 1.57 V | 85 C | held out | 6 | 13.43 | 13.86 | 13.97 | error |  |
| hbt_typ_rc_wcs_0c_1v43 | search | typ | wcs | 1.43 V | 0 C | held out | 6 | 13.03 | 13.64 | 13.95 | 1.454 |  |
| hbt_typ_rc_wcs_0c_1v57 | search | typ | wcs | 1.57 V | 0 C | held out | 7 | 13.85 | 14.50 | 14.86 | 1.455 |  |
| hbt_typ_rc_wcs_85c_1v43 | search | typ | wcs | 1.43 V | 85 C | held out | 6 | 12.88 | 13.27 | 13.27 | 1.347 |  |
| hbt_typ_rc_wcs_85c_1v57 | search | typ | wcs | 1.57 V | 85 C | held out | 7 | 13.67 | 14.15 | 14.28 | 1.347 |  |
| hbt_typ_rc_bcs_0c_1v43 | search | typ | bcs | 1.43 V | 0 C | held out | 6 | 12.88 | 13.36 | 13.58 | 1.430 |  |
| hbt_typ_rc_bcs_0c_1v57 | search | typ | bcs | 1.57 V | 0 C | held out | 7 | 13.63 | 14.14 | 14.42 | 1.430 |  |
| hbt_typ_rc_bcs_85c_1v43 | search | typ | bcs | 1.43 V | 85 C | held out | 5 | 12.14 | 12.44 | 12.40 | 1.337 | plan gain |
| hbt_typ_rc_bcs_85c_1v57 | search | typ | bcs | 1.57 V | 85 C | held out | 6 | 12.93 | 13.32 | 13.41 | 1.337 |  |
| hbt_wcs_rc_typ_0c_1v57 | search | wcs | typ | 1.57 V | 0 C | held out | 15 clipped | 14.02 | 14.26 | 14.15 | 1.341 | plan code |
| hbt_wcs_rc_typ_85c_1v43 | search | wcs | typ | 1.43 V | 85 C | held out | 12 | 11.78 | 11.60 | 11.01 | 1.252 | function, conv_gain_high, band_58, band_62, plan gain |
| hbt_wcs_rc_wcs_0c_1v57 | search | wcs | wcs | 1.57 V | 0 C | held out | 15 | 14.03 | 14.31 | 14.20 | 1.344 | plan code |
| hbt_wcs_rc_wcs_85c_1v43 | search | wcs | wcs | 1.43 V | 85 C | held out | 12 | 11.79 | 11.62 | 11.01 | 1.251 | function, conv_gain_high, band_58, band_62, plan gain |
| hbt_wcs_rc_wcs_85c_1v57 | search | wcs | wcs | 1.57 V | 85 C | held out | 14 | 12.85 | 12.84 | 12.38 | 1.251 | plan code |
| hbt_wcs_rc_bcs_0c_1v43 | search | wcs | bcs | 1.43 V | 0 C | held out | 14 | 12.68 | 12.80 | 12.59 | 1.337 | plan code |
| hbt_wcs_rc_bcs_0c_1v57 | search | wcs | bcs | 1.57 V | 0 C | held out | 15 clipped | 13.30 | 13.49 | 13.37 | 1.337 | plan code |
| hbt_wcs_rc_bcs_85c_1v57 | search | wcs | bcs | 1.57 V | 85 C | held out | 15 | 12.00 | 11.92 | 11.48 | 1.250 | function, conv_gain_high, band_62, plan code, plan gain |
| hbt_bcs_rc_typ_0c_1v57 | search | bcs | typ | 1.57 V | 0 C | held out | 2 | 13.27 | 14.08 | 14.73 | 1.548 |  |
| hbt_bcs_rc_typ_85c_1v57 | search | bcs | typ | 1.57 V | 85 C | held out | 2 | 13.36 | 14.11 | 14.63 | 1.440 |  |
| hbt_bcs_rc_wcs_0c_1v43 | search | bcs | wcs | 1.43 V | 0 C | held out | 2 | 12.47 | 13.35 | 14.03 | 1.569 |  |
| hbt_bcs_rc_wcs_85c_1v43 | search | bcs | wcs | 1.43 V | 85 C | held out | 2 | 12.68 | 13.47 | 13.99 | 1.451 |  |
| hbt_bcs_rc_wcs_85c_1v57 | search | bcs | wcs | 1.57 V | 85 C | held out | 3 | 13.62 | 14.43 | 15.00 | 1.451 |  |
| hbt_bcs_rc_bcs_0c_1v43 | search | bcs | bcs | 1.43 V | 0 C | held out | 1 | 12.06 | 12.77 | 13.32 | 1.526 | plan code |
| hbt_bcs_rc_bcs_0c_1v57 | search | bcs | bcs | 1.57 V | 0 C | held out | 2 | 13.06 | 13.78 | 14.35 | 1.526 |  |
| hbt_bcs_rc_bcs_85c_1v43 | search | bcs | bcs | 1.43 V | 85 C | held out | 1 | 12.18 | 12.82 | 13.23 | 1.431 | plan code |

| Figure | Least | Where | Greatest | Where |
|---|---|---|---|---|
| Code | 1 | hbt_bcs_rc_bcs_0c_1v43 | 15 | ss_bcs_passives |
| Gain at 58 GHz, dB | 11.01 | ss_hot | 14.08 | hbt_typ_rc_typ_0c_1v57 |
| Gain at 60 GHz, dB | 10.83 | ss_hot | 14.67 | hbt_typ_rc_typ_0c_1v57 |
| Gain at 62 GHz, dB | 10.27 | ss_hot | 15.00 | hbt_bcs_rc_wcs_85c_1v57 |
| Largest Vce, V | 1.250 | ss_hot | 1.569 | ff_cold |

### Misses of the worst combinations

- plan's code at ss_cold: 13 against 2 to 12
- function at ss_hot: 10.83 dB against at least 12
- conv_gain_high at ss_hot: 10.83 dB against at least 12, at most 15
- band_58 at ss_hot: 11.01 dB against at least 12, at most 15
- band_62 at ss_hot: 10.27 dB against at least 12, at most 15
- plan's gain at ss_hot: 10.83 against 12.5 to 14.5 dB
- plan's code at ss_0c_1v43: 14 against 2 to 12
- plan's code at ss_bcs_passives: 15 against 2 to 12
- plan's code at ss_85c_1v57: 14 against 2 to 12
- plan's gain at hbt_typ_rc_typ_0c_1v57: 14.67 against 12.5 to 14.5 dB
- plan's gain at hbt_typ_rc_bcs_85c_1v43: 12.44 against 12.5 to 14.5 dB
- plan's code at hbt_wcs_rc_typ_0c_1v57: 15 against 2 to 12
- function at hbt_wcs_rc_typ_85c_1v43: 11.6 dB against at least 12
- conv_gain_high at hbt_wcs_rc_typ_85c_1v43: 11.6 dB against at least 12, at most 15
- band_58 at hbt_wcs_rc_typ_85c_1v43: 11.78 dB against at least 12, at most 15
- band_62 at hbt_wcs_rc_typ_85c_1v43: 11.01 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_typ_85c_1v43: 11.6 against 12.5 to 14.5 dB
- plan's code at hbt_wcs_rc_wcs_0c_1v57: 15 against 2 to 12
- function at hbt_wcs_rc_wcs_85c_1v43: 11.62 dB against at least 12
- conv_gain_high at hbt_wcs_rc_wcs_85c_1v43: 11.62 dB against at least 12, at most 15
- band_58 at hbt_wcs_rc_wcs_85c_1v43: 11.79 dB against at least 12, at most 15
- band_62 at hbt_wcs_rc_wcs_85c_1v43: 11.01 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_wcs_85c_1v43: 11.62 against 12.5 to 14.5 dB
- plan's code at hbt_wcs_rc_wcs_85c_1v57: 14 against 2 to 12
- plan's code at hbt_wcs_rc_bcs_0c_1v43: 14 against 2 to 12
- plan's code at hbt_wcs_rc_bcs_0c_1v57: 15 against 2 to 12
- function at hbt_wcs_rc_bcs_85c_1v57: 11.92 dB against at least 12
- conv_gain_high at hbt_wcs_rc_bcs_85c_1v57: 11.92 dB against at least 12, at most 15
- band_62 at hbt_wcs_rc_bcs_85c_1v57: 11.48 dB against at least 12, at most 15
- plan's code at hbt_wcs_rc_bcs_85c_1v57: 15 against 2 to 12
- plan's gain at hbt_wcs_rc_bcs_85c_1v57: 11.92 against 12.5 to 14.5 dB
- plan's code at hbt_bcs_rc_bcs_0c_1v43: 1 against 2 to 12
- plan's code at hbt_bcs_rc_bcs_85c_1v43: 1 against 2 to 12

### Errors of the worst combinations

- stress at hbt_typ_rc_typ_85c_1v57: no vce_max_v in build/records/crossings/search/spec/stress/hbt_typ_rc_typ_85c_1v57_vdd_1.57/command.log
