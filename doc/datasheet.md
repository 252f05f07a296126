# Rutmix datasheet

Rutmix is a 60 GHz receive front end on IHP SG13G2 for a radar sensor chip. It takes 58 to 62 GHz from the antenna pad, mixes it with a 55 GHz LO and delivers a 5 GHz IF into 100 ohm differential, with 12 to 15 dB of conversion gain in its high range after trim. A second range, selected by one pin, lowers the gain by about 15 dB for near targets. The block is tiled behind the antenna pad, so the RF input sees the pad and nothing else.

## Block diagram

```
               vdd_lna                                  vdd
                  |                                      |
 rf_in -[pad]-[ lna ]-[ balun_rf ]==>[ mixer_core ]==>[ IF tank ]==>[ if_buffer ]==> if_p, if_n
                         centre tap: vb_rf   ^^ quad bases                          (100 ohm diff)
 lo_in --[ match ]--[ balun_lo ]==>[ mixer_core: LO buffer ]
                      centre tap: vb_lo
 trim[3:0], gain_hi ->[ bias ]-> currents and bias voltages to every block
```

The LNA has two npn13G2 cascode stages. Its first stage is matched to 50 ohm through the pad, and its main cascode shares Q1's current with a twin of five times its size, which `gain_hi` turns off in the high range. A transformer balun turns the LNA's output into a differential drive for the mixer's RF pair, whose bias comes through the balun's centre tap with no tail source. That keeps the mixer's stack inside 1.43 V at 0 C. A second balun drives the LO buffer, which switches a double-balanced quad. The IF tank (a coil, a MIM capacitor and an rppd shunt, Q about 2.6) sets the IF bandwidth, and two emitter followers drive the 100 ohm load. A PTAT reference biases every block, and its 4-bit DAC scales the current of Q1 alone.

## Ports

| Port | Direction | Description |
|---|---|---|
| `rf_in` | in | 58 to 62 GHz from the antenna pad, 50 ohm |
| `lo_in` | in | 55 GHz LO, 0 dBm available from 50 ohm, through an on-chip L-match |
| `if_p`, `if_n` | out | IF into 100 ohm differential, equal DC levels |
| `trim[3:0]` | in | LNA bias trim code at `vdd_ctrl` levels, 8 from reset |
| `gain_hi` | in | 1 selects the high range (far targets), 0 the low range |
| `auto_zero` | in | From the search: the trim comparator stores its input while high |
| `far_top` | in | From the search: the comparator reads the target's tap while high |
| `higher` | out | To the search: the comparator's bit, at `vdd_ctrl` levels |
| `vdd_lna` | supply | LNA collectors, kept apart so that the trim can read the LNA's current |
| `vdd` | supply | Everything else |
| `vdd_ctrl` | supply | The host's logic supply, for the comparator's output stage |
| `vss` | ground | |

## Operating conditions

| Quantity | Range |
|---|---|
| `vdd` and `vdd_lna` | 1.43 to 1.57 V, 1.50 V typical |
| Control level `vdd_ctrl` (host's logic supply) | 1.08 to 1.32 V |
| Temperature | 0 to 85 C |
| RF | 58 to 62 GHz from 50 ohm through a 30 fF pad, at most -10 dBm available |
| LO | 55 GHz, 0 dBm available from 50 ohm |
| IF load | 100 ohm differential |

The largest RF input is the level at which the stress bench holds every HBT's collector-emitter voltage within the specification in both ranges (row `vce_max`). The control pins take CMOS levels of `vdd_ctrl`, and the benches drive them through 1 kohm.

## Trim

At a fixed code the kit's HBT corner moves the LNA's gain at 60 GHz by about 2 dB, and the trim code brings it back. The code follows Q1's chord resistance, the change of its base voltage between two codes over the change of its current, which holds its series resistance and the mean of its 1/gm over the two currents. The chip compares it with a target made by a copy of the DAC's current in a string of rppd and rsil, so both sides scale with the same current and no temperature is needed. Trial codes 9 to 15 are read against code 0 on the whole string, and trial codes 0 to 8 against code 15 on a tap at 0.676 of it. The code is the one that the successive approximation finds from those decisions.

The trim comparator (`xschem/trim_comparator.sch`) reads Q1's base behind a 5.3 kohm rppd and the target or its tap, through 1 pF capacitors whose outer plates stay on the inputs. While `auto_zero` is high a chain of auto-zeroed PMOS stages stores its own offsets with the far code applied, and when the trial code follows, `higher` tells whether Q1's base less the target has risen. Outside a search the comparator rests in auto-zero.

The same decisions come from a DC sweep of the 16 codes with the RF and LO off, in which we read Q1's base and the two target nodes at each code (`python3 -m rutmix.trim SWEEP`). Routine and chip therefore agree by construction, and the trim loop bench shows it on transistors. A host can take the sweep and run the routine only in simulation, because Q1's base and the target nodes have no pins. On silicon only the chip's own search can read them, and the host sees its result on the trim pins and `done`.

The string was sized on the exploration records of the LNA work and then on the trim cases (`make trim_cases`), with both passive crossings among them, as the note 'The trim law on chip' describes. The routine picks code 7 at tt, 11 at ss_cold, 12 at ss_hot, 0 at ff_cold and 2 at ff_hot on the extracted LNA and core. The slowest conditions still miss the gain, and the fastest sit at codes 0 to 2, where Q1 runs below the current that the match was set for. Both ends miss a row, as the limits below say.

### Trim DAC

The DAC multiplies Q1's current by r = 1.1204 a code, so that code 15 carries 5.5 times code 0 in the DAC and 5.3 times in Q1, and the rest of the `vdd_lna` current does not move with the code. Two mirror stages each take two bits. A stage with bits of weight a and b multiplies by (1 + (r^a - 1) b1)(1 + (r^b - 1) b2), built as a main device and three switched ones (the third switched by both bits in series), so every code is r times the one below whatever the process. The trim pins pass level shifters onto `vdd`, so that the drain switches stay in triode and every device of a stage keeps one drain voltage. The ratio and the code-0 current are the parameters `dac_ratio` and `dac_zero` of the bias cell.

Q1's current, the emitter current of its four units, from `signoff sim signoff/rutmix.toml dac` on the schematic LNA with the mixer core extracted, before the LNA was drawn:

| Corner | Least step | Largest step | Code 0 | Code 8 | Code 15 |
|---|---|---|---|---|---|
| tt | 1.1143 | 1.1253 | 1.252 mA | 3.047 mA | 6.587 mA |
| ss_cold | 1.1116 | 1.1252 | 0.992 mA | 2.404 mA | 5.198 mA |
| ff_hot | 1.1144 | 1.1272 | 1.740 mA | 4.273 mA | 9.233 mA |
| tt, 20 mismatch samples | 1.1073 | 1.1390 | 1.057 to 1.548 mA | 2.618 to 3.734 mA | 5.754 to 7.945 mA |

The steps come out a little under r in Q1, because Q1's current falls slightly behind the DAC's at high current, and a little over r where a stage's bits change together (codes 3 to 4, 7 to 8 and 11 to 12). The rows `dac_step_min` and `dac_step_max` hold every step within 1.06 and 1.20 at each corner and over 20 samples.

### On-chip search

`rtl/trim_search.sv` runs the routine's successive approximation on chip, from one comparator bit. It puts out code 8 from reset, and a start pulse begins a search. Each trial first drives the far code, 15 for trial codes 0 to 8 and 0 for trial codes 9 to 15, with `auto_zero` high, so that the comparator stores its input there. `auto_zero` then falls while the far code stays on the pins for two more cycles, and the trial code follows: the bits found so far, a 0 at the bit under test and 1s below it. `far_top` is high over both phases of a trial read against code 15, where the comparator takes the target's tap. At the end of the trial the search keeps the bit when `higher` differs from `far_top`, which is when the reading lies above its target. After the fourth trial the code is held and `done` rises.

| Port | Direction | Description |
|---|---|---|
| `clk` | in | Host clock, 50 MHz |
| `rst_n` | in | Reset, active low: code 8, `done` and `far_top` low, `auto_zero` high. It asserts at once and must be released in step with `clk` |
| `start` | in | One-cycle pulse, synchronous to `clk` |
| `self_trim` | in | High: the search drives the trim pins. Low: the host does. Synchronous to `clk` |
| `host_trim[3:0]` | in | The host's code, on the trim pins while `self_trim` is low |
| `higher` | in | Comparator, high while its input lies above the one stored at the far code, asynchronous |
| `trim[3:0]` | out | The host's code, or the far and trial codes during a search and then the result |
| `auto_zero` | out | High while the comparator stores its input at the far code, and outside a search |
| `far_top` | out | High through a trial read against code 15 |
| `done` | out | High from the end of a search until the next start |

The far phase and the trial phase each last `SETTLE_CYCLES` cycles (20, 400 ns at 50 MHz), with two release cycles between them, so a trial takes 42 cycles and `done` rises 168 cycles (3.36 us) after the start. The count is to be sized from the settling of the loop on transistors. The comparator passes a two-flop synchroniser and is read on the last trial cycle alone, so it must hold its level over the last three cycles of each trial, and any change before them is ignored. A start while a search runs is ignored. A start after `done` begins a new search and drops `done`. The routed block meets timing at the slow and fast corners with a 5 % derate, as described in `doc/trim_flow.md`.

The host and the search share the trim pins. With `self_trim` low the pins follow `host_trim[3:0]`, and a start is ignored. With it high they carry the search's code, which is 8 from reset until a search ends and then its result. One flop samples `self_trim` and selects the pins' source, so they change owner on a clock edge and not between edges. A search whose `self_trim` falls stops, and its code returns to 8 with `done` low. A held result and `done` stay while the host has the pins, and come back with them. In reset the pins carry code 8 whatever `self_trim` is, and the host takes them on the first clock edge after reset.

On transistors the search runs in Icarus inside ngspice, clocked at 50 MHz through a bridge with 0.5 ns edges, and drives the bias cell, the LNA and the comparator from reset through start to `done`, with the RF and LO off. At each of the five corners it finds the routine's code from the bench's own sweep (trim loop bench, rows `trim_loop_code` and `trim_loop_gain`). The comparator's input settles to within 20 uV, a twentieth of the smallest code on the search's path, in at most 382 ns of a far phase and 116 ns of a trial phase over the five corners. The far phase sets the count: a code step moves Q1's current by up to a factor of 5.5, and the bias and Q1's heating take that long to settle, so `SETTLE_CYCLES` stays at 20. The search itself is logic, so the chip benches do not hold its supply current, and the trim flow bench prints its power from the routed layout, 0.156 mW at 50 MHz.

## Results

Every figure below comes from one whole run of each sign-off configuration at the corners tt (1.50 V, 27 C), ss_cold (ss devices, wcs HBT and passives, 1.43 V, 0 C), ss_hot (ss devices, wcs HBT, bcs passives, 1.43 V, 85 C), ff_cold (ff devices, bcs HBT, wcs passives, 1.57 V, 0 C) and ff_hot (ff devices, bcs HBT and passives, 1.57 V, 85 C), made by `.ci/run` on a fresh clone of 3f35e62. The Netlist column gives what was simulated. "Extracted LNA and core" means the IF buffer and bias cell from their schematics and the LNA and mixer core from the extraction of their drawn layouts (capacitance only), with lumped coils and baluns of Q 10. "Schematic" means the schematics alone, "model" the Verilog-A model of the chain, "RTL" the trim search in Icarus and "routed" its layout from the stock OpenROAD flow. The trim comparator is simulated from its schematic in every run. The table is written from the runs' `spec/values.csv` by `python3 -m rutmix.datasheet`.

<!-- results table: written by python3 -m rutmix.datasheet -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist | Run and bench |
|---|---|---|---|---|---|---|---|---|
| Trimmed conversion gain, high range, typical corner (`function_tt`) | at least 12 dB | 14.31 dB |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, rx |
| Trimmed conversion gain, high range, every corner (`function`) | at least 12 dB | 14.31 dB | 12.66 dB | 10.7 dB | 12.01 dB | 13.61 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, rx |
| Conversion gain, high range, after trim, 50 ohm RF to 100 ohm IF (`conv_gain_high`) | at least 12 dB and at most 15 dB | 14.31 dB | 12.66 dB | 10.7 dB | 12.01 dB | 13.61 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, rx |
| Gain step between high and low range, after trim (`gain_step`) | at least 12 dB and at most 18 dB | 14.49 dB | 13.91 dB | 13.54 dB | 15.09 dB | 14.91 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, rx |
| Input 1 dB compression point, low range, after trim (`p1db_low`) | at least -20 dBm | -10.19 dBm | -13.2 dBm | -9.529 dBm | -1.14 dBm | -1.783 dBm | extracted LNA and core | `signoff run signoff/rutmix.toml`, p1db |
| Worst RF input S11 from 58 to 62 GHz, both ranges (`s11`) | at most -10 dB | -15.13 dB | -12.98 dB | -10.94 dB | -9.64 dB | -13.57 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, s11 |
| LO power at the IF output, worst of 20 mismatch samples, before trim (`lo_feedthrough`) | at most -40 dBm | -51.37 dBm, 20 samples |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, lo_ft |
| Supply power, trimmed, high range, LO on (`power`) | at most 70 mW | 41.08 mW |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, rx |
| Largest collector-emitter voltage of any HBT, RF at -10 dBm, LO on (`vce_max`) | at most 1.6 V at vdd 1.57 | 1.409 V | 1.34 V | 1.248 V | 1.565 V | 1.428 V | extracted LNA and core | `signoff run signoff/rutmix.toml`, stress |
| Least Edwards-Sinsky mu of the LNA, 1 to 120 GHz, both ranges (`lna_stability`) | at least 1 | 1.207 | 1.208 | 1.206 | 1.208 | 1.206 | extracted LNA | `signoff run signoff/rutmix.toml`, stab |
| Bias reference after a supply ramp from 0 V, against its operating point (`bias_startup`) | at most 5 % | 2.624 % | 2.005 % | 3.573 % | 2.17 % | 3.799 % | schematic | `signoff run signoff/rutmix.toml`, startup |
| Model against transistors, trimmed conversion gain, high range (`model_agreement`) | at most 1 dB | 0.1163 dB | 0.1383 dB | 0.07692 dB | 0.1339 dB | 0.06824 dB | model, its parameters from the extracted LNA and core | `signoff run signoff/rutmix.toml`, model |
| Failed checks of the trim search's self-checking bench around the model (`trim_bench`) | at most 0 | 0 |  |  |  |  | RTL | `signoff run signoff/rutmix.toml`, trim_rtl |
| Outputs of the trim search that are unknown after reset, in Icarus (`trim_reset`) | at most 0 | 0 |  |  |  |  | RTL | `signoff run signoff/rutmix.toml`, trim_rtl |
| Violations of the routed trim search in the kit's stock OpenROAD flow (`trim_routed`) | at most 0 | 0 |  |  |  |  | routed | `signoff run signoff/rutmix.toml`, trim_flow |
| Worst setup slack of the routed trim search at the slow and fast corners, 5 % derate (`trim_setup`) | at least 0 ns | 3.717 ns |  |  |  |  | routed | `signoff run signoff/rutmix.toml`, trim_flow |
| Worst hold slack of the routed trim search at the slow and fast corners, 5 % derate (`trim_hold`) | at least 0 ns | 0.0952 ns |  |  |  |  | routed | `signoff run signoff/rutmix.toml`, trim_flow |
| DSB noise figure, high range, an estimate from .noise (`nf_dsb`) | stretch, at most 10 dB | 7.286 dB | 8.229 dB | 9.006 dB | 8.298 dB | 7.233 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, noise |
| Mixer gain from the RF-pair bases to the IF tank, high range, as the gain budget carries it (`mixer_gain`) | at least -4 dB and at most 0 dB | -0.4631 dB | -0.9429 dB | -1.162 dB | -0.3475 dB | -0.6144 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, rx |
| Phase margin of the vb_lo follower loop in the bias cell, loaded by the LO balun and LO buffer (`vb_lo_phase_margin`) | at least 45 deg | 60.87 deg | 62.51 deg | 61.44 deg | 61.2 deg | 59.28 deg | extracted LNA and core | `signoff run signoff/rutmix.toml`, vb_lo_loop |
| Gain step between the ranges at code 8, 60 GHz, LNA and RF balun into the RF pair, every one of 20 mismatch samples (`gain_step_mismatch`) | at least 12 dB and at most 18 dB | 13.65 to 15.26 dB, 20 samples |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, step |
| Trimmed conversion gain of the Verilog-A model, high range, with parameters from block runs at the corner (`model_gain`) | at least 12 dB and at most 15 dB | 14.43 dB | 12.8 dB | 10.78 dB | 12.15 dB | 13.68 dB | model, its parameters from the extracted LNA and core | `signoff run signoff/rutmix.toml`, model |
| Trimmed conversion gain of the Verilog-A model, high range, typical corner (`model_gain_tt`) | at least 12 dB and at most 15 dB | 14.43 dB |  |  |  |  | model, its parameters from the extracted LNA and core | `signoff run signoff/rutmix.toml`, model |
| Least ratio of Q1's current from one trim code to the next, over the 16 codes; 1.06 is half of the 1.12 step in log terms, so the trim search stays monotonic with margin (`dac_step_min`) | at least 1.06 | 1.114 | 1.114 | 1.105 | 1.115 | 1.114 | extracted LNA and core | `signoff run signoff/rutmix.toml`, dac |
| Largest ratio of Q1's current from one trim code to the next, over the 16 codes; 1.20 is 1.6 steps of 1.12 in log terms, so no code moves the trim law much further than its neighbours (`dac_step_max`) | at most 1.2 | 1.126 | 1.126 | 1.134 | 1.125 | 1.127 | extracted LNA and core | `signoff run signoff/rutmix.toml`, dac |
| Least step ratio of Q1's current, every one of 20 mismatch samples; the limit is dac_step_min's (`dac_step_min_mismatch`) | at least 1.06 | 1.107, 20 samples |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, dac |
| Largest step ratio of Q1's current, every one of 20 mismatch samples; the limit is dac_step_max's (`dac_step_max_mismatch`) | at most 1.2 | 1.138, 20 samples |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, dac |
| Trimmed conversion gain, high range, RF at 58 GHz with the LO at 53 GHz (`band_58`) | at least 12 dB and at most 15 dB | 13.8 dB | 12.46 dB | 10.89 dB | 11.12 dB | 12.95 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, band |
| Trimmed conversion gain, high range, RF at 62 GHz with the LO at 57 GHz (`band_62`) | at least 12 dB and at most 15 dB | 14.53 dB | 12.46 dB | 10.14 dB | 12.71 dB | 14.06 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, band |
| Trimmed conversion gain, high range, 60 GHz, every one of 20 mismatch samples (`gain_mismatch_worst`) | at least 12 dB and at most 15 dB | 12.4 to 16.61 dB, 20 samples |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, gain |
| Trimmed conversion gain, high range, 60 GHz, typical corner at 0 C and 1.57 V (`gain_typical_cold`) | at least 12 dB and at most 15 dB at temp 0, vdd 1.57 | 14.99 dB |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, gain |
| Trimmed conversion gain, high range, 60 GHz, typical corner at 85 C and 1.43 V (`gain_typical_hot`) | at least 12 dB and at most 15 dB at temp 85, vdd 1.43 | 13.32 dB |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, gain |
| Input-referred decision threshold of the trim comparator after auto-zero, every one of 20 mismatch samples (`comparator_error`) | at least -0.3 mV and at most 0.3 mV | -0.01953 to 0.01172 mV, 20 samples |  |  |  |  | schematic | `signoff run signoff/rutmix.toml`, trim_comparator |
| Code that the search finds on transistors less the routine's code from the same bench's sweep (`trim_loop_code`) | at least -1 and at most 1 | 0 | 0 | 0 | 0 | 0 | extracted LNA and core | `signoff run signoff/rutmix.toml`, trim_loop |
| Conversion gain, high range, 60 GHz, at the code that the search finds on transistors (`trim_loop_gain`) | at least 12 dB and at most 15 dB | 14.31 dB | 12.66 dB | 10.7 dB | 12.01 dB | 13.61 dB | extracted LNA and core | `signoff run signoff/rutmix.toml`, trim_loop |
| Code that the search finds on transistors less the routine's code, typical corner (`trim_loop_code_tt`) | at least -1 and at most 1 | 0 |  |  |  |  | extracted LNA and core | `signoff run signoff/rutmix.toml`, trim_loop |
| Trim comparator's decision error at the trial that decides the routine's code, in codes there, every one of 20 mismatch samples (`trim_sense_codes`) | at least -0.5 and at most 0.5 | -0.08226 to 0.07705, 20 samples | -0.04921 to 0.1051, 20 samples |  |  | -0.1973 to 0.07766, 20 samples | extracted LNA | `signoff run signoff/rutmix.toml`, trim_sense |
| Worst RF input S11 from 58 to 62 GHz, both ranges, with the drawn LNA extracted, its pad and coils (`lna_s11`) | at most -10 dB | -15.13 dB | -12.98 dB | -10.94 dB | -9.64 dB | -13.57 dB | extracted LNA | `signoff run signoff/lna.toml`, match |
| LO power at the IF output, worst of 20 mismatch samples, before trim, with the drawn mixer core extracted (`core_lo_feedthrough`) | at most -40 dBm | -51.38 dBm, 20 samples |  |  |  |  | extracted core | `signoff run signoff/mixer_core.toml`, core |
<!-- end of results table -->

## Curves

The plots are made by `python3 -m rutmix.datasheet` from the same runs and from the model records (`make model_records`). Each says what made it. The model records, and so the plots of gain over the band, against the code and in compression, were made before the LNA was drawn and retuned.

The conversion gain over the band is shown both ways. With the LO fixed at 55 GHz, the band edges land at 3 and 7 GHz on the IF tank's skirts. With the LO moved to keep a 5 GHz IF, the model's gain follows the LNA's response, since the model takes the LO path and the RF pair as flat over the band.

![Conversion gain over the band](plots/gain_band.png)

![Conversion gain against the trim code](plots/gain_codes.png)

![Compression in both ranges](plots/compression.png)

The model's input P1dB in the low range is -10.8, -13.2 and -7.0 dBm at tt, ss_cold and ff_hot (`make model_records`), within 1.9 dB of the transistors' figures in the results table, which are the ones signed off.

![S11 over the band](plots/s11.png)

![LO feedthrough of 20 mismatch samples](plots/lo_feedthrough.png)

![Drawn mixer core](mixer_core_layout.png)

![Drawn LNA](lna_layout.png)

## Limits of this release

At ss_hot the trimmed gain is 10.70 dB, under the specification's 12 dB, and so are the gains at 58 and 62 GHz, the model's own gain and the gain at the on-chip search's code there. At ff_cold S11 reaches -9.64 dB in the low range, over the specification's -10 dB, and the gain at 58 GHz 11.12 dB, since the on-chip law trims that corner to code 0. These are in the results table, and the design note 'The trim has no reach at slow and hot' records 23 attempts at the slow and hot end. Over the 41 conditions of the crossings and the worst-combination search the search on transistors finds the routine's code or one below it, and the gain at its code runs from 10.70 to 15.08 dB, with 10 conditions outside 12 to 15 dB (`make trim_loop_records`, `doc/trim_loop.md`). Under mismatch the trimmed gain at tt runs from 12.40 to 16.61 dB over 20 samples (gain bench), because the two halves of the on-chip law split the typical parts between codes 7 and 10. No row of the specification holds the gain under mismatch. The crossings record, the gain table, the trimmed-gain mismatch record and the curves of the model records were made before the on-chip law, and the model records before the LNA was drawn and retuned. The noise figure is an estimate from .noise, since ngspice has no periodic noise analysis, and the comparator's noise is an estimate from .noise and kT/C, since ngspice's transient is noiseless.
