# The comparator's decision error in codes

The `trim_sense` bench reads how far the trim comparator, on transistors, moves the search's decision at the routine's code. It holds only the cells that the trim drives and reads: the LNA with its pad, a quiet 50 ohm source and the balun primary as its load, the bias cell in the high range, and the comparator.

## Method

A DC sweep of the LNA and the bias cell over the 16 codes gives the routine's readings and its code. Along the search's path to that code we take the trial whose comparator input moves least from its far code, since a comparator error turns that trial first. One code there is what the next lower code moves the same input against the same far code (code 1 at trial 0).

A transient then runs the search's phases at that trial. It starts from an operating point at the code on the pins before the trial (code 8 for the first trial) with the comparator in auto-zero, applies the far code with auto-zero for 400 ns, releases for 40 ns and applies the trial code. A source in series with the selected target steps to 1.5 codes (at least 3 mV) below the ideal flip, waits 200 ns, ramps up to as far above it in 300 ns and back down in 300 ns. The mean of the two levels at which `higher` flips cancels the comparator's delay, and the ideal flip less that mean is the comparator's error, the rise of its input at which it flags `higher`. Over that error in one code it gives `decision_error_codes`.

The figure counts everything that the chip's comparator sees in the transient: its residual offset after auto-zero, charge injection at the release, droop and the settling of its inputs after the far code. It holds no noise, since ngspice's devices are silent in transient, so kT/C on the hold stays with the comparator's own budget.

## Results

Each line is 20 mismatch samples at one corner, with the LNA extracted from its layout (capacitance only) and the bias cell and comparator from their schematics. CI's draw comes from `signoff sim signoff/rutmix.toml trim_sense -j 3`, the other draws from adding `--samples 20 --seed 1` or `--seed 2`, and ss_hot and ff_cold from `--corner ss_hot,ff_cold`. A run costs about 11 CPU-seconds, 3.5 of them the DC sweep, measured on a machine loaded to 5 to 12 on its 8 cores.

| Corner | Samples | Routine's codes | One code | Comparator error | Decision error |
|---|---|---|---|---|---|
| tt | CI's draw | 4 to 10 | 1.17 to 1.82 mV | -0.113 to +0.108 mV | -0.069 to +0.066 codes |
| ss_cold | CI's draw | 9 to 13 | 1.11 to 2.19 mV | -0.075 to +0.162 mV | -0.067 to +0.100 codes |
| ff_hot | CI's draw | 0 to 3 | 1.95 to 2.21 mV | -0.290 to +0.218 mV | -0.132 to +0.100 codes |
| tt | seed 1 | 2 to 11 | 1.20 to 1.80 mV | -0.120 to +0.119 mV | -0.084 to +0.082 codes |
| ss_cold | seed 1 | 7 to 14 | 1.09 to 2.33 mV | -0.080 to +0.170 mV | -0.072 to +0.093 codes |
| ff_hot | seed 1 | 0 to 5 | 1.88 to 2.18 mV | -0.189 to +0.255 mV | -0.099 to +0.135 codes |
| ff_hot | seed 2 | 0 to 5 | 1.76 to 2.23 mV | -0.331 to +0.142 mV | -0.161 to +0.067 codes |
| ss_hot | CI's draw | 10 to 14 | 2.09 to 3.37 mV | -0.023 to +0.095 mV | -0.010 to +0.037 codes |
| ff_cold | CI's draw | 0 to 2 | 1.31 to 1.66 mV | -0.166 to -0.116 mV | -0.124 to -0.075 codes |

The row holds tt, ss_cold and ff_hot, and ss_hot and ff_cold were run once for this note. ss_cold trims high and its decisive trials lie at codes 7 to 13, mostly read on the target against code 0, while ff_hot trims low and its decisive trials lie at codes 0 to 5, read on the tap against code 15. The two corners are also the two temperature ends.

## Input settling during auto-zero

The far code moves both inputs by tens of millivolts, and the step reaches the comparator's common-mode node through its two 1 pF input capacitors. In tt sample 1 of CI's draw (code 15 after code 5) that node rose by 27 mV and was still 6 mV high at the release. Its recovery draws about 24 nA through each input capacitor, so at the release `sense` lay 0.133 mV under Q1's base behind the 5.3 kohm isolator and the selected target 0.043 mV under the string's tap, and the comparator stored 0.09 mV less than the operating points give. The bench counts this in the error, and prints how far the inputs at the release and at the flips lie off the operating points as `input_settling_mv` (0.02 to 0.37 mV at tt in CI's draw). We expect it to grow with the far code's step and with the gap between the two inputs' source resistances.

## Failures of the bench

The first version ramped the supplies at the start of the transient and held the far code with auto-zero from there. In tt sample 1 the comparator's input was still 0.56 mV under its operating point at the release, and the bench read errors of -0.35 to -0.14 codes at tt that the chip would not make. The transient now starts from an operating point.

The DC sweep lost mismatch samples in three ways: a singular matrix at `sense`, whose only DC path is its isolating rppd, and at an internal emitter node of the bias cell, each met by a Newton step that ngspice then recovered with gmin stepping, and at ff_hot one sample that found no operating point at code 4 with the comparator in auto-zero. Sweeping quarter codes with the pins moving linearly between codes removed the first but cost up to three times as long at ff_hot, since half-driven pins slow Newton down. The sweep now takes whole codes without the comparator, whose inputs draw no DC current, and with `rshunt` of 1 Tohm from every node to ground. The readings then move by under 0.2 uV at Q1's base and the targets, and 1 uV on Q1's Vce. No sample of the 180 above failed.
