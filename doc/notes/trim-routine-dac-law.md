# The trim routine read Q1's current from the linear DAC's line

The routine takes Q1's share of the `vdd_lna` current from the sweep, since the rest of that current does not move with the code. It fitted a straight line to the current and scaled its slope by 10/3 + code, the linear DAC's half-units. On the DAC of fixed step ratio that line read Q1's current 28 % high at code 8 at all three locked corners, which would feed the law a wrong 1/gm.

Cause: the routine's model of Q1's current was the linear DAC's and had not followed the circuit.

Fix: `q1_current` fits a fixed current plus one that grows by `DAC_RATIO` a code, by least squares, with `DAC_RATIO` equal to the bias cell's `dac_ratio` (a test reads the schematic and checks it). Against Q1's emitter current, which the dac bench reads in the emitter coil, the estimate is 5.3, 3.4 and 1.0 % low at codes 0, 8 and 15 at tt and at most 6.0 % low at ss_cold. The straight line on the linear DAC was 8.5 to 2.2 % low at tt and 12.6 % at ss_cold's code 0.

The law's weight and target, 1.55 and 23.9 ohm, were fitted on the linear DAC and are not refitted here. With them the rx bench picks codes 9, 14 and 5 at tt, ss_cold and ff_hot, where the linear DAC gave 6, 13 and 3 for about the same currents. At ss_cold the target sits 0.22 of a step above code 14's reading, under the quarter step that the routine's test asks for, so that test case is a listed miss until the law is refitted.

The figures come from the sweeps of `signoff sim signoff/rutmix.toml dac --corner tt,ss_cold,ff_hot` with each DAC in the bias cell and from `signoff sim signoff/rutmix.toml rx --corner tt,ss_cold,ff_hot` with the DAC of fixed step ratio, on the schematics with the mixer core extracted.

The law was refitted afterwards on the locked corners and the crossings of the extracted chain (note 'The trim law left the slow end without margin'), and the ss_cold test case passes with a quarter-step margin again.
