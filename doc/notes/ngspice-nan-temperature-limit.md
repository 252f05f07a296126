# NaN in the HBT temperature limiter

ngspice prints "The temperature limiting function received NaN" once in the stab bench at tt, once in every lo_ft sample, and once in every run of the step and vb_lo_loop benches. The message comes from the step limiter that the VBIC model applies to its thermal node, and ngspice prints it for the first self-heating HBT that loads a non-finite temperature rise, once a process. No figure moves because of it, so the design is unchanged.

## Which device

Copies of the decks from the run folders were run under gdb, with a breakpoint on the limiter, which read the instance name and the temperature rise of every call. The message is printed by XQrf (the RF reference stand-in of the stab deck) in stab and by the bias cell's XQD in lo_ft sample 1, but neither is the cause. Both only happen to be loaded first after the solution has gone non-finite. With XQrf's or XQD's self-heating off, the next HBT in the load order prints it instead.

The non-finite value starts at the LNA's main cascode pair, XQmain1 and XQmain2. In the first Newton iterations of the operating point, their thermal nodes step to a rise of -99 K, then -198 K, then -308 K, which is below absolute zero at 27 C. The model then returns NaN, which spreads through the next solution. The limiter lets the rise move about 100 K an iteration, which is not enough to stop it. When the cascode pair's self-heating is turned off, the Q1 replica (XQR1) in the bias cell makes the same dive. When every thermal node is clamped at -50 K in a copy of the kit's model, other devices swing to +3000 K, and NaN still appears. So it is a property of the Newton search from a zero start with many self-heating HBTs, and not a wrong parameter of one device. The operating point then converges through gmin stepping.

## Effect on the figures

We compared each run with a copy of its deck in which every HBT has self-heating off and a fixed dtemp equal to its own self-heated rise from the original operating point. That copy prints no NaN. Its operating point agrees with the original within 78 nV at every node.

| Figure | With the NaN | Without | Run |
|---|---|---|---|
| stab mu_min | 1.204 | 1.204 | stab at tt |
| stab S21 at 60 GHz, high range | 15.2044 dB | 15.2044 dB | stab at tt |
| lo_ft_dbm | -54.292 dBm | -54.282 dBm | lo_ft at tt, sample 1 |
| LNA gain at 60 GHz, high range | 21.24 dB | 21.24 dB | step at tt, sample 1 |
| LNA gain at 60 GHz, low range | 5.841 dB | 5.841 dB | step at tt, sample 1 |

The twins carry current only in the low range, so the low-range gain was compared with a copy fixed at the low range's own temperatures. The 0.01 dB in lo_ft comes from the thermal time constants that the fixed-temperature copy lacks during the LO's start, not from the NaN, since the operating points agree.

These are schematic figures. The original runs are `signoff sim signoff/rutmix.toml stab --corner tt` and `signoff sim signoff/rutmix.toml lo_ft --corner tt --samples 2` (signoff refuses `--samples 1`) and `signoff sim signoff/rutmix.toml step --corner tt --samples 20`. The vb_lo_loop runs were not compared. The copies, the gdb traces and the clamped model were run outside the project from those run folders and were not kept.
