# Mixer core layout

The mixer core `mixer_core` is drawn by `layout/mixer_core.py`, which runs in KLayout's Python. It makes each device from the kit's KLayout PCells, one at a time in a layout of its own, copies it in as a plain cell, places it and draws the wires, vias and pins. `make layout` writes `build/mixer_core.gds` without KLayout's context cell. The GDS is built and never committed. `signoff/mixer_core.toml` judges it for DRC, LVS and extraction, and simulates the extraction in the chain's loads. `signoff/rutmix.toml` simulates the same extraction in every bench of the chain.

![mixer_core layout](mixer_core_layout.png)

The picture is made by `make picture`, which runs `layout/picture.py` on the built GDS with the kit's layer colours. It shows the drawn layers and the pin names only.

## Floorplan

The core is 58.5 um wide and 70.25 um high, symmetric about a vertical centre line.

The switching quad is one row of six npn13G2 cells of two emitters, in the order dummy, Q1, Q3, Q2, Q4, dummy. Q1 and Q2 share x_p and sit apart, as do Q3 and Q4 on x_n. Q1 and Q4 share out_p and sit mirrored about the centre line, as do Q3 and Q2 on out_n. A gradient along the row then leaves each pair balanced. The quad cells are flipped so that their bases face the LO buffer above. The dummies have every terminal on vss, and the matcher drops them.

The RF pair (QRFP left, QRFN right) sits below the quad, and the LO buffer (QLOP left, QLON right) above it, each pair mirrored about the centre line. MTAIL spans the centre line above the LO buffer, with MREF beside it and one gate bar along the top of both. QREF, RREF and RSER sit on the centre line below the RF pair.

| Net | Route |
|---|---|
| lob_p, lob_n | LO buffer collector down to a Metal3 track over its half of the quad, Metal2 up from each base |
| out_p, out_n | Metal2 down from each quad collector to two Metal3 tracks that span all four devices |
| x_p, x_n | Metal2 legs down from each quad emitter plate and up from the RF pair's collector to one Metal3 track each, below the out tracks |
| tail | Metal2 legs up from the LO buffer's emitter plates into a Metal2 band over MTAIL's drains |
| vss | Metal1 and Metal2 spines at both sides, a bar along the bottom and a band over MTAIL's sources, with ptap1 ties along them |

The RF and LO paths of the left and right halves are mirror images, with the same lengths and neighbours. Three things are not. The x tracks cross between the halves, so x_p runs 1.5 um above x_n. The out_n pin sits at the left end of its track and the out_p pin at the right end. MREF, RSER and RREF sit to one side of the centre line.

## Pins

Every port has a labelled pin on TopMetal2, stacked down to the metal of its net. Coils, baluns, the IF tank and the centre-tap capacitor connect there from the level above. The 1 pF centre-tap capacitor CTAP was moved out of the core into `spice/rutmix.spice`, where it sits beside the RF balun as a kit MIM.

| Pin | Place | Comes from |
|---|---|---|
| rf_p, rf_n | under the RF pair's bases | RF balun |
| e_p, e_n | outside the RF pair, level with its emitters | degeneration coils |
| lo_p, lo_n | outside the LO buffer | LO balun |
| lob_p, lob_n | ends of the LO tracks | LO coils and resistors |
| out_p, out_n | ends of the out tracks, out_n left and out_p right | IF tank and IF buffer |
| i_lo | right end of the gate bar | bias cell |
| i_rf, vb_rf | beside RSER | bias cell, RF balun centre tap |
| vss | bottom bar | ground |
| vdd | a TopMetal2 strap along the top | no device of the core, a feed for the loads above it |

## Results

`signoff run signoff/mixer_core.toml -j 2` ends in SIGNOFF PASS. The kit's DRC deck finds no error, the match passes with both dummies dropped, and the core's one row holds.

| Figure | Value | Limit |
|---|---|---|
| LO power at the IF output, worst of 20 mismatch samples at tt (core_lo_feedthrough) | -54.15 dBm at sample 5, the best -87.94 dBm | at most -40 dBm |
| Area | 4,110 um2 | |
| Wiring capacitance that Magic extracts | 148.6 fF | |

The chain's benches below ran before the LNA's corner rework, with the first cut's LNA and trim law, so they compare the core's two views and not today's chain, whose figures are in the README. They ran at tt, without mismatch, on the schematic of the core and on its extraction, and came from `signoff sim signoff/rutmix.toml BENCH --corner tt`, with `--samples 0` for lo_ft and with `--schematic` for the schematic figures. Their output folders are build/signoff/layout_lo_ft, layout_lo_ft_sch, layout_rx and layout_rx_sch. The schematic no longer carries wire-load estimates, which it dropped when the layout came in.

| Figure | Schematic | Extracted |
|---|---|---|
| LO feedthrough, lo_ft_dbm | -113.3 dBm | -83.78 dBm |
| Trimmed conversion gain, high range, gain_high_db | 13.48 dB | 13.05 dB |
| Mixer gain, RF-pair bases to IF tank, high range | -2.09 dB | -2.68 dB |
| LNA and RF balun gain, high range | 21.08 dB | 21.25 dB |
| LO swing at the quad bases, peak differential | 0.460 V | 0.467 V |
| Largest HBT Vce at ff_hot, 1.57 V (stress bench, `--corner ff_hot`, folders layout_stress and layout_stress_sch) | 1.477 V | 1.479 V |

The benches p1db, s11 and noise also ran on the extraction at tt (folders layout_p1db, layout_s11 and layout_noise) and gave -11.86 dBm of low-range input P1dB, -15.29 dB of S11 and 6.03 dB of DSB noise figure, each within its limit.

The drawn core loses 0.6 dB of mixer gain to the capacitance on its emitters and x nodes, which the design note 'The drawn core lost conversion gain' explains. Without mismatch its LO feedthrough is 30 dB worse than the schematic's but stays far below the mismatch figure above. We have not traced which part of the drawing sets it. The halves differ where the pins of out_p and out_n sit at opposite ends of their tracks and where x_p runs above x_n. The other corners of the chain have not been run on the extraction yet.
