# The model rejected gain_hi on its instance

The first model chain run failed with "unknown parameter (gain_hi)" on the line `Nrx rf_in lo_in if_p if_n rx gain_hi=1`.

Cause: OpenVAF makes every Verilog-A parameter a model parameter unless it is declared as an instance parameter, and ngspice then accepts it only on the `.model` line.

Fix: the bench writes gain_hi into the `.model` card with the extracted parameters, one card for each run. The model keeps the range as a parameter, not a pin, since no bench switches the range within a run.
