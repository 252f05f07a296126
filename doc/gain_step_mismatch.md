# Gain step over mismatch

The gain step between the ranges is set by instance count in stage 1 of the LNA, so its spread comes from the mismatch of the separate npn13G2 units that share Q1's current. The step bench measures it at 60 GHz on the whole chip at code 8, with the RF source behind 50 ohm and the pad, the LNA and RF balun loaded by the mixer's RF pair, and the LO source at rest. It reads the gain from the source's available voltage to the RF-pair bases in each range by AC analysis, and the step is their difference. The mixer and IF buffer follow the RF pair in both ranges alike, so they do not enter the step.

| Figure over 20 samples at tt | Value |
|---|---|
| Worst (least) step | 13.39 dB, sample 18 |
| Greatest step | 15.06 dB, sample 5 |
| Mean | 14.45 dB |
| Sigma (sample standard deviation) | 0.38 dB |
| Step without mismatch | 14.58 dB |

Without mismatch the same bench gives 14.34 dB at ss_cold and 14.70 dB at ff_hot, also at code 8.

Every sample lies within the specification's 12 to 18 dB. The sigma is below the 0.6 dB that the plan estimated from 12 unit instances.

These are schematic figures of the LNA, made by the whole `signoff run signoff/rutmix.toml` (the 20 samples) and by `signoff sim signoff/rutmix.toml step --corner tt,ss_cold,ff_hot --samples 0` (the steps without mismatch). The seeds are signoff's fixed ones.
