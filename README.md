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
```

## Results

The figures below come from one `signoff run signoff/rutmix.toml` at the corners tt (1.50 V, 27 C), ss_cold (1.43 V, 0 C) and ff_hot (1.57 V, 85 C), and one `signoff run signoff/mixer_core.toml`. The LNA, IF buffer and bias cell are simulated from their xschem schematics, and the mixer core from the extraction of its drawn layout (capacitance only), with lumped coils and baluns of Q 10 around it. signoff's own table labels every row of `signoff/rutmix.toml` "on the schematic", but its run folders hold the extracted mixer core, and its notes name only the other three cells as simulated with no layout. The model's parameters come from block runs on the same netlists. The trim search's rows come from its RTL in Icarus and its routed layout from the stock OpenROAD flow.

| Row | Limit | Worst | Where | tt | Netlist | State |
|---|---|---|---|---|---|---|
| Conversion gain, high range, trimmed | 12 to 15 dB | 13.27 dB | ss_cold | 13.96 dB | extracted core | met |
| Gain step between ranges | 12 to 18 dB | 14.14 dB | ss_cold | 14.65 dB | extracted core | met |
| Input P1dB, low range | at least -20 dBm | -13.53 dBm | ss_cold | -12.70 dBm | extracted core | met |
| S11, 58 to 62 GHz, both ranges | at most -10 dB | -14.71 dB | ss_cold | -16.94 dB | extracted core | met |
| LO feedthrough, worst of 20 mismatch samples, chain | at most -40 dBm | -53.75 dBm | tt sample 9 | | extracted core | met |
| LO feedthrough, worst of 20 mismatch samples, `mixer_core` configuration | at most -40 dBm | -53.75 dBm | tt sample 9 | | extracted core | met |
| Supply power, high range, LO on | at most 70 mW | 41.89 mW | tt only | 41.89 mW | extracted core | met |
| Largest HBT Vce at 1.57 V | at most 1.6 V | 1.504 V | ff_hot | 1.498 V | extracted core | met |
| LNA stability, least mu | at least 1 | 1.203 | ff_hot | 1.204 | schematic | met |
| Bias start-up error | at most 5 % | 3.80 % | ff_hot | 2.62 % | schematic | met |
| Model against transistors, trimmed gain | within 1 dB | 0.15 dB | ss_cold | 0.10 dB | model and extracted core | met |
| Trim search bench, failed checks | 0 | 0 | tt only | 0 | RTL | met |
| Trim search, unknown outputs after reset | 0 | 0 | tt only | 0 | RTL | met |
| Trim search, route violations | 0 | 0 | tt only | 0 | routed | met |
| Trim search, worst setup slack, slow and fast, 5 % derate | at least 0 ns | 3.72 ns | tt only | 3.72 ns | routed | met |
| Trim search, worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.10 ns | tt only | 0.10 ns | routed | met |
| DSB noise figure, an estimate from .noise | stretch, 10 dB | 6.69 dB | ss_cold | 5.95 dB | extracted core | met (stretch) |
| Mixer gain, RF-pair bases to IF tank (the project's own row) | -4 to 0 dB | -2.63 dB | ss_cold | -2.35 dB | extracted core | met |
| vb_lo follower phase margin (the project's own row) | at least 45 deg | 59.28 deg | ff_hot | 60.87 deg | extracted core | met |
| Gain step at code 8, 20 mismatch samples (the project's own row) | 12 to 18 dB | 13.39 dB | tt sample 18 | | extracted core | met |
| Model's own trimmed gain (the project's own row) | 12 to 15 dB | 13.42 dB | ss_cold | 14.07 dB | model | met |

The trim routine picks code 6 at tt, 13 at ss_cold and 3 at ff_hot, none clipped. At tt the LNA and RF balun give 21.83 dB from the source's available voltage to the RF-pair bases, the mixer -2.35 dB to the IF tank and the IF buffer -2.51 dB, with 0.47 V peak differential of LO at the quad bases. The `mixer_core` configuration also passes the kit's DRC with no error and matches its schematic in LVS. Six planted faults are caught: four in circuits (one of them, a quarter-size IF tank resistor, through the model's own gain row), one in the layout and one in the logic.

Three project rows came after that run and were run alone with `signoff sim` on the circuit of this branch, on the schematic with the mixer core extracted. The band rows band_58 and band_62 hold the trimmed gain with the RF at 58 GHz and the LO at 53 GHz, and with the RF at 62 GHz and the LO at 57 GHz, to 12 to 15 dB. They give 12.85 and 14.92 dB at tt, 12.23 and 13.63 dB at ss_cold and 12.70 and 14.83 dB at ff_hot. The row gain_mismatch_worst holds the trimmed gain at 60 GHz in every one of 20 mismatch samples at tt to 12 to 15 dB, and the samples span 13.56 to 15.10 dB, so it is pending. On this circuit the stress bench gives 1.573 V at tt and 1.561 V at ff_hot, above the table's figures, which an earlier circuit gave.

The datasheet (`doc/datasheet.md`) describes the IP as a user meets it, with its plots in `doc/plots/`. The Verilog-A model is described in `doc/model.md` and the trim search's flow in `doc/trim_flow.md`. Records outside CI are kept in `doc/`, each with the command that made it: the crossings of the specification's ranges and the search of its worst combinations (`doc/crossings.md`), the gain table (`doc/gain_table.md`), the trimmed gain over 20 mismatch samples (`doc/trim_mismatch.md`), the gain step over mismatch (`doc/gain_step_mismatch.md`), the model's records (`doc/model_records.md`) and the comparator readings tried for the trim search (`doc/trim_proxies.md`). The design notes in `doc/notes/` keep each design failure met, and `doc/design_review.rst` the review table.

What is not met or not built is listed in `signoff/pending`, which `make check` prints at its end. No row of the specification is in it. The comparator that the on-chip search reads is not built, since no one-bit reading that we tried picks within one code of the routine, so the host runs the routine. Two figures that no row gates stay open after three recorded attempts each. Over the corners and the crossings the trimmed gain spans 12.26 to 14.66 dB, wider than the plan's 1 dB either side of the centre, and over 20 mismatch samples it spreads with about 0.7 dB sigma, so 1 sample at tt and 2 at ss_cold fall outside 12 to 15 dB. The search of the worst combinations in the crossings record, on the circuit of this branch, widens the trimmed gain to 10.74 to 14.70 dB at 60 GHz, 10.26 dB at 58 GHz and 15.79 dB at 62 GHz, and takes the largest Vce to 1.733 V with fast HBTs at 0 C. Those are misses of the specification's gain and Vce rows at conditions inside its ranges that the locked corners do not hold, and they stand in `signoff/pending` as the item worst_combinations.

## Use

```
make sim        # netlists and layout, then the rx bench at typical: trimmed code and gains
make layout     # build/mixer_core.gds from layout/mixer_core.py
make model      # build/rutmix_rx.osdi from model/rutmix_rx.va with OpenVAF
make flow       # the trim search through the stock OpenROAD flow into build/flow
make check      # the test command: netlists, layout, model, pytest, signoff run on every configuration, pending list
make datasheet  # the datasheet's results table and plots, from the last make check and the model records
```

Records too long for CI run outside it, write Markdown into `doc/` and record misses as they come out. Each took between 1 and 70 minutes of wall time here, on two to four cores, except `make crossings`, which took about two hours on three cores of a machine that other runs shared.

| Target | What it runs | Written to |
|---|---|---|
| `make crossings` | each block's shortest bench once at the crossings of `records/crossings.toml`, then the rx, stress and band benches at the locked corners and the worst-combination search of `records/combinations.toml` | `doc/crossings.md` |
| `make gain_table` | the rx bench at the locked corners and the crossings, the LNA alone against one factor at a time (`records/lna.toml`), the first-order estimate of the degenerated stages (`records/stages.toml`) | `doc/gain_table.md` |
| `make trim_mismatch` | the trimmed chain over 20 mismatch samples at tt and ss_cold (`records/trim_mismatch.toml`) | `doc/trim_mismatch.md` |
| `make model_records` | the Verilog-A model over all 16 codes in both ranges, over 58 to 62 GHz with the LO fixed and moved, and its compression, at the locked corners (`records/model.toml`) | `doc/model_records.md`, `records/model/` |
| `make trim_cases` | the trim sweep alone at the locked corners and the crossings, the trim search bench's inputs | `tests/cases/trim/` |
| `make trim_proxies` | readings that a one-bit comparator could take in place of the law, on the trim cases | `doc/trim_proxies.md` |

Two targets serve the design loop and the record's corners rather than a record. `make combinations_gain` runs the gain bench alone (the trim sweep and one high-range transient at 60 GHz) at every condition of the crossings record, RECORD_JOBS at a time, and writes a table of code and gain to `build/records/combinations_gain.md`, so that a retune can be judged in one run. `make combination_corners` regenerates `records/combination_corners.toml`, the search's conditions that the locked corners and the crossings do not already hold.

`make check` needs the project's `signoff` command on the PATH, with ngspice 45, xschem, Magic, Netgen, KLayout and its Python module (found through `$PYTHON_EXE`), OpenVAF, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with a verdict line, and only a last line of SIGNOFF PASS is signed off. Both configurations ended SIGNOFF PASS in the last whole run, since `signoff/pending` held no row of the specification, only the project's own open items. With the project row gain_mismatch_worst pending, `signoff/rutmix.toml` is expected to end SIGNOFF OPEN, and no whole run has been made since it was added. `make datasheet` also needs matplotlib (`pip install ".[plot]"`).

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `lna`, `mixer_core`, `if_buffer`, `bias` |
| `model/` | The Verilog-A model of the chain |
| `rtl/` | The on-chip trim search |
| `flow/` | The trim search's OpenROAD flow script, configuration and constraints |
| `spice/` | `passives.spice` (coil and balun models), `rutmix.spice` (the top level) |
| `layout/` | The layout script of `mixer_core` and the script of its picture |
| `benches/` | The benches that `signoff/rutmix.toml` names |
| `rutmix/` | Trim routine, measurements, the model's parameter fits, wrdata, log and flow report readers, netlist walker, the records' and datasheet's writers |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `records/` | Configurations of the records outside CI, and the model records' data |
| `doc/` | Datasheet with its plots, design review table, notes on each design failure met, the model and flow descriptions, and the records |
