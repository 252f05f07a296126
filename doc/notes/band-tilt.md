# The band tilted by 2.2 dB

With the LO moved to keep a 5 GHz IF, as it is during a chirp, the trimmed conversion gain of the first cut ran from 12.79 dB at 58 GHz to 15.03 dB at 62 GHz at tt, so 62 GHz missed the 15 dB that the band rows ask for. Every figure here is from the extracted mixer core, with the LNA from its schematic in the exploration runs and extracted in the band bench.

## Cause

The stage-1 tank sits above the band, so 60 GHz is on its rising skirt, and stage 2 rose too. An AC run of the chip from the RF source to the RF pair's emitter current, at the trimmed codes of the first cut, split the 1.96 dB of tilt at tt from 58 to 62 GHz into 1.88 dB at c1, 0.53 dB in stage 2, nothing in the RF balun and -0.5 dB in the RF pair's inductive degeneration. At ss_cold the tilt was 1.30 dB and at ff_hot 2.00 dB.

## Fix

Stage 1 carries less of the gain. Its shunt went from 1.42 kohm to 236 ohm, which lowers the tank's Q and its slope, and which the main cascode's Vce at code 15 needed anyway (note 'Q3 and Q4 as units took the main cascode over 1.6 V'). The RF balun went from 150 to 175 pH, which tunes the LNA output just below the band, so stage 2 falls over the band while stage 1 rises. A larger balun took the tilt further down (190 pH with a 200 ohm shunt gave 0.34, -0.42 and 0.73 dB at tt, ss_cold and ff_hot), but the slow corners' extra capacitance then moves the stage-2 resonance further below the band, and ss_cold lost 0.8 dB against ff_hot at the end codes of the DAC.

`signoff sim signoff/rutmix.toml rx band --corner tt,ss_cold,ff_hot -j 4` on the extracted LNA and core then gave these trimmed gains in the high range.

| Corner | Code | 58 GHz, LO 53 GHz | 60 GHz, LO 55 GHz | 62 GHz, LO 57 GHz |
|---|---|---|---|---|
| tt | 6 | 13.44 dB | 13.97 dB | 14.21 dB |
| ss_cold | 13 | 13.16 dB | 13.35 dB | 13.16 dB |
| ff_hot | 2 | 13.09 dB | 13.75 dB | 14.22 dB |

The tilt is now 0.8, 0.0 and 1.1 dB. The worst-combination record in `doc/crossings.md` holds the band at every other condition.
