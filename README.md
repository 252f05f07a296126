# Rutmix

Rutmix is a 60 GHz receive front end on IHP SG13G2 for a radar sensor chip. It takes 58 to 62 GHz from the antenna pad, mixes it with a 55 GHz LO and delivers a 5 GHz IF into 100 ohm differential, with at least 12 dB of trimmed conversion gain.

The chain is a two-stage npn13G2 cascode LNA, a transformer balun, a double-balanced Gilbert mixer, a differential LO buffer fed by a second balun, and an emitter-follower IF buffer. The baluns let both RF and LO arrive single-ended and still drive a true double-balanced quad. The mixer's RF pair takes its bias through the RF balun's centre tap and has no tail, which keeps the stack inside 1.43 V at 0 C.

```
               vdd_lna                                  vdd
                  |                                      |
 rf_in -[pad]-[ lna ]-[ balun_rf ]==>[ mixer_core ]==>[ IF tank ]==>[ if_buffer ]==> if_p, if_n
                         centre tap: vb_rf   ^^ quad bases                          (100 ohm diff)
 lo_in --[ match ]--[ balun_lo ]==>[ mixer_core: LO buffer ]
                      centre tap: vb_lo
 trim[3:0], gain_hi ->[ bias ]-> currents and bias voltages to every block
 Q1's base, target ->[ trim_comparator ]-> higher -> trim search (logic) -> trim[3:0], auto_zero, far_top
```

## Results

The figures below come from one `make check` (`signoff run` of `signoff/rutmix.toml`, `signoff/lna.toml` and `signoff/mixer_core.toml`), run by `.ci/run` on a fresh clone of 3f35e62, at the five corners tt (1.50 V, 27 C), ss_cold (ss devices, wcs HBT and passives, 1.43 V, 0 C), ss_hot (ss devices, wcs HBT, bcs passives, 1.43 V, 85 C), ff_cold (ff devices, bcs HBT, wcs passives, 1.57 V, 0 C) and ff_hot (ff devices, bcs HBT and passives, 1.57 V, 85 C). The LNA and the mixer core are simulated from the extraction of their drawn layouts (capacitance only), and the IF buffer and bias cell from their xschem schematics, with lumped coils and baluns of Q 10 around them. signoff's own table labels the rows of `signoff/rutmix.toml` "on the schematic", but its run folders hold both extracted cells, and its notes name only the IF buffer and the bias cell as simulated with no layout. The model's parameters come from block runs on the same netlists. The trim search's rows come from its RTL in Icarus and its routed layout from the stock OpenROAD flow, and the loop's rows from the search in Icarus inside ngspice on the bias cell, the extracted LNA and the comparator. The trim comparator is simulated from its schematic.

| Row | Limit | Worst | Where | tt | Netlist | State |
|---|---|---|---|---|---|---|
| Conversion gain, high range, trimmed | 12 to 15 dB | 10.70 dB | ss_hot | 14.31 dB | extracted LNA and core | open, listed |
| Gain step between ranges | 12 to 18 dB | 13.54 dB | ss_hot | 14.49 dB | extracted LNA and core | met |
| Input P1dB, low range | at least -20 dBm | -13.20 dBm | ss_cold | -10.19 dBm | extracted LNA and core | met |
| S11, 58 to 62 GHz, both ranges | at most -10 dB | -9.64 dB | ff_cold | -15.13 dB | extracted LNA and core | open, listed |
| S11 of the drawn LNA's own configuration (`lna_s11`) | at most -10 dB | -9.64 dB | ff_cold | -15.13 dB | extracted LNA | open, listed |
| LO feedthrough, worst of 20 mismatch samples, chain | at most -40 dBm | -51.37 dBm | tt sample 16 | | extracted LNA and core | met |
| LO feedthrough, worst of 20 mismatch samples, `mixer_core` configuration | at most -40 dBm | -51.38 dBm | tt sample 16 | | extracted core | met |
| Supply power, high range, LO on, trim comparator included | at most 70 mW | 41.08 mW | tt only | 41.08 mW | extracted LNA and core | met |
| Largest HBT Vce at 1.57 V | at most 1.6 V | 1.565 V | ff_cold | 1.409 V | extracted LNA and core | met |
| LNA stability, least mu | at least 1 | 1.206 | ss_hot | 1.207 | extracted LNA | met |
| Bias start-up error | at most 5 % | 3.80 % | ff_hot | 2.62 % | schematic | met |
| Model against transistors, trimmed gain | within 1 dB | 0.14 dB | ss_cold | 0.12 dB | model and extracted LNA and core | met |
| Trim search bench, failed checks | 0 | 0 | tt only | 0 | RTL | met |
| Trim search, unknown outputs after reset | 0 | 0 | tt only | 0 | RTL | met |
| Trim search, route violations | 0 | 0 | tt only | 0 | routed | met |
| Trim search, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 3.72 ns | tt only | 3.72 ns | routed | met |
| Trim search, worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.095 ns | tt only | 0.095 ns | routed | met |
| DSB noise figure, an estimate from .noise | stretch, 10 dB | 9.01 dB | ss_hot | 7.29 dB | extracted LNA and core | met (stretch) |
| Mixer gain, RF-pair bases to IF tank (the project's own row) | -4 to 0 dB | -0.35 dB | ff_cold | -0.46 dB | extracted LNA and core | met |
| vb_lo follower phase margin (the project's own row) | at least 45 deg | 59.28 deg | ff_hot | 60.87 deg | extracted LNA and core | met |
| Gain step at code 8, 20 mismatch samples (the project's own row) | 12 to 18 dB | 13.65 dB | tt sample 10 | | extracted LNA and core | met |
| Model's own trimmed gain (the project's own row) | 12 to 15 dB | 10.78 dB | ss_hot | 14.43 dB | model | open, listed |
| Model's own trimmed gain at tt, the tank fault's row (the project's own row) | 12 to 15 dB | 14.43 dB | tt only | 14.43 dB | model | met |
| Trimmed gain at 58 GHz, LO at 53 GHz (the project's own row) | 12 to 15 dB | 10.89 dB | ss_hot | 13.80 dB | extracted LNA and core | open, listed (ss_hot and ff_cold) |
| Trimmed gain at 62 GHz, LO at 57 GHz (the project's own row) | 12 to 15 dB | 10.14 dB | ss_hot | 14.53 dB | extracted LNA and core | open, listed |
| Trim DAC, least and largest step of Q1's current (the project's own rows) | 1.06 to 1.20 | 1.105 to 1.136 | ss_hot | 1.114 to 1.126 | extracted LNA and core | met |
| Trim DAC steps, 20 mismatch samples (the project's own rows) | 1.06 to 1.20 | 1.107 to 1.138 | tt | | extracted LNA and core | met |
| Trimmed gain, 20 mismatch samples at tt (the project's own row) | 12 to 15 dB | 12.40 to 16.61 dB | tt samples 16 and 3 | | extracted LNA and core | open, 5 of 20 over 15 dB |
| Trimmed gain, typical corner at 0 C and 1.57 V (the project's own row) | 12 to 15 dB | 14.99 dB | tt only | | extracted LNA and core | met |
| Trimmed gain, typical corner at 85 C and 1.43 V (the project's own row) | 12 to 15 dB | 13.32 dB | tt only | | extracted LNA and core | met |
| Trim comparator's threshold error, 20 mismatch samples (the project's own row) | within 0.3 mV | 0.020 mV | tt sample 20 | | schematic | met |
| Trim comparator's decision error in codes at the deciding trial, 20 samples at tt, ss_cold and ff_hot (the project's own row) | within 0.5 code | 0.20 code | ff_hot | | extracted LNA | met |
| On-chip search's code less the routine's, on transistors (the project's own rows) | within 1 code | 0 | every corner | 0 | extracted LNA and core | met |
| Gain at the on-chip search's code (the project's own row) | 12 to 15 dB | 10.70 dB | ss_hot | 14.31 dB | extracted LNA and core | open, listed |

The trim law is the one that the chip decides, Q1's chord resistance to a far code against a copy of the DAC's current in a kit-resistor string (note 'The trim law on chip'). The routine and the on-chip search pick code 7 at tt, 11 at ss_cold, 12 at ss_hot, 0 at ff_cold and 2 at ff_hot, and the search on transistors finds the routine's code at every corner. At tt the LNA and RF balun give 20.3 dB from the source's available voltage to the RF-pair bases, the mixer -0.46 dB to the IF tank and the IF buffer -2.51 dB. The `lna` and `mixer_core` configurations pass the kit's DRC with no error and match their schematics in LVS. Nine planted faults are caught: six in circuits (one of them, a quarter-size IF tank resistor, through the model's own gain row at tt, one a mis-sized DAC device and one the trim comparator's target select swapped), two in the layouts and one in the logic.

The DSB noise figure estimate runs from 7.23 dB at ff_hot to 9.01 dB at ss_hot. The trim comparator's sense tap, 5.3 kohm on Q1's base, adds 0.07 dB of it at tt and ff_cold and lowers S11 by 1.0 to 1.5 dB (one run of the noise and s11 benches at each with the tap open, in a copy). At the three first corners it ran from 5.57 to 6.69 dB before the LNA was retuned on its extraction and from 7.14 to 7.90 dB after, and the stage-1 shunt's move from 1.42 kohm to 236 ohm accounts for 0.86 dB of the rise at tt: with the 1.42 kohm shunt alone put back, the noise bench gives 6.58 dB against 7.44 dB at the same code (`signoff sim signoff/rutmix.toml noise --corner tt`, in a copy). The lower shunt adds its own noise at c1, 0.3 dB of the LNA's noise figure, and lowers the LNA's gain, so the mixer's and IF buffer's noise counts for more.

The datasheet (`doc/datasheet.md`) describes the IP as a user meets it, with its plots in `doc/plots/`. The drawn LNA is described in `doc/lna_layout.md` and the mixer core in `doc/mixer_core_layout.md`, the Verilog-A model in `doc/model.md` and the trim search's flow in `doc/trim_flow.md`. Records outside CI are kept in `doc/`, each with the command that made it: the crossings of the specification's ranges with the search of the worst combinations (`doc/crossings.md`), the gain table (`doc/gain_table.md`), the trimmed gain over 20 mismatch samples (`doc/trim_mismatch.md`), the trim search on transistors at every condition of the worst-combination search and over mismatch (`doc/trim_loop.md`), the gain step over mismatch (`doc/gain_step_mismatch.md`), the model's records (`doc/model_records.md`) and the comparator readings tried for the host's law (`doc/trim_proxies.md`). The model's records were made before the LNA was drawn and retuned and have not been made again. The crossings record, the gain table and the trimmed gain over mismatch were made with the host's law and have not been made again with the on-chip law. The design notes in `doc/notes/` keep each design failure met, and `doc/design_review.rst` the review table.

What is not met or not built is listed in `signoff/pending`, which `make check` prints at its end. `signoff/mixer_core.toml` ends SIGNOFF PASS. `signoff/lna.toml` ends SIGNOFF OPEN on lna_s11 at ff_cold. `signoff/rutmix.toml` ends SIGNOFF OPEN on the specification's rows conv_gain_high and function at ss_hot (10.70 dB against at least 12 dB) and s11 at ff_cold (-9.64 dB against at most -10 dB), and on the project rows model_gain, band_58 and band_62 at ss_hot, band_58 at ff_cold (11.12 dB), trim_loop_gain at ss_hot and gain_mismatch_worst at tt. The trim has no reach at the slow and hot corner, and the match at the fast and cold corner needs more of Q1's current than the law leaves it there. Twenty-three recorded attempts at the circuit followed, and the design note 'The trim has no reach at slow and hot' gives them and the analysis that bounds them. The on-chip law keeps less margin than the host law it replaced: it trims ff_cold two codes lower, where the 58 GHz gain misses, and under mismatch its two halves split the typical parts between codes 7 and 10, so 5 of 20 samples at tt lie over 15 dB (note 'The trim law on chip').

## Use

```
make sim        # netlists and layout, then the rx bench at typical: trimmed code and gains
make layout     # build/mixer_core.gds and build/lna.gds from their scripts in layout/
make model      # build/rutmix_rx.osdi from model/rutmix_rx.va with OpenVAF
make flow       # the trim search through the stock OpenROAD flow into build/flow
make check      # the test command: netlists, layout, model, pytest, signoff run on every configuration side by side, pending list
make datasheet  # the datasheet's results table and plots, from the last make check and the model records
```

Records too long for CI run outside it, write Markdown into `doc/` and record misses as they come out. Each took between 1 and 70 minutes of wall time here, on two to four cores.

| Target | What it runs | Written to |
|---|---|---|
| `make crossings` | each block's shortest bench once at the crossings of `records/crossings.toml`, then the rx, stress and band benches at the locked corners and the worst-combination search of `records/combinations.toml` | `doc/crossings.md` |
| `make gain_table` | at the locked corners and with ss_hot's five factors moved one at a time from tt and back from ss_hot (`records/lna.toml`): the trim sweep, the LNA's AC gain at every code, and the rx bench's high-range transient at the trimmed code and at code 6; the LNA alone over the band at the trimmed code; the first-order estimate of the degenerated stages (`records/stages.toml`) | `doc/gain_table.md` |
| `make trim_mismatch` | the trimmed chain over 20 mismatch samples at tt, ss_cold and ss_hot (`records/trim_mismatch.toml`) | `doc/trim_mismatch.md` |
| `make trim_loop_records` | the trim_loop bench (the trim sweep, the search in Icarus on transistors, and the chain at the search's code) at every condition of the worst-combination search, which holds the locked corners and the crossings, and over 20 mismatch samples at tt and ss_cold (`records/trim_loop.toml`) | `doc/trim_loop.md` |
| `make model_records` | the Verilog-A model over all 16 codes in both ranges, over 58 to 62 GHz with the LO fixed and moved, and its compression, at the locked corners (`records/model.toml`) | `doc/model_records.md`, `records/model/` |
| `make trim_cases` | the trim sweep alone at the locked corners and the crossings, the trim search bench's inputs | `tests/cases/trim/` |
| `make trim_loop_records` | the trim loop on transistors at the crossings, the worst combinations and 20 mismatch samples at tt and ss_cold | `doc/trim_loop.md` |
| `make trim_proxies` | readings that a one-bit comparator could take in place of the host's earlier law, on the trim cases | `doc/trim_proxies.md` |

Two targets serve the design loop and the record's corners rather than a record. `make combinations_gain` runs the gain bench alone (the trim sweep and one high-range transient at 60 GHz) at every condition of the crossings record, RECORD_JOBS at a time, and writes a table of code and gain to `build/records/combinations_gain.md`, so that a retune can be judged in one run. `make combination_corners` regenerates `records/combination_corners.toml`, the search's conditions that the locked corners and the crossings do not already hold. `make gain_table_record` writes the gain table again from the run folders of the last `make gain_table`, and `make trim_loop_record` the trim loop record from those of the last `make trim_loop_records`.

`make check` needs the project's `signoff` command on the PATH, with ngspice 45, xschem, Magic, Netgen, KLayout and its Python module (found through `$PYTHON_EXE`), OpenVAF, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with a verdict line, and only a last line of SIGNOFF PASS is signed off. A configuration ends SIGNOFF OPEN while a row of it stands in `signoff/pending`. `make datasheet` also needs matplotlib (`pip install ".[plot]"`).

## CI budget

`.ci/run` runs `make check` on 8 cores, and it must end within 30 minutes. After the build and pytest, `make check` runs the three configurations side by side, each into its own log, which it prints whole when that run ends: `signoff/rutmix.toml` with `-j 8`, and `signoff/mixer_core.toml` with `-j 3` and `signoff/lna.toml` with `-j 2` at niceness 10, so that they mostly take the cores that the first leaves idle. The long path is in `signoff/rutmix.toml`. Its faults group starts once its other checks have ended, and each of its six planted faults gets one of the 8 cores. The quarter_tank_resistor fault aims at the project row model_gain_tt, so it reruns the model bench at tt alone.

We budget the CPU-minutes of each bench and corner, faults included, and hold their sum under 200, which is 25 minutes on 8 cores when packed. Each measured figure below is the user and system time of one `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1` on this tree, or of `--samples 2` for a bench whose rows are all mismatch rows, halved for one sample. In these runs the LNA and the mixer core are extracted from their layouts (capacitance only) and the IF buffer and the bias cell are simulated from their schematics. The machine was shared with other work during the runs, at a load of 5 to 7 on its 8 cores, and the same model bench took 322 s of CPU at a load of 3 and 361 to 386 s at a load of 5 to 7, so the measured figures may be up to a fifth above those of an idle machine. A figure marked (e) is an estimate: a bench not run at ss_hot takes its tt figure, a dac sample takes the nominal tt run's figure, each of ss_cold, ff_cold and ff_hot takes the larger of tt and ss_hot, a fault costs the runs of its row and about half a minute for its build, copy and extraction, and the build, trim_flow and the layout faults are rough figures that were not measured here. The drawn checks are one `signoff run CONFIG --only drc,lvs,pex,lef -j 1`.

Benches of `signoff/rutmix.toml` at each corner, in CPU-minutes:

| Bench | Rows | tt | ss_hot | ss_cold, ff_cold, ff_hot, each | Five corners |
|---|---|---|---|---|---|
| rx | function, function_tt, conv_gain_high, gain_step, power, mixer_gain | 1.98 | 1.98 (e) | 1.98 (e) | 9.9 |
| p1db | p1db_low | 3.24 | 2.86 | 3.24 (e) | 15.8 |
| s11 | s11 | 0.92 | 0.92 (e) | 0.92 (e) | 4.6 |
| stress | vce_max | 2.15 | 2.15 (e) | 2.15 (e) | 10.8 |
| stab | lna_stability | 0.09 | 0.09 (e) | 0.09 (e) | 0.5 |
| startup | bias_startup | 0.41 | 0.41 (e) | 0.41 (e) | 2.0 |
| noise | nf_dsb (stretch) | 1.47 | 1.47 (e) | 1.47 (e) | 7.3 |
| vb_lo_loop | vb_lo_phase_margin | 0.16 | 0.16 (e) | 0.16 (e) | 0.8 |
| model | model_agreement, model_gain, model_gain_tt (tt alone) | 5.25 | 5.25 (e) | 5.25 (e) | 26.3 |
| dac | dac_step_min, dac_step_max | 0.76 | 0.76 (e) | 0.76 (e) | 3.8 |
| band | band_58, band_62 | 2.93 | 2.93 (e) | 2.93 (e) | 14.7 |
| gain | gain_typical_cold, gain_typical_hot (tt alone, two conditions) | 2.46 (e) | | | 2.5 |
| trim_loop | trim_loop_code, trim_loop_gain | 2.40 | 2.40 (e) | 2.40 (e) | 12.0 |
| | | | | | 111.0 |

Mismatch samples, all at tt:

| Bench | Rows | One sample | 20 samples |
|---|---|---|---|
| gain | gain_mismatch_worst | 1.23 | 24.6 |
| dac | dac_step_min_mismatch, dac_step_max_mismatch | 0.76 (e) | 15.2 |
| lo_ft | lo_feedthrough | 0.77 | 15.4 |
| step | gain_step_mismatch | 0.09 | 1.8 |
| trim_comparator | comparator_error | 0.18 | 3.7 |
| | | | 60.7 |

Mismatch samples at three corners:

| Bench | Rows | One sample | 20 samples at tt, ss_cold and ff_hot |
|---|---|---|---|
| trim_sense | trim_sense_codes | 0.18 | 11.0 |

Planted faults of `signoff/rutmix.toml`, each rerunning its row at every corner of that row:

| Fault | Fails | Reruns | CPU-minutes |
|---|---|---|---|
| swap_lo_quad | spec:function_tt | rx at tt | 2.5 (e) |
| open_startup | spec:bias_startup | startup at five corners | 2.3 (e) |
| short_lo_zero_resistor | spec:vb_lo_phase_margin | vb_lo_loop at five corners | 1.1 (e) |
| trim_keep_bit_on_low | spec:trim_bench | trim_rtl | 0.2 (e) |
| quarter_tank_resistor | spec:model_gain_tt | model at tt | 5.8 (e) |
| dac_bit3_weight | spec:dac_step_min | dac at five corners | 4.1 (e) |
| comparator_target_select_swapped | spec:trim_loop_code_tt | trim_loop at tt | 2.9 (e) |
| | | | 18.9 |

The rest:

| Part | What runs | CPU-minutes |
|---|---|---|
| trim_rtl | Icarus, once | 0.09 |
| trim_flow | the stock OpenROAD flow, once (about 2 minutes on 2 cores) | 4.0 (e) |
| `signoff/lna.toml` | DRC, LVS and extraction (0.63), match at five corners (0.64 at tt), the lna_twin_base_on_vcas fault through LVS (0.7 (e)) | 4.5 (e) |
| `signoff/mixer_core.toml` | DRC, LVS and extraction (0.60), core over 20 samples at tt (0.76 each), the swap_quad_slots fault through LVS (0.7 (e)) | 16.5 (e) |
| Build and pytest | `make netlists layout model`, `python3 -m pytest -q tests` | 1.5 (e) |

The model bench's figures come from one `signoff sim signoff/rutmix.toml model --corner ff_cold,ff_hot,tt --samples 0 -j 3`, a third of its user and system time each. Its LNA block reads the small-signal gain from the first of its stepped levels again, which costs about 2 CPU-minutes a corner over the AC reference that was tried first, because that reference read up to 2 dB under the settled steps in the low range at ff_cold and ff_hot. The sum is 228.2 CPU-minutes, over the 200 aimed at. The trim loop's, the comparator's and the trim sense bench's figures were measured at a load of 5 to 12, and the trim sweep, which every trimmed bench runs, now takes 45 s at tt against the 62 s of the sweep with which the older figures were measured. The time is set by a path rather than by the sum. `.ci/run` on a fresh clone of 3f35e62 with an empty HOME took 21 min 42 s, with the spec group of `signoff/rutmix.toml` at 17.9 minutes and its faults group at 3.6 minutes. The run before it, on 38d282f, took 28 min 57 s (spec group 21.2 minutes, faults 7.5 minutes) and failed on a comparator fault that was then replaced. The runs of the issue before took 23 to 32 minutes, so the run sits near the 30-minute aim and not safely under it.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `lna`, `mixer_core`, `if_buffer`, `bias`, `trim_comparator` |
| `model/` | The Verilog-A model of the chain |
| `rtl/` | The on-chip trim search, which the trim loop bench runs in Icarus inside ngspice |
| `flow/` | The trim search's OpenROAD flow script, configuration and constraints |
| `spice/` | `passives.spice` (coil and balun models), `rutmix.spice` (the top level) |
| `layout/` | The layout scripts of `mixer_core` and `lna`, their shared drawing helpers and the script of their pictures |
| `benches/` | The benches that `signoff/rutmix.toml` names |
| `rutmix/` | Trim routine, measurements, the model's parameter fits, wrdata, log and flow report readers, netlist walker, the records' and datasheet's writers |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `records/` | Configurations of the records outside CI, and the model records' data |
| `doc/` | Datasheet with its plots, design review table, notes on each design failure met, the model and flow descriptions, and the records |
