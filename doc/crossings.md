# Crossings

The locked corners pair the slow devices with the cold, low supply and the fast ones with the hot, high supply. The crossings below break those pairings, so each block's shortest bench ran once at each of them. This file was written by `make crossings` at commit abf843d, and its figures are from the schematic, with mixer_core extracted from its layout. Misses and errors are listed as they came out. The search's run was stopped from outside after 20 of its 33 band runs, so the other 13 were run by signoff sim records/combinations.toml band into a second folder, which the worst-combination section reads first.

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
| function | at least 12 | dB | 12.91 | 14.7 | 12.09 | 14.52 | 12.25 | 14.51 | 13.95 | 13.85 |
| conv_gain_high | at least 12, at most 15 | dB | 12.91 | 14.7 | 12.09 | 14.52 | 12.25 | 14.51 | 13.95 | 13.85 |
| gain_step | at least 12, at most 18 | dB | 14.06 | 14.92 | 14.1 | 14.94 | 14.22 | 14.85 | 14.6 | 14.67 |
| p1db_low | at least -20 | dBm | -13.11 | -9.044 | -11.76 | -8.988 | -10.6 | -9.911 | -12.69 | -12.59 |
| s11 | at most -10 | dB | -15.32 | -15.83 | -15.27 | -13.37 | -12.92 | -13.27 | -18.58 | -12.78 |
| lo_feedthrough | at most -40 | dBm | -63.23 | -60.21 | -60.43 | -63.74 | -60.31 | -63.24 | -61.94 | -61.94 |
| vce_max | at most 1.6 at vdd 1.57 | V | 1.508 | 1.572 | 1.465 | **1.694 miss** | 1.38 | **1.706 miss** | 1.573 | 1.572 |
| lna_stability | at least 1 |  | 1.204 | 1.204 | 1.203 | 1.205 | 1.204 | 1.204 | 1.204 | 1.204 |
| bias_startup | at most 5 | % | 2.0493 | 3.6429 | 2.6397 | 2.6012 | 3.657 | 2.043 | 2.6241 | 2.6241 |
| mixer_gain | at least -4, at most 0 | dB | -2.674 | -1.999 | -3.11 | -2.009 | -2.637 | -2.15 | -2.349 | -2.348 |
| vb_lo_phase_margin | at least 45 | deg | 60.93 | 60.99 | 59.91 | 61.66 | 63.01 | 59.5 | 60.87 | 60.87 |
| band_58 | at least 12, at most 15 | dB | 12.05 | 13.56 | **11.26 miss** | 13.34 | **11.55 miss** | 13.38 | 12.89 | 12.74 |
| band_62 | at least 12, at most 15 | dB | 13.46 | **15.79 miss** | 12.61 | **15.67 miss** | 12.51 | **15.63 miss** | 14.91 | 14.83 |

## Misses

- vce_max at ff_wcs_passives: 1.694 V against at most 1.6 at vdd 1.57
- vce_max at ff_0c_1v43: 1.706 V against at most 1.6 at vdd 1.57
- band_58 at ss_bcs_passives: 11.26 dB against at least 12, at most 15
- band_58 at ss_85c_1v57: 11.55 dB against at least 12, at most 15
- band_62 at ff_85c_1v43: 15.79 dB against at least 12, at most 15
- band_62 at ff_wcs_passives: 15.67 dB against at least 12, at most 15
- band_62 at ff_0c_1v43: 15.63 dB against at least 12, at most 15

## Errors

Every bench ran at every crossing.

## Worst combinations

The plan's search sets every HBT corner against every passive corner (res and cap together), at 0 and 85 C and at 1.43 and 1.57 V, with the MOS corner following the HBT's and vdd_ctrl the supply. Of those 36 conditions, 6 are a locked corner or a crossing and ran under that name, so the table holds 3 locked corners, 8 crossings and 30 further conditions. Its figures are from the schematic, with mixer_core extracted from its layout.

At each condition the rx bench gives the trim code and the trimmed gain at 60 GHz with the LO at 55 GHz, the band bench the trimmed gains at 58 and 62 GHz with the LO 5 GHz below, and the stress bench the largest Vce at code 15 and 1.57 V. The trim law was fitted on tt, ss_cold, ff_hot, and the other conditions are held out. A condition misses a row of the specification or the project that holds at every corner, or one of the plan's targets: a trimmed gain of 12.5 to 14.5 dB, a code from 2 to 12 and a largest Vce of at most 1.57 V.

| Condition | Set | HBT | Passives | Supply | Temperature | Law | Code | 58 GHz dB | 60 GHz dB | 62 GHz dB | Vce V | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | locked | typ | typ | 1.50 V | 27 C | training | 6 | 12.85 | 13.94 | 14.92 | 1.573 | plan Vce |
| ss_cold | locked and search | wcs | wcs | 1.43 V | 0 C | training | 13 | 12.23 | 13.11 | 13.63 | 1.512 | plan code |
| ff_hot | locked and search | bcs | bcs | 1.57 V | 85 C | training | 3 | 12.70 | 13.78 | 14.83 | 1.561 |  |
| ss_0c_1v43 | crossing and search | wcs | typ | 1.43 V | 0 C | held out | 12 | 12.05 | 12.91 | 13.46 | 1.508 |  |
| ff_85c_1v43 | crossing and search | bcs | typ | 1.43 V | 85 C | held out | 4 | 13.56 | 14.70 | 15.79 | 1.572 | band_62, plan gain, plan Vce |
| ss_bcs_passives | crossing | wcs | bcs | 1.50 V | 27 C | held out | 10 | 11.26 | 12.09 | 12.61 | 1.465 | band_58, plan gain |
| ff_wcs_passives | crossing | bcs | wcs | 1.50 V | 27 C | held out | 4 | 13.34 | 14.52 | 15.67 | 1.694 | vce_max, band_62, plan gain, plan Vce |
| ss_85c_1v57 | crossing and search | wcs | typ | 1.57 V | 85 C | held out | 11 | 11.55 | 12.25 | 12.51 | 1.380 | band_58, plan gain |
| ff_0c_1v43 | crossing and search | bcs | typ | 1.43 V | 0 C | held out | 4 | 13.38 | 14.51 | 15.63 | 1.706 | vce_max, band_62, plan gain, plan Vce |
| pad_20ff | crossing | typ | typ | 1.50 V | 27 C | held out | 6 | 12.89 | 13.95 | 14.91 | 1.573 | plan Vce |
| pad_40ff | crossing | typ | typ | 1.50 V | 27 C | held out | 6 | 12.74 | 13.85 | 14.83 | 1.572 | plan Vce |
| hbt_typ_rc_typ_0c_1v43 | search | typ | typ | 1.43 V | 0 C | held out | 6 | 12.79 | 13.89 | 14.90 | 1.620 | vce_max, plan Vce |
| hbt_typ_rc_typ_0c_1v57 | search | typ | typ | 1.57 V | 0 C | held out | 6 | 12.91 | 14.02 | 15.06 | 1.620 | vce_max, band_62, plan Vce |
| hbt_typ_rc_typ_85c_1v43 | search | typ | typ | 1.43 V | 85 C | held out | 6 | 12.76 | 13.75 | 14.49 | 1.478 |  |
| hbt_typ_rc_typ_85c_1v57 | search | typ | typ | 1.57 V | 85 C | held out | 6 | 12.81 | 13.86 | 14.74 | 1.479 |  |
| hbt_typ_rc_wcs_0c_1v43 | search | typ | wcs | 1.43 V | 0 C | held out | 7 | 13.04 | 14.19 | 15.22 | 1.634 | vce_max, band_62, plan Vce |
| hbt_typ_rc_wcs_0c_1v57 | search | typ | wcs | 1.57 V | 0 C | held out | 7 | 13.16 | 14.31 | 15.38 | 1.634 | vce_max, band_62, plan Vce |
| hbt_typ_rc_wcs_85c_1v43 | search | typ | wcs | 1.43 V | 85 C | held out | 7 | 12.99 | 14.01 | 14.75 | 1.485 |  |
| hbt_typ_rc_wcs_85c_1v57 | search | typ | wcs | 1.57 V | 85 C | held out | 7 | 13.05 | 14.13 | 15.02 | 1.487 | band_62 |
| hbt_typ_rc_bcs_0c_1v43 | search | typ | bcs | 1.43 V | 0 C | held out | 5 | 12.08 | 13.12 | 14.09 | 1.597 | plan Vce |
| hbt_typ_rc_bcs_0c_1v57 | search | typ | bcs | 1.57 V | 0 C | held out | 5 | 12.20 | 13.25 | 14.24 | 1.595 | plan Vce |
| hbt_typ_rc_bcs_85c_1v43 | search | typ | bcs | 1.43 V | 85 C | held out | 5 | 12.00 | 12.97 | 13.71 | 1.476 |  |
| hbt_typ_rc_bcs_85c_1v57 | search | typ | bcs | 1.57 V | 85 C | held out | 5 | 12.05 | 13.07 | 13.95 | 1.477 |  |
| hbt_wcs_rc_typ_0c_1v57 | search | wcs | typ | 1.57 V | 0 C | held out | 12 | 12.33 | 13.27 | 13.94 | 1.510 |  |
| hbt_wcs_rc_typ_85c_1v43 | search | wcs | typ | 1.43 V | 85 C | held out | 11 | 11.05 | 11.52 | 11.46 | 1.378 | function, conv_gain_high, band_58, band_62, plan gain |
| hbt_wcs_rc_wcs_0c_1v57 | search | wcs | wcs | 1.57 V | 0 C | held out | 14 | 12.61 | 13.57 | 14.22 | 1.514 | plan code |
| hbt_wcs_rc_wcs_85c_1v43 | search | wcs | wcs | 1.43 V | 85 C | held out | 12 | 11.22 | 11.67 | 11.58 | 1.374 | function, conv_gain_high, band_58, band_62, plan gain |
| hbt_wcs_rc_wcs_85c_1v57 | search | wcs | wcs | 1.57 V | 85 C | held out | 12 | 11.72 | 12.41 | 12.63 | 1.377 | band_58, plan gain |
| hbt_wcs_rc_bcs_0c_1v43 | search | wcs | bcs | 1.43 V | 0 C | held out | 10 | 11.28 | 12.12 | 12.68 | 1.500 | band_58, plan gain |
| hbt_wcs_rc_bcs_0c_1v57 | search | wcs | bcs | 1.57 V | 0 C | held out | 11 | 11.68 | 12.59 | 13.27 | 1.501 | band_58 |
| hbt_wcs_rc_bcs_85c_1v43 | search | wcs | bcs | 1.43 V | 85 C | held out | 9 | 10.26 | 10.74 | 10.75 | 1.383 | function, conv_gain_high, band_58, band_62, plan gain |
| hbt_wcs_rc_bcs_85c_1v57 | search | wcs | bcs | 1.57 V | 85 C | held out | 9 | 10.76 | 11.47 | 11.78 | 1.384 | function, conv_gain_high, band_58, band_62, plan gain |
| hbt_bcs_rc_typ_0c_1v57 | search | bcs | typ | 1.57 V | 0 C | held out | 4 | 13.50 | 14.61 | 15.73 | 1.707 | vce_max, band_62, plan gain, plan Vce |
| hbt_bcs_rc_typ_85c_1v57 | search | bcs | typ | 1.57 V | 85 C | held out | 4 | 13.53 | 14.66 | 15.75 | 1.574 | band_62, plan gain, plan Vce |
| hbt_bcs_rc_wcs_0c_1v43 | search | bcs | wcs | 1.43 V | 0 C | held out | 4 | 13.25 | 14.43 | 15.60 | 1.731 | vce_max, band_62, plan Vce |
| hbt_bcs_rc_wcs_0c_1v57 | search | bcs | wcs | 1.57 V | 0 C | held out | 4 | 13.37 | 14.54 | 15.69 | 1.733 | vce_max, band_62, plan gain, plan Vce |
| hbt_bcs_rc_wcs_85c_1v43 | search | bcs | wcs | 1.43 V | 85 C | held out | 4 | 13.43 | 14.62 | 15.75 | 1.588 | band_62, plan gain, plan Vce |
| hbt_bcs_rc_wcs_85c_1v57 | search | bcs | wcs | 1.57 V | 85 C | held out | 4 | 13.41 | 14.58 | 15.71 | 1.589 | band_62, plan gain, plan Vce |
| hbt_bcs_rc_bcs_0c_1v43 | search | bcs | bcs | 1.43 V | 0 C | held out | 3 | 12.58 | 13.65 | 14.72 | 1.677 | vce_max, plan Vce |
| hbt_bcs_rc_bcs_0c_1v57 | search | bcs | bcs | 1.57 V | 0 C | held out | 3 | 12.70 | 13.75 | 14.81 | 1.677 | vce_max, plan Vce |
| hbt_bcs_rc_bcs_85c_1v43 | search | bcs | bcs | 1.43 V | 85 C | held out | 3 | 12.73 | 13.83 | 14.89 | 1.561 |  |

| Figure | Least | Where | Greatest | Where |
|---|---|---|---|---|
| Code | 3 | ff_hot | 14 | hbt_wcs_rc_wcs_0c_1v57 |
| Gain at 58 GHz, dB | 10.26 | hbt_wcs_rc_bcs_85c_1v43 | 13.56 | ff_85c_1v43 |
| Gain at 60 GHz, dB | 10.74 | hbt_wcs_rc_bcs_85c_1v43 | 14.70 | ff_85c_1v43 |
| Gain at 62 GHz, dB | 10.75 | hbt_wcs_rc_bcs_85c_1v43 | 15.79 | ff_85c_1v43 |
| Largest Vce, V | 1.374 | hbt_wcs_rc_wcs_85c_1v43 | 1.733 | hbt_bcs_rc_wcs_0c_1v57 |

### Misses of the worst combinations

- plan's Vce at tt: 1.573 against at most 1.57 V
- plan's code at ss_cold: 13 against 2 to 12
- band_62 at ff_85c_1v43: 15.79 dB against at least 12, at most 15
- plan's gain at ff_85c_1v43: 14.7 against 12.5 to 14.5 dB
- plan's Vce at ff_85c_1v43: 1.572 against at most 1.57 V
- band_58 at ss_bcs_passives: 11.26 dB against at least 12, at most 15
- plan's gain at ss_bcs_passives: 12.09 against 12.5 to 14.5 dB
- vce_max at ff_wcs_passives: 1.694 V against at most 1.6 at vdd 1.57
- band_62 at ff_wcs_passives: 15.67 dB against at least 12, at most 15
- plan's gain at ff_wcs_passives: 14.52 against 12.5 to 14.5 dB
- plan's Vce at ff_wcs_passives: 1.694 against at most 1.57 V
- band_58 at ss_85c_1v57: 11.55 dB against at least 12, at most 15
- plan's gain at ss_85c_1v57: 12.25 against 12.5 to 14.5 dB
- vce_max at ff_0c_1v43: 1.706 V against at most 1.6 at vdd 1.57
- band_62 at ff_0c_1v43: 15.63 dB against at least 12, at most 15
- plan's gain at ff_0c_1v43: 14.51 against 12.5 to 14.5 dB
- plan's Vce at ff_0c_1v43: 1.706 against at most 1.57 V
- plan's Vce at pad_20ff: 1.573 against at most 1.57 V
- plan's Vce at pad_40ff: 1.572 against at most 1.57 V
- vce_max at hbt_typ_rc_typ_0c_1v43: 1.62 V against at most 1.6 at vdd 1.57
- plan's Vce at hbt_typ_rc_typ_0c_1v43: 1.62 against at most 1.57 V
- vce_max at hbt_typ_rc_typ_0c_1v57: 1.62 V against at most 1.6 at vdd 1.57
- band_62 at hbt_typ_rc_typ_0c_1v57: 15.06 dB against at least 12, at most 15
- plan's Vce at hbt_typ_rc_typ_0c_1v57: 1.62 against at most 1.57 V
- vce_max at hbt_typ_rc_wcs_0c_1v43: 1.634 V against at most 1.6 at vdd 1.57
- band_62 at hbt_typ_rc_wcs_0c_1v43: 15.22 dB against at least 12, at most 15
- plan's Vce at hbt_typ_rc_wcs_0c_1v43: 1.634 against at most 1.57 V
- vce_max at hbt_typ_rc_wcs_0c_1v57: 1.634 V against at most 1.6 at vdd 1.57
- band_62 at hbt_typ_rc_wcs_0c_1v57: 15.38 dB against at least 12, at most 15
- plan's Vce at hbt_typ_rc_wcs_0c_1v57: 1.634 against at most 1.57 V
- band_62 at hbt_typ_rc_wcs_85c_1v57: 15.02 dB against at least 12, at most 15
- plan's Vce at hbt_typ_rc_bcs_0c_1v43: 1.597 against at most 1.57 V
- plan's Vce at hbt_typ_rc_bcs_0c_1v57: 1.595 against at most 1.57 V
- function at hbt_wcs_rc_typ_85c_1v43: 11.52 dB against at least 12
- conv_gain_high at hbt_wcs_rc_typ_85c_1v43: 11.52 dB against at least 12, at most 15
- band_58 at hbt_wcs_rc_typ_85c_1v43: 11.05 dB against at least 12, at most 15
- band_62 at hbt_wcs_rc_typ_85c_1v43: 11.46 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_typ_85c_1v43: 11.52 against 12.5 to 14.5 dB
- plan's code at hbt_wcs_rc_wcs_0c_1v57: 14 against 2 to 12
- function at hbt_wcs_rc_wcs_85c_1v43: 11.67 dB against at least 12
- conv_gain_high at hbt_wcs_rc_wcs_85c_1v43: 11.67 dB against at least 12, at most 15
- band_58 at hbt_wcs_rc_wcs_85c_1v43: 11.22 dB against at least 12, at most 15
- band_62 at hbt_wcs_rc_wcs_85c_1v43: 11.58 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_wcs_85c_1v43: 11.67 against 12.5 to 14.5 dB
- band_58 at hbt_wcs_rc_wcs_85c_1v57: 11.72 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_wcs_85c_1v57: 12.41 against 12.5 to 14.5 dB
- band_58 at hbt_wcs_rc_bcs_0c_1v43: 11.28 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_bcs_0c_1v43: 12.12 against 12.5 to 14.5 dB
- band_58 at hbt_wcs_rc_bcs_0c_1v57: 11.68 dB against at least 12, at most 15
- function at hbt_wcs_rc_bcs_85c_1v43: 10.74 dB against at least 12
- conv_gain_high at hbt_wcs_rc_bcs_85c_1v43: 10.74 dB against at least 12, at most 15
- band_58 at hbt_wcs_rc_bcs_85c_1v43: 10.26 dB against at least 12, at most 15
- band_62 at hbt_wcs_rc_bcs_85c_1v43: 10.75 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_bcs_85c_1v43: 10.74 against 12.5 to 14.5 dB
- function at hbt_wcs_rc_bcs_85c_1v57: 11.47 dB against at least 12
- conv_gain_high at hbt_wcs_rc_bcs_85c_1v57: 11.47 dB against at least 12, at most 15
- band_58 at hbt_wcs_rc_bcs_85c_1v57: 10.76 dB against at least 12, at most 15
- band_62 at hbt_wcs_rc_bcs_85c_1v57: 11.78 dB against at least 12, at most 15
- plan's gain at hbt_wcs_rc_bcs_85c_1v57: 11.47 against 12.5 to 14.5 dB
- vce_max at hbt_bcs_rc_typ_0c_1v57: 1.707 V against at most 1.6 at vdd 1.57
- band_62 at hbt_bcs_rc_typ_0c_1v57: 15.73 dB against at least 12, at most 15
- plan's gain at hbt_bcs_rc_typ_0c_1v57: 14.61 against 12.5 to 14.5 dB
- plan's Vce at hbt_bcs_rc_typ_0c_1v57: 1.707 against at most 1.57 V
- band_62 at hbt_bcs_rc_typ_85c_1v57: 15.75 dB against at least 12, at most 15
- plan's gain at hbt_bcs_rc_typ_85c_1v57: 14.66 against 12.5 to 14.5 dB
- plan's Vce at hbt_bcs_rc_typ_85c_1v57: 1.574 against at most 1.57 V
- vce_max at hbt_bcs_rc_wcs_0c_1v43: 1.731 V against at most 1.6 at vdd 1.57
- band_62 at hbt_bcs_rc_wcs_0c_1v43: 15.6 dB against at least 12, at most 15
- plan's Vce at hbt_bcs_rc_wcs_0c_1v43: 1.731 against at most 1.57 V
- vce_max at hbt_bcs_rc_wcs_0c_1v57: 1.733 V against at most 1.6 at vdd 1.57
- band_62 at hbt_bcs_rc_wcs_0c_1v57: 15.69 dB against at least 12, at most 15
- plan's gain at hbt_bcs_rc_wcs_0c_1v57: 14.54 against 12.5 to 14.5 dB
- plan's Vce at hbt_bcs_rc_wcs_0c_1v57: 1.733 against at most 1.57 V
- band_62 at hbt_bcs_rc_wcs_85c_1v43: 15.75 dB against at least 12, at most 15
- plan's gain at hbt_bcs_rc_wcs_85c_1v43: 14.62 against 12.5 to 14.5 dB
- plan's Vce at hbt_bcs_rc_wcs_85c_1v43: 1.588 against at most 1.57 V
- band_62 at hbt_bcs_rc_wcs_85c_1v57: 15.71 dB against at least 12, at most 15
- plan's gain at hbt_bcs_rc_wcs_85c_1v57: 14.58 against 12.5 to 14.5 dB
- plan's Vce at hbt_bcs_rc_wcs_85c_1v57: 1.589 against at most 1.57 V
- vce_max at hbt_bcs_rc_bcs_0c_1v43: 1.677 V against at most 1.6 at vdd 1.57
- plan's Vce at hbt_bcs_rc_bcs_0c_1v43: 1.677 against at most 1.57 V
- vce_max at hbt_bcs_rc_bcs_0c_1v57: 1.677 V against at most 1.6 at vdd 1.57
- plan's Vce at hbt_bcs_rc_bcs_0c_1v57: 1.677 against at most 1.57 V

### Errors of the worst combinations

Every bench ran at every condition.
