# The trim law on chip

The host's law compared Q1's 1/gm at the trial code plus 3.6 times its series resistance with a target that followed the kit resistor to the power 0.25. A comparator cannot build that: 1/gm at a code needs Vt over the code's current, and the weight of 3.6 needs Vt ln of a current ratio subtracted with the same weight, which a sampled comparator can only do with a second diode and a code-dependent PTAT term.

## What the chip decides

The comparator reads Q1's base, behind a 5.3 kohm rppd, and a copy of the trim DAC's current in a string of rppd and rsil. Before each trial the search applies a far code and the comparator stores X = V(base) - V(target) there. At the trial code it flags whether X has risen. A rise means that Q1's chord resistance between the two codes, (Vbe difference + emitter drop) over the current difference, lies above the target. The chord holds Q1's series resistance with a weight of 1 and the mean of 1/gm over the two currents, so no Vt term and no temperature is needed.

Trials 9 to 15 are read against code 0 on the whole string. Trials 0 to 8 are read against code 15 on a tap at 0.676 of it, since against code 0 the lowest trials see a current difference of a tenth of a milliampere and a code is worth under 0.4 mV there. Against code 15 the chord is smaller, which the tap makes up for. The search flips its decision for the trials read against code 15, where the current falls.

The routine in `rutmix/trim.py` reads the same three nodes from the sweep and makes the same decisions, so routine and chip agree by construction. The trim loop bench shows it on transistors.

## Fit

We fitted the string's size, its tap and the seam between the two far codes in two steps. The first used the exploration records of the LNA work, 21 conditions of the chain as built with the extracted LNA and core, with a model of the target as a copy of Q1's current in a blend of rppd and rsil. The second used the trim cases made with the string in place (`make trim_cases`), the five locked corners and the eight crossings with both passive crossings among them, which are the training set. Each condition is judged by the margin of its 58, 60 and 62 GHz gains to 12 and 15 dB and of S11 to -10 dB at the code that the law picks, taken from the exploration records. The 28 further conditions of the worst-combination search are held out, and the trim loop record (`make trim_loop_records`) reports the search on transistors at all 41.

| Law | Conditions | Least margin |
|---|---|---|
| Host law, 1/gm + 3.6 r_series against 47.3 ohm times the kit resistor to the power 0.25 | 16 of the 21 exploration conditions that some code can meet | -0.19 dB |
| Chord against code 0 alone, weight 1 | the same 16 | -1.06 dB |
| Chord, trials 0 to 7 against code 15 on a 0.70 tap | the same 16 | -0.21 dB |
| Host law | 9 of the 13 trim cases that some code can meet | +0.41 dB |
| Chord, trials 0 to 8 against code 15 on a tap, each section of the string alike (built) | the same 9 | +0.06 dB |

The fits ran on the exploration records outside the project, which are not committed. The seam at 7 put tt's own crossing on the seam, where one trial at 0.17 mV decided between codes 7 and 10. With the seam at 8 a wrong decision at tt's trial 7 moves the code by one. The tap's share had to be right to 0.2 %: at 0.674 tt moves to code 8 and at 0.678 the fast crossings to codes 0 and 1. With the rsil foot alone the share ran from 0.677 to 0.682 over the corners, so each section of the string now holds rppd and rsil in the same ratio, and the share runs from 0.675 to 0.677. The law picks code 7 at tt, 11 at ss_cold, 12 at ss_hot, 0 at ff_cold and 2 at ff_hot. The rsil tenth moves the target with rsil's corner and heat and was the best blend of the kinds tried.

## What it leaves

The on-chip law keeps less margin than the host law on the training set, +0.06 against +0.41 dB. A 2 % error in the string's scale, which a mismatch of the copy mirror gives, costs up to 0.8 dB at the slowest or fastest condition that any code can meet, because the window is that narrow. The fast corners trim to codes 0 to 2 and the slow ones to 11 to 13, so the plan's codes 2 to 13 and its headroom at each end are not reached.

Under mismatch the two halves split the typical parts. The law of the trials read against code 0 crosses at code 10 for a typical part, while that of the trials read against code 15 crosses at 7, so a sample whose trial 7 reads above the target lands at code 10 or 11. Over 20 samples at tt seven did, and the trimmed gain runs from 12.40 to 16.61 dB (gain bench in `.ci/run` of 38d282f). Halves that met at the seam for a typical part would need a larger whole target, which takes the slow conditions' codes and gains down. The fast and cold corner trims to code 0, where its 58 GHz gain is 11.12 dB. Each of the three strings that were built (the seam at 7 with a 0.70 tap, the seam at 8 with a 0.678 tap over an rsil foot, and the seam at 8 with each section alike) trimmed ff_cold to code 0.
