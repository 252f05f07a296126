# Conversion gain low at ss_cold

The first cut gave 13.46 dB at tt, 14.12 dB at ff_hot and 10.58 dB at ss_cold, against 12 to 15 dB, with the trim clipped at code 15 at ss_cold and code 0 at ff_hot.

Cause: almost all of the spread is stage 1 of the LNA. Its tank at c1 peaked near 54 GHz at the typical corner, and the HBT corner moved both that peak and the stage's fT-limited gain, so the LNA's gain at 60 GHz spread over 6.0 dB from the wcs to the bcs HBT. A bias-current trim could not win that back, because Q1 already ran near its peak-fT density. The bias reference added to it, since its current is PTAT over an rppd resistor and so falls at ss_cold and rises at ff_hot.

## Attempt 1

The first cut as built, with the incremental re + 1/gm of Q1 held at its tt value. Best figure 10.58 dB at ss_cold.

## Attempt 2

We centred the stage-1 tank on 60 GHz (140 pH in place of 170 pH) and tried to buy the gain back with current: the DAC on both stages, and Q1 at Nx=8 for a lower density. Centring cut the spread of the LNA from 6.0 to 4.8 dB at code 8. With the kit's wcs HBT, the LNA's gain at 60 GHz then rose by less than 0.4 dB between 1.2 and 1.6 times the code-8 current, and topped out near 19.7 dB at ss_cold, where 21.7 dB is needed for 13.5 dB of conversion gain. The current cannot make up a slow HBT, so we dropped this.

## Attempt 3

Three changes together, then two more after a review.

- The stage-1 tank is tuned above the band (115 pH, 66 GHz at the typical corner) and its shunt resistor is raised to 1.4 kohm, for a Q near 5. A slow HBT adds capacitance and pulls the tank down towards 60 GHz while its fT falls, and a fast HBT does the reverse, so the two effects cancel in part. At code 8 the LNA's spread over the HBT corner fell to 2.2 dB (20.8, 22.2 and 23.0 dB for wcs, typical and bcs), and its typical gain rose from 21.2 to 22.2 dB at 0.68 of the old current, which lets the trim run Q1 below its peak-fT density.
- The trim DAC feeds Q1 alone, with 10 + 3 code half-units, which is 0.2 to 1.1 of the old code-8 current. Stage 2 takes its current from the PTAT line, so that its degeneration stays at three times re + 1/gm.
- The routine reads the HBT corner from the sweep. The Vbe span between codes 0 and 15, less Vt ln(I15/I0) and with Q1's own heating added back, gives Q1's series resistance: about 8 ohm with the bcs HBT, 10 ohm typical and 12 ohm with the wcs HBT, within 0.3 ohm over temperature and supply. The trimmed code is the first whose 1/gm + 1.55 r_series falls to 23.9 ohm. The junction temperature in 1/gm and in the heating term comes from Q1's Vce and current, so the law follows the supply.

The review of this change (cases L1 to L6 of the review table) found the first fit's target within a fraction of a millivolt of the readings, and one sigma of Q1's area moving the ss_cold code by 7. So Q1 became four separate Nx=1 units, whose series resistance averages four mismatch draws. The drawn mixer core then cost 0.4 dB, and the IF tank's shunt resistor went from 121 to 128 ohm to win it back at 5 GHz, where a larger stage-2 load would have raised stage 2's cascode to 1.600 V of Vce at the crossing of ff devices with wcs passives. The weight and target were refitted on the three locked corners of the extracted chain, with the target between the readings of adjacent codes and at least 0.4 of a step from either.

With these the `rx` bench gives 13.96 dB at tt (code 6), 13.27 dB at ss_cold (code 13) and 13.74 dB at ff_hot (code 3), none clipped, with the mixer core extracted. The crossings, which were never used in the fit, are in `doc/crossings.md`, and the trimmed chain over 20 mismatch samples is in `doc/trim_mismatch.md`.

The figures of attempts 2 and 3 before the last paragraph come from AC runs of the whole chain with the LO off, made with exploration decks outside the project and not kept. The last three figures come from `signoff sim signoff/rutmix.toml rx --corner CORNER` on the extracted core.

## What a comparator will read

The law is a threshold on one reading that falls with code, so a successive-approximation search on one comparator bit reproduces it in logic. Its comparator is not settled yet. Q1's current moves by only 1.3 to 3.3 mV a code on a diode-connected replica, below a kit comparator's offset, but a copy of the DAC's current into a resistor moves by tens of millivolts a code (3 uA a code into 20 kohm is 60 mV). The target current follows the series resistance hyperbolically, so at ss_cold one code is under 1 mV of Vbe span. The trim search must read a resistor's drop, cancel its comparator's offset, or use a proxy within one code of the routine, and it stays in `signoff/pending` until it does.
