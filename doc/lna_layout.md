# LNA layout

The LNA `lna` is drawn by `layout/lna.py`, which runs in KLayout's Python with the drawing helpers that it shares with the mixer core's script (`layout/drawing.py`). It makes each device from the kit's KLayout PCells, places it and draws the wires, vias and pins. Every size comes from the schematic's netlist `build/lna.spice`, so a retune of a resistor or capacitor is one line in `xschem/lna.sch`, and the floorplan moves with the devices' outlines. The unit counts are fixed by the floorplan, and the script stops if the netlist holds other counts. `make layout` writes `build/lna.gds`, which is built and never committed. `signoff/lna.toml` judges it for DRC, LVS and extraction and simulates its extraction in the match bench, and `signoff/rutmix.toml` simulates the same extraction in every bench of the chain. The schematic no longer carries the three 5 fF wire-load estimates at b1, c1 and out.

![lna layout](lna_layout.png)

The picture is made by `make picture` with `layout/picture.py`, and shows the drawn layers and the pin names only.

## Floorplan

The cell is 124.85 um wide and 63.53 um high, 7,932 um2. The device rows and the two bypass capacitors are symmetric about a vertical centre line, and the resistors, the input capacitor and most pins are not.

The middle row holds the stage-1 cascodes, five twin units, the two main cascode units and five twin units, all npn13G2 of two emitters. The twin units' off capacitance therefore sits equally on both sides of Q1's collector node n1. Q1's four single-emitter units sit in a row under the main cascode. Above the main cascode the c1 node is one Metal1 bar over the two collector strips, with its pin stacked on the bar, Rload1 beside it and Ccouple's top plate reached by a short TopMetal1 tab. Q3's eight units sit in a row on Ccouple's upper edge, so that b3 runs straight up from the bottom plate into the base bar, and Q4's eight units sit above Q3. Ccascode (vcas) and Ctwin (twin) flank the second stage above the twin units. Each is reached from its bases on Metal4 through the gap beside the main cascode, and Ccascode also takes Q4's bases from its inner edge.

| Net | Route |
|---|---|
| n1 | Metal3 track under the cascode row, with Metal2 legs from the twelve emitter plates and risers from Q1's collectors |
| c1 | Metal1 bar over the main collectors, pin and TopMetal1 tab to Ccouple in the middle, Rload1 at the left end |
| b1 | Metal1 bar under Q1's base strips, pin right below it, Rfeed1 beside the pin |
| e1 | Metal2 across Q1's emitter plates at their full height, out to the pin on the right |
| twin | Metal1 bars under each half's bases, a Metal4 bridge under the main cascode, Metal4 up the right gap to Ctwin |
| vcas | Metal1 bar under the main bases, Metal4 up the left gap to Ccascode, Q4's base bar into Ccascode's top plate |
| b3, e3, n3 | Ccouple's plate up into Q3's base bar, Metal2 across Q3's emitters down to Rdegen3, Metal3 track between Q3 and Q4 |
| out | Metal1 bar over Q4's collectors, Rload2 above it and the pin beside it |
| vdd_lna | Metal1 and Metal2 spines at both sides from the twin collector bars to a bar along the top, Rload1 along Metal2 to the left spine |
| vss | A Metal1 and Metal2 ring with a ptap1 every 10 um, the capacitors' bottom plates on Metal5 into its sides, Rdegen3 into Ctwin's bottom plate |

The substrate ties sit on the ring only, 12 to 25 um from the centres of the HBT cells. n1 carries a Metal3 label on its track, so that the trim sweep's probe of n1 keeps its name under a layout fault.

## Pins

Every port has a labelled pin on TopMetal2 in the top cell, stacked down to the metal of its net. The coils and the RF balun connect there from the level above.

| Pin | Place | Comes from |
|---|---|---|
| rf, rf_c | left and right of Cin, on its top and bottom plates | antenna pad, base coil |
| b1 | under Q1's base bar | base coil |
| e1 | right of Q1's row | emitter coil |
| c1 | on the main collector bar | stage-1 load coil |
| out | beside Q4's collector bar | RF balun |
| vb_q1, vb_q3 | under Rfeed1 and Rfeed3 | bias cell |
| vcas, twin | under the inner corners of Ccascode and Ctwin | vdd_lna and bias cell |
| vdd_lna | top bar | supply |
| vss | bottom of the ring | ground |

## Results

`make check` ran `signoff run signoff/lna.toml`, which ends in SIGNOFF PASS (folder build/signoff/lna). The kit's DRC deck finds no error, LVS matches, and the planted fault `tests/faults/lna_twin_base_on_vcas.patch` is caught by LVS ("the ports vcas and twin are shorted"). The match bench runs the s11 bench's code on the chip with the extracted LNA, its pad and coils, and the mixer core, IF buffer and bias cell from their schematics.

| Corner | Trim code | S11, high range | S11, low range | lna_s11 (limit -10 dB) |
|---|---|---|---|---|
| tt | 6 | -14.73 dB | -13.40 dB | -13.40 dB |
| ss_cold | 13 | -12.33 dB | -14.11 dB | -12.33 dB |
| ff_hot | 2 | -13.30 dB | -12.19 dB | -12.19 dB |

Magic extracts 187.4 fF of wiring capacitance in the extracted cell (signoff's pex figure in the CI run of 9f6c7fa). The table gives the total on the nodes that set the gain and the match, read from the same extraction (`build/signoff/lna/netlists/lna.spice`), to every other net and to vss alone.

| Net | Total | To vss | Schematic estimate before |
|---|---|---|---|
| c1 | 6.81 fF | 4.01 fF | 5 fF |
| b1 | 5.28 fF | 4.05 fF | 5 fF |
| out | 8.41 fF | 5.94 fF | 5 fF |
| n1 | 28.70 fF | 17.73 fF | none |
| b3 | 11.99 fF | 7.19 fF | none |
| e1 | 6.04 fF | 4.04 fF | none |
| rf_c | 4.79 fF | 3.63 fF | none |

Before the retune, the extracted LNA took the trimmed gain at tt from 13.96 to 16.02 dB and the main cascode's Vce to 1.596 V, because the drawn wiring pulls the stage-1 tank towards the band (note 'The drawn LNA took the trimmed gain over 15 dB'). The stage-1 coil, the shunts, the RF balun and the trim law were then retuned on the extracted chain (notes 'Q3 and Q4 as units took the main cascode over 1.6 V', 'The band tilted by 2.2 dB' and 'The trim law left the slow end without margin'), and the chain's figures on both extracted cells are in the README's results.

Wire resistance is not extracted (parasitics "c"), and current density in the wires was not checked.
