# Trim sweep read a reference that had not started

The first trim sweep held each code for 40 ns straight after a 20 ns supply ramp. Codes 0 to 2 read about 1 uA into `vdd_lna` and code 4 read high, so the routine refused the sweep as not rising.

Cause: the bias cell's start-up pull-up is deliberately weak, and the PTAT core with its mirrors took over 100 ns to reach its operating point after the ramp.

Fix: the sweep now waits 400 ns after the ramp before the first code. All 16 codes then rise in even steps of about 0.36 mA in the rx bench at tt (schematic).
