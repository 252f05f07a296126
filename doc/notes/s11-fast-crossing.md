# S11 missed -10 dB at the fast crossing with wcs passives

`make crossings` on the retuned chain gave -9.77 dB of S11 at ff devices with wcs passives (ff_wcs_passives), against -13.37 dB in the first cut's record. The locked corners hold -12 dB or better in the match and s11 benches.

## Cause

The refitted law trims the fast corners to code 2, so Q1 runs at a lower current there than the match was set for, and its input capacitance and real part move away from the typical corner's. The wcs passives add their larger MIM capacitance to the pad and to Cin. The slow corners at high temperature sit near the other edge, since they run at the top codes.

## Attempts

We changed the base coil (220 pH) and the emitter coil (20 pH) in exploration runs outside the project: an AC run of the chip at the code that the refitted law picks, high range, 1 GHz steps, on the extracted LNA and core, at the conditions nearest the limit. The table gives the worst S11 from 58 to 62 GHz.

| Base coil | Emitter coil | ff_wcs_passives, code 2 | hbt bcs, wcs passives, 0 C, 1.57 V, code 2 | ss_85c_1v57, code 14 | hbt wcs, bcs passives, 85 C, 1.57 V, code 15 | tt, code 6 |
|---|---|---|---|---|---|---|
| 220 pH | 20 pH | -10.36 dB | -9.92 dB | -10.57 dB | -10.26 dB | -14.59 dB |
| 210 pH | 20 pH | -9.30 dB | -8.91 dB | -12.04 dB | -11.77 dB | -13.27 dB |
| 230 pH | 20 pH | -11.51 dB | -11.01 dB | -9.30 dB | -9.01 dB | -13.83 dB |
| 220 pH | 24 pH | -10.01 dB | -9.61 dB | -10.38 dB | -10.25 dB | -13.37 dB |
| 220 pH | 14 pH | -10.73 dB | -10.22 dB | -10.69 dB | -10.12 dB | -16.71 dB |
| 225 pH | 17 pH | -11.22 dB | -10.70 dB | -9.94 dB | -9.53 dB | -15.56 dB |

The base coil trades the fast corners against the slow ones almost dB for dB, and a smaller emitter coil gains about 0.2 dB at the worst condition, which this AC run at 1 GHz steps in the high range alone cannot resolve against the bench's -9.77 dB. The match was left as it is, and the crossing is listed in `signoff/pending`. A match that holds both ends needs a Q1 current that moves less over the conditions, which is the trim's range, or an input network of lower Q.
