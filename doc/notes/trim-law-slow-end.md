# The trim law left the slow end without margin

The first law (1/gm + 1.55 r_series of Q1 falling to 23.9 ohm) was fitted on the three locked corners alone. ss_cold picked code 13 of 15, a slow HBT with fast passives at 27 C gave 11.8 dB, and 6 of 20 mismatch samples at ss_cold clipped at code 15. After the LNA's retune for Vce (note 'Q3 and Q4 as units took the main cascode over 1.6 V') the same law left ss_85c_1v57 at 11.62 dB and ss_bcs_passives at 11.42 dB, under the specification's 12 dB, and ff_wcs_passives at 15.57 dB, over its 15 dB.

## Cause

The slow corners are limited by fT. With the lower stage-1 Q their LNA gain rises by only 0.1 dB a code near the top of the DAC, so the trim cannot buy their gain back with current, while the fast corners need codes near the bottom. The law's absolute target also ignores the resistor corner, which moves both the DAC's current and the gain of the resistor-loaded stages.

## Fix

Three parts changed together.

- The DAC steps by a fixed ratio of 1.12 a code (note 'The trim routine read Q1's current from the linear DAC's line'), so the fast corners get even steps at the bottom.
- The IF tank shunt went from 150 to 173 ohm, so every corner gains about 1 dB and the trim takes it back at the fast corners, where current still buys gain.
- The law was refitted on a named training set: the three locked corners and the eight crossings of `records/crossings.toml`. Its target now follows the kit resistor, which the routine reads from the sweep as Vt over Q1's code-0 current, to the power 0.25. Weight, target and exponent were chosen by a search that held the trimmed gains of the training set closest to 13.5 dB, with the target at least a quarter of a step from the readings on either side at the locked corners. The gain at every code came from an exploration bench outside the project, which ran the trim sweep, an AC run of the chip at every code over the band and one trimmed transient at each of the 47 conditions of the crossings record.

| Law | Weight | Target at the typical resistor | Resistor exponent | Training set, trimmed gain |
|---|---|---|---|---|
| First, linear DAC and 150 ohm IF tank shunt | 1.55 | 23.9 ohm | 0 | 11.42 to 15.57 dB |
| Refitted, DAC of fixed ratio and 173 ohm shunt | 3.6 | 47.3 ohm | 0.25 | 12.76 to 14.05 dB |

The training figures are those of the exploration runs (the refitted law's from the gain at its codes). A law whose target is a whole kit resistor (exponent 1) spread the training set from 11.59 to 15.40 dB, as review case U2 foresaw, and one with no resistor term from 12.81 to 14.27 dB.

`signoff sim signoff/rutmix.toml rx band --corner tt,ss_cold,ff_hot` then picked codes 6, 13 and 2 and gave 13.97, 13.35 and 13.75 dB on the extracted LNA and core. The held-out conditions are in the worst-combination section of `doc/crossings.md`, misses included.
