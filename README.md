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

Every figure below is from the schematic (transistor netlists from xschem, with estimated wire loads, lumped coils and baluns of Q 10), made by `signoff run signoff/rutmix.toml` at the corners tt (1.50 V, 27 C), ss_cold (1.43 V, 0 C) and ff_hot (1.57 V, 85 C). That run came before the mixer core was drawn. The chain now simulates the core's extraction, and a full run on it has not been made yet. The first figures of the drawn core, at tt only, are in `doc/mixer_core_layout.md`. The model does not exist yet.

| Row | Limit | tt | Worst | Where | State |
|---|---|---|---|---|---|
| Conversion gain, high range, trimmed | 12 to 15 dB | 13.46 dB | 10.58 dB | ss_cold | met at tt, pending at ss_cold |
| Gain step between ranges | 12 to 18 dB | 14.36 dB | 13.75 dB | ss_cold | met |
| Input P1dB, low range | at least -20 dBm | -11.87 dBm | -11.87 dBm | tt | met |
| S11, 58 to 62 GHz, both ranges | at most -10 dB | -15.29 dB | -13.18 dB | ss_cold | met |
| LO feedthrough, worst of 20 mismatch samples | at most -40 dBm | -51.51 dBm | -51.51 dBm | tt | met on the schematic |
| Supply power, high range, LO on | at most 70 mW | 46.68 mW | | tt only | met |
| Largest HBT Vce at 1.57 V | at most 1.6 V | | 1.476 V | ff_hot | met |
| LNA stability, least mu | at least 1 | | 1.203 | ff_hot | met |
| Bias start-up error | at most 5 % | 2.62 % | 3.80 % | ff_hot | met |
| Model against transistors | within 1 dB | | | | not built |
| DSB noise figure, an estimate from .noise | stretch, 10 dB | 5.93 dB | 7.36 dB | ss_cold | met (stretch) |
| Mixer gain, RF-pair bases to IF tank (the project's own row) | -4 to 0 dB | -2.10 dB | -2.34 dB | ss_cold | met |
| vb_lo follower phase margin (the project's own row) | at least 45 deg | 60.94 deg | 59.35 deg | ff_hot | met |
| Gain step at code 8, 20 mismatch samples (the project's own row) | 12 to 18 dB | 14.38 dB | 13.28 dB | tt sample 15 | met |

The last two rows come from `signoff sim` runs of their own benches (vb_lo_loop at the three corners, step at tt with 20 samples), not yet from a whole `signoff run`.

The rx bench also prints the block gains at the trimmed code. At tt (code 8) the LNA and RF balun give 21.08 dB from the source's available voltage to the RF-pair bases, the mixer -2.10 dB to the IF tank and the IF buffer -2.51 dB, with 0.46 V peak differential of LO at the quad bases.

What is not met or not built is listed in `signoff/pending`, which `make check` prints at its end.

## Use

```
make sim      # netlists and layout, then the rx bench at typical: trimmed code and gains
make layout   # build/mixer_core.gds from layout/mixer_core.py
make check    # the test command: netlists, layout, pytest, signoff run on every configuration, pending list
```

Two records run outside CI on three cores and write Markdown into `doc/`. `make crossings` runs each block's shortest bench once at the crossings of `records/crossings.toml` and writes `doc/crossings.md`. `make gain_table` runs the rx bench at the locked corners and the crossings, the LNA alone against one factor at a time (`records/lna.toml`) and the first-order estimate of the degenerated stages (`records/stages.toml`), and writes `doc/gain_table.md`. Both tables record misses as they come out, and both targets exit non-zero when a bench cannot run.

`make check` needs the project's `signoff` command on the PATH, with ngspice 45, xschem, Magic, Netgen, KLayout and its Python module (found through `$PYTHON_EXE`), and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run` ends with a verdict line, and only a last line of SIGNOFF PASS is signed off. While rows stay in `signoff/pending`, the run ends SIGNOFF OPEN.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `lna`, `mixer_core`, `if_buffer`, `bias` |
| `spice/` | `passives.spice` (coil and balun models), `rutmix.spice` (the top level) |
| `layout/` | The layout script of `mixer_core` and the script of its picture |
| `benches/` | The benches that `signoff/rutmix.toml` names |
| `rutmix/` | Trim routine, measurements, wrdata reader, netlist walker |
| `tests/` | pytest tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | Configuration, the locked limits and the pending list |
| `records/` | Configurations of the records outside CI: crossings, the LNA alone, the estimate's stages |
| `doc/` | Design review table, notes on each design failure met, and the generated crossings and gain tables |
