# Crossings

The locked corners pair the slow devices with the cold, low supply and the fast ones with the hot, high supply. The crossings below break those pairings, so each block's shortest bench ran once at each of them. This file was written by `make crossings`, and its figures are from the schematic. Misses and errors are listed as they came out.

## Crossings

Devices are the MOS and HBT corners together, passives the res and cap corners. The pad is a square kit MIM of the side given.

| Crossing | MOS | HBT | res | cap | Supply | Temperature | Pad side |
|---|---|---|---|---|---|---|---|
| hot | ff | bcs | typ | typ | 1.43 V | 85 C | 4.4 um |
| cold | ss | wcs | typ | typ | 1.50 V | 0 C | 3.6 um |

## Figures

Each figure is the worst that its row's bench gave at that crossing. LO feedthrough is the worse of two mismatch samples, the fewest that signoff sim draws, and the largest Vce is taken at 1.57 V at every crossing, as its row sets.

| Row | Limit | Unit | hot | cold |
|---|---|---|---|---|
| gain | at least 12, at most 15 | dB | **16.1 miss** | 13.2 |
| feedthrough | at most -40 | dBm | -52.3 | error |
| stress | at most 1.6 at vdd 1.57 | V | 1.41 | error |

## Misses

- gain at hot: 16.1 dB against at least 12, at most 15

## Errors

- feedthrough at cold: the row was not run
- stress at cold: 1 of 1 runs gave no value: at cold vdd=1.57, ngspice: timestep too small
