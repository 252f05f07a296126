# Mixer and IF buffer mirrors ran short

The first mirror ratios gave 3.78 mA in the RF pair against 4.0 mA, and 2.92 mA a side in the IF buffer against 3.0 mA.

Cause: the RF pair runs at a higher current density and base current than its diode reference, and the IF sinks see less drain voltage than their diode.

Fix: the RF reference emitter resistor was raised to 400 ohm, the IF sinks were set at 22 fingers against 2 and the LO tail at 39 against 2. The block bench then read 4.00 mA, 3.06 mA a side and 7.97 mA at tt.

The figures here are schematic figures from a transient block bench of the mixer and IF buffer, with plain current sources standing in for the bias cell. That bench was run outside the project and is not kept.
