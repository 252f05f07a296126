# The trim comparator's offset after auto-zero

## Design

The comparator reads X = V(sense) - V(target_selected) for the on-chip trim search. While auto_zero is high it stores the far code's X, and after auto_zero falls `higher` says whether the trial code's X lies above it. Each input drives a 1 pF MIM capacitor whose outer plate stays on the input, so the code change itself is the step that the comparator sees. A pair of HV NMOS switches picks target_tap or target for the target side, as far_top says.

Behind the capacitors sit four PMOS pairs on 90 kohm rppd loads, each AC-coupled to the next through 0.2 pF. While auto_zero is high, every stage's gates are tied to vcm (about 0.3 V), so each coupling capacitor holds the output offset of the stage before it. All switches open together. A last PMOS pair drives an NMOS mirror and a common-source stage, and two inverters carry the bit from `vdd` to `vdd_ctrl`. The search needs no clock from the comparator, since its chain is continuous in time.

| Port | Direction | Level |
|---|---|---|
| `sense` | in | Q1's base behind at least 5 kohm, 0.80 to 0.95 V |
| `target`, `target_tap` | in | the target string, 0.02 to 0.2 V at its top |
| `far_top` | in | `vdd_ctrl` levels, 1 selects `target_tap` |
| `auto_zero` | in | `vdd_ctrl` levels, 1 stores X |
| `higher` | out | `vdd_ctrl` levels, 1 when X is above the stored X |

Every device is an HV MOS, so the 1.32 V limit of the LV devices does not arise. A PMOS diode over an rppd sets a unit current of (vdd - Vsg) / R, 4.0 uA at ss_cold, 5.3 uA at tt and 7.0 uA at ff_hot (operating points of the schematic). The loads drop 0.39 to 0.57 V over the corners, which gives each stage a gain of 7 to 9. From the first stage's gates to the last stage's gates the gain is 1335 at tt (a 20 uV step in a transient of the schematic).

## Error budget

The search reads each trial against its far code, where one code is at least 470 uV (review case V4) and about 1.2 to 3 mV near the crossing.

| Source | Input-referred error | From |
|---|---|---|
| Residual offset and charge injection, mismatch | 0.010 mV sigma at tt, worst 0.059 mV of the 120 samples below | the `trim_comparator` bench, runs below |
| Same, no mismatch | under 0.012 mV at every corner | the same bench |
| kT/C of the two 1 pF input capacitors | 91 uV rms at 27 C, 99 uV at 85 C | calculation |
| First stage's noise held on C2 at release | about 100 uV rms at tt | `.noise` of the schematic in the auto-zero state, divided by the stage gain of 8.8 |
| Noise during the decision | about 42 uV rms at tt | `.noise` of the schematic, 23 nV per root hertz over the chain's 2.1 MHz taken as one pole |

The noise terms add to about 0.14 mV rms. Because all switches open at once, stage 1 carries part of its own gate noise onto C2, which cancels part of the kT/C term, so the sum is an upper estimate. ngspice's devices make no noise in a transient, so no run here shows it. The two `.noise` decks were run outside the project and not kept.

## Runs

All runs are of the schematic (`signoff sim signoff/rutmix.toml trim_comparator`). The bench auto-zeroes at the far code, moves sense and target_tap together by 40 mV as a code change does, and finds the step of X at which `higher` flips by bisection over plus and minus 2 mV, read 300 ns after the step. Two more trials step X by plus and minus 0.3 mV and check that `higher` holds the right level from 300 to 400 ns after the step.

| Corner | Samples, seed | Threshold error | Step errors | Current from `vdd` |
|---|---|---|---|---|
| tt | none | -0.004 mV | 0 | 62.1 uA |
| ss_cold | none | -0.004 mV | 0 | 46.7 uA |
| ss_hot | none | -0.004 mV | 0 | 61.3 uA |
| ff_cold | none | -0.012 mV | 0 | 65.1 uA |
| ff_hot | none | -0.004 mV | 0 | 82.9 uA |
| tt | 20, CI's seed | -0.020 to 0.012 mV, sigma 0.010 | 0 | 59.2 to 62.5 uA |
| tt | 20, seed 7 | -0.035 to 0.012 mV, sigma 0.011 | 0 | 59.2 to 62.9 uA |
| ss_cold | 20, CI's seed | -0.012 to 0.012 mV, sigma 0.008 | 0 | 44.4 to 47.0 uA |
| ff_hot | 20, CI's seed | -0.035 to 0.059 mV, sigma 0.027 | 0 | 78.9 to 83.0 uA |
| tt, inputs 100 mV down from target 0.2 V | 20, CI's seed | -0.043 to 0.035 mV, sigma 0.022 | 0 | 59.2 to 62.5 uA |
| tt, inputs 100 mV up from sense 0.85 V | 20, CI's seed | -0.027 to 0.020 mV, sigma 0.014 | 0 | 59.2 to 62.5 uA |

The bisection resolves 7.8 uV. The current from `vdd_ctrl` is the output inverter's charge alone, under 0.04 uA on average.

A deck outside the project (not kept) ran nine trials of 840 ns at each of the five corners, at sense and target levels of 0.80 V with 0.02 V and of 0.95 V with 0.20 V, with both far_top values and common steps of 40 and 100 mV, after a first trial that overloads the chain with 60 mV. Every one of the eight 0.3 mV decisions was right at every corner, and `higher` made its last change within 41 ns of the step (ss_hot, with the step's 20 ns edge included), against 300 ns allowed.

## First cut: the last stage's offset reached the input

The first cut had three preamplifier stages, all with 40 um pairs, and the same 40 um pair in the last stage. Over 20 samples at tt its threshold spread with 0.041 mV of sigma, worst -0.131 mV.

Cause: the gain from the first stage's gates to the last stage's gates was only about 60, not the 500 that three stages of 8 promised. Each 0.2 pF coupling capacitor passed 0.64 of its stage's output into the 40 um pair behind it, and into the last pair, whose output side carries the Miller capacitance of its high-gain drain, only 0.29 of the difference arrived. The last stage's own mismatch of a few millivolts therefore reached the input as 40 uV of sigma. Neither a common-mode step of 0 in place of 40 mV nor any size of the reset switches from 0.3 to 2 um changed the spread, which ruled those out.

Fix: a fourth preamplifier stage, pairs of half the width in stages 2 to 4, so that each coupling passes 0.78, and a last pair of 4 by 1 um with little Miller capacitance. The gain to the last stage is now 1335 and the sigma 0.010 mV. The mean error also grew with the width of the input switches (in the first cut, -0.03, -0.05 and -0.11 mV over 20 samples for 0.5, 1 and 2 um), so their charge does not divide evenly between the two sides. The input switches are 0.5 um.

## Not done

The comparator is not drawn. It has not been run in the trim loop with the bias cell's target string and the LNA, nor with a supply ramp, and no noisy transient has been run. Its current counts in the power row, which the whole-chip benches measure.
