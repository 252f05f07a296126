# Conversion gain low at ss_cold

The first cut gave 13.46 dB at tt, 14.12 dB at ff_hot and 10.58 dB at ss_cold, against 12 to 15 dB, with the trim clipped at code 15 at ss_cold and code 0 at ff_hot.

Cause: almost all of the spread is stage 1 of the LNA. Its tank at c1 peaked near 54 GHz at the typical corner, and the HBT corner moved both that peak and the stage's fT-limited gain, so the LNA's gain at 60 GHz spread over 6.0 dB from the wcs to the bcs HBT. A bias-current trim could not win that back, because Q1 already ran near its peak-fT density. The bias reference added to it, since its current is PTAT over an rppd resistor and so falls at ss_cold and rises at ff_hot.

## Attempt 1

The first cut as built, with the incremental re + 1/gm of Q1 held at its tt value. Best figure 10.58 dB at ss_cold.

## Attempt 2

We centred the stage-1 tank on 60 GHz (140 pH in place of 170 pH) and tried to buy the gain back with current: the DAC on both stages, and Q1 at Nx=8 for a lower density. Centring cut the spread of the LNA from 6.0 to 4.8 dB at code 8. With the kit's wcs HBT, the LNA's gain at 60 GHz then rose by less than 0.4 dB between 1.2 and 1.6 times the code-8 current, and topped out near 19.7 dB at ss_cold, where 21.7 dB is needed for 13.5 dB of conversion gain. The current cannot make up a slow HBT, so we dropped this.

## Attempt 3

Three changes together.

- The stage-1 tank is tuned above the band (115 pH, 66 GHz at the typical corner) and its shunt resistor is raised to 1.4 kohm, for a Q near 5. A slow HBT adds capacitance and pulls the tank down towards 60 GHz while its fT falls, and a fast HBT does the reverse, so the two effects cancel in part. At code 8 the LNA's spread over the HBT corner fell to 2.2 dB (20.8, 22.2 and 23.0 dB for wcs, typical and bcs), and its typical gain rose from 21.2 to 22.2 dB at 0.68 of the old current, which lets the trim run Q1 below its peak-fT density.
- The trim DAC feeds Q1 alone, with 10 + 3 code half-units, which is 0.2 to 1.1 of the old code-8 current. Stage 2 takes its current from the PTAT line, so that its degeneration stays at three times re + 1/gm.
- The routine reads the HBT corner from the sweep. The Vbe span between codes 0 and 15, less Vt ln(I15/I0) and with Q1's own heating added back, gives Q1's series resistance: 8.0 to 8.3 ohm with the bcs HBT, 10.1 ohm typical and 11.9 to 12.0 ohm with the wcs HBT, whatever the temperature and supply. The trimmed code is the first whose 1/gm + 1.8 r_series falls to 27.3 ohm. The weight and the target were fitted on tt, ss_cold and ff_hot, and the junction temperature uses Q1's Vce, so the law follows the supply.

With these the `rx` bench gives 13.74 dB at tt (code 5), 13.17 dB at ss_cold (code 11) and 13.17 dB at ff_hot (code 2), none clipped. The crossings, which were never used in the fit, are in `doc/crossings.md`.

The figures of attempts 2 and 3 before the last step come from AC runs of the whole chain with the LO off, made with exploration decks outside the project and not kept. The last three figures come from `signoff sim signoff/rutmix.toml rx` at each corner on the schematic.

## What a comparator will read

The law is a threshold on one falling reading, so a successive-approximation search with one comparator bit finds the same code. On chip the two sides are Q1's current, which moves by 3 half-units a code (12 % at code 5, 3 mV a code on a diode-connected replica), and a target current set once from the Vbe span, which is 67 to 110 mV over the corners and crossings and moves by about 20 mV between the HBT corners.
