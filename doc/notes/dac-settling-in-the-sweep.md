# The first DAC of fixed step ratio did not settle within the trim sweep's hold

The trim sweep holds each code for 40 ns and reads at its end. In the first schematic of the DAC of fixed step ratio, Q1's current at tt still moved by -1.42, -0.78 and -0.81 % in the last 9 ns of the holds of codes 4, 8 and 12, where trim2 or trim3 rises as the lower bits fall. The dac bench's steps read 1.1087 to 1.1291, against 1.1144 to 1.1250 from DC operating points of the same schematic.

Cause: the waveforms showed three parts.

- Stage B's line carried the gates of 80 by 3 um of devices, and its diode MNB ran at 20 uA, so the line settled with a time constant near 7 ns.
- Turning stage A's devices on and off changes their gate charge. Stage A hung on the NMOS line, which kicked by 6 mV and recovered in about 8 ns, and that line biases every NMOS mirror of the cell.
- The level shifter turned a bit on in 1 ns but off in 4 ns through its 2 uA load. Going from code 7 to code 8 the DAC passed through code 15 for 3 ns, and Q1 carried twice its current and heated.

Attempt: stage B at L = 1.5 um settled in time, but the step from code 3 to 4 read 1.135 in DC, because stage B's devices have fingers of 0.97 to 1.03 um and a short device feels the finger width more. The step's sigma over 20 mismatch samples rose from 0.43 to 0.68 %.

Fix: stage B stays at L = 3 um and its diode runs at twice stage A's current (MPTB twice MPTA, MNB 40 um), which brings its time constant near 4 ns. Stage A has a DAC line of its own (MPDL and MNDL from the core mirror), so its switching no longer reaches the NMOS line. The level shifter's load is 5 uA and its inverter's threshold is low, so a bit turns off in 1 ns. In the last 9 ns of each hold Q1's current then moves by at most 0.29 %, at code 4 at ss_cold, and the dac bench's steps at tt read 1.1143 to 1.1253.

The first cut's figures come from `signoff sim signoff/rutmix.toml dac --corner tt` on the schematic and from its sweep deck run again with the waveform written. The other settling and DC figures come from transient and DC decks of the bias cell with Q1 as its load, run outside the project and not kept.
