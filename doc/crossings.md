# Crossings

The locked corners pair the slow devices with the cold, low supply and the fast ones with the hot, high supply. The crossings below break those pairings, so each block's shortest bench ran once at each of them. This file was written by `make crossings` at commit d6a2df4-dirty, and its figures are from the schematic, with mixer_core extracted from its layout. Misses and errors are listed as they came out.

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
| function | at least 12 | dB | 13.07 | 14.66 | 12.26 | 14.42 | 12.44 | 14.43 | 13.97 | 13.87 |
| conv_gain_high | at least 12, at most 15 | dB | 13.07 | 14.66 | 12.26 | 14.42 | 12.44 | 14.43 | 13.97 | 13.87 |
| gain_step | at least 12, at most 18 | dB | 14.09 | 14.94 | 14.13 | 14.95 | 14.25 | 14.86 | 14.61 | 14.69 |
| p1db_low | at least -20 | dBm | -13.17 | -8.942 | -11.8 | -8.895 | -10.65 | -9.881 | -12.69 | -12.6 |
| s11 | at most -10 | dB | -15.28 | -15.83 | -15.22 | -13.37 | -12.87 | -13.27 | -18.55 | -12.78 |
| lo_feedthrough | at most -40 | dBm | -62.56 | -59.5 | -60.02 | -62.76 | -59.85 | -62.43 | -61.33 | -61.33 |
| vce_max | at most 1.6 at vdd 1.57 | V | 1.46 | 1.493 | 1.437 | 1.567 | 1.365 | 1.593 | 1.497 | 1.497 |
| lna_stability | at least 1 |  | 1.204 | 1.204 | 1.203 | 1.205 | 1.204 | 1.204 | 1.204 | 1.204 |
| bias_startup | at most 5 | % | 2.0493 | 3.6429 | 2.6397 | 2.6012 | 3.657 | 2.043 | 2.6241 | 2.6241 |
| mixer_gain | at least -4, at most 0 | dB | -2.676 | -2 | -3.112 | -2.009 | -2.64 | -2.149 | -2.349 | -2.349 |
| vb_lo_phase_margin | at least 45 | deg | 60.93 | 60.99 | 59.91 | 61.66 | 63.01 | 59.5 | 60.87 | 60.87 |

## Misses

No figure missed its limit.

## Errors

Every bench ran at every crossing.
