# Verilog-A model of the receive chain

`model/rutmix_rx.va` is a continuous-time Verilog-A model of the chain from the 50 ohm RF and LO ports to the 100 ohm IF load. OpenVAF compiles it into `build/rutmix_rx.osdi` (`make model`), and a deck loads it with `pre_osdi` in a `.control` block ahead of the circuit. The `[spice] osdi` key of signoff is not set, since only the model bench's own decks load the model.

## Equations

The RF port is a resistance r_in to ground, pad included. The LNA, its balun and the mixer's input give the differential voltage at the RF-pair bases

    v_rf = lna_limit tanh(lna_gain v_in / lna_limit)

with r_in, lna_gain and lna_limit taken for the range that `gain_hi` selects. The LO port is a resistance r_lo, and the LO buffer's gain lo_gain brings the port voltage to the quad bases, where the quad switches as

    s = tanh(lo_gain v_lo / 2 Vt)

The RF pair's current, commutated by the quad, drives the IF tank

    i_if = mixer_limit tanh(mixer_gm v_rf / mixer_limit) s

The tank is a parallel R, L and C between the two tank nodes, built as two halves to ground so that it has a DC level. The IF buffer is a gain buffer_gain behind an output resistance buffer_r_out, split between if_p and if_n.

## Parameters

Every parameter comes from a block run at the corner and trim code of the bench. No parameter is typed in.

| Parameter | Block run | How it is read |
|---|---|---|
| r_in_high, r_in_low | LNA block: the chip with its LO port on 50 ohm, RF stepped from 50 ohm at 60 GHz, one transient a range | The resistance that gives the pad's 60 GHz voltage at the first step |
| lna_gain_high, lna_gain_low | same | RF-pair bases over the pad at the first step |
| lna_limit_high, lna_limit_low | same | Least-squares fit of the tanh's describing function to the steps compressed by up to 6 dB |
| r_lo, lo_gain | Mixer block: the RF balun's primary driven through 50 ohm, the LNA idle on a coil of the primary's size, the real LO | Port voltage and quad-base swing at 55 GHz |
| mixer_gm | same | Tank over bases at the chain's RF-pair level, divided by the tank's impedance at 5 GHz and by half the switching's fundamental |
| mixer_limit | same | Fit of the stepped conversion against the first step's, drive raised to 1.4 times the LNA's fitted limit, each step's tank extrapolated to where it settles |
| tank_r, tank_l, tank_c | Tank block: S-parameters from the IF tank to the 100 ohm load, chip biased, sources at rest | Parallel RLC fit to the tank's impedance with the buffer loaded, 3 to 7 GHz |
| buffer_gain, buffer_r_out | same | Loaded gain at 5 GHz and the output resistance with the tank's side open |

The LNA block is loaded by the mixer's RF pair and the mixer block by the real tank, IF buffer and load. The blocks are fed only through 50 ohm sources or S-parameter ports, and no ideal source stands between two of the IP's blocks.

## Agreement with the transistors

The `model` bench runs the trim sweep, the block runs at the picked code, the model chain with the rx bench's sources (RF 60 GHz at -40 dBm, LO 55 GHz at 0.632 V EMF, both behind 50 ohm, read over two whole 200 ps records) and the transistor chain of the rx bench at the same code, high range. The transistor figures below are on the schematic LNA, IF buffer and bias and the extracted mixer core, from `signoff sim signoff/rutmix.toml model --corner tt,ss_cold,ff_hot -j 2`.

| Corner | Code | Model (dB) | Transistors (dB) | Error (dB) |
|---|---|---|---|---|
| tt | 6 | 14.07 | 13.96 | 0.10 |
| ss_cold | 13 | 13.42 | 13.27 | 0.15 |
| ff_hot | 3 | 13.78 | 13.74 | 0.05 |

The bench takes about 5 minutes of one core at each corner (5.25 CPU-minutes a corner from `signoff sim signoff/rutmix.toml model --corner ff_cold,ff_hot,tt --samples 0 -j 3` on a shared machine). The row model_agreement holds the error to 1 dB, and the project row model_gain holds the model's own gain to 12 to 15 dB. The planted fault `tests/faults/quarter_tank_resistor.patch` moves the model and the transistors together and fails model_gain_tt, the same row at tt alone.

## Limits of the model

The model's LNA and RF pair are memoryless. The records over the band scale the LNA gain and input resistance by the LNA block's AC response at each RF frequency, and take the LO path and the RF pair as flat. The compression of the LNA is fitted from the source to the RF-pair bases, so the pad's own nonlinearity is in it, while the IF buffer is taken as linear. The model makes no noise and no LO feedthrough.

## Records

`make model_records` runs the model over all 16 codes in both ranges, over the band with the LO fixed and with the LO moved, and through compression in both ranges, at tt, ss_cold and ff_hot. Every code gets its own block runs, so the target takes about 66 minutes on two cores (128 minutes of CPU). It writes the model records document and the CSV data in records/model/, and lists any run that failed.
