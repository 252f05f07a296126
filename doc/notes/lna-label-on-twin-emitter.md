# LNA stage-2 load landed on the cascode emitter node

The first netlist of `lna` connected the stage-2 shunt load `Rload2` between `vdd_lna` and `n1`, the common emitter node of the stage-1 cascode, instead of `out`.

Cause: the lower pin of `Rload2` and the emitter pin of the fifth twin unit were drawn at the same schematic coordinate, so xschem joined the two labels into one net.

Fix: the stage-2 devices were moved clear of the twin row, and the netlist was read line by line against the intended connections. An AC deck of the LNA with a stand-in RF pair, run outside the project, then gave the same gain as the hand-written draft netlist (schematic).
