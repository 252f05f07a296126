# LO reference diode starved

The Vbe share of the `vb_lo` reference came from a diode that carried only 0.8 uA, because the divider took most of its bias. `vdd - vb_lo` then drifted between 206 and 235 mV over the corners against 250 mV.

Fix: the diode's sink was raised to 25 uA and the divider was solved again for zero temperature coefficient. The drop now stays within 248 to 253 mV at every corner and load.

The figures here are schematic figures from DC and supply-ramp decks of the bias cell with stand-in loads, run outside the project and not kept, except the start-up errors, which the startup bench gives.
