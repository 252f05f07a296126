# Trim search flow

The on-chip trim search goes through the kit's stock OpenROAD flow on ihp-sg13g2, unchanged, with our configuration, constraints and three small hook scripts in flow/. `flow/trim_search.sh [FOLDER]` runs it from a fresh start into a work folder, build/flow by default, which `make flow` also uses. In CI the `trim_flow` bench runs the same script in its own run folder and prints the route violations, the worst setup and hold slack and the larger of the two corners' total power of the routed block. The locked rows trim_routed, trim_setup and trim_hold judge the violations and slacks, and no row judges the power. The script takes NUM_CORES from the environment, or what `nproc` gives.

## Constraints

The block runs on the host's 50 MHz clock `clk` (20 ns). Every delay and load below is in flow/trim_search.sdc. Port delays count from the registers' mean clock arrival once the clock tree is built, through `at_mean_arrival` from the sign-off command's SDC helper, so the flow reads the SDC a second time after clock tree synthesis.

| Port | Direction | Timing | Constraint |
|---|---|---|---|
| `clk` | in | clock | 20 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold |
| `start` | in | synchronous to `clk` | input delay 0 to 4 ns |
| `self_trim` | in | synchronous to `clk` | input delay 0 to 4 ns |
| `host_trim[3:0]` | in | synchronous to `clk`, through the owner's multiplexer to `trim[3:0]` | input delay 0 to 4 ns |
| `rst_n` | in | asserts asynchronously, released from the host's `clk` domain | input delay 0 to 4 ns, timed as recovery and removal |
| `higher` | in | asynchronous, into a two-flop synchroniser | at most 4 ns from the port to the first flop, no hold check |
| `trim[3:0]` | out | levels into the bias cell's DAC | output delay 0 to 4 ns |
| `auto_zero`, `far_top` | out | levels into the comparator | output delay 0 to 4 ns |
| `done` | out | sampled on `clk` by the host | output delay 0 to 4 ns |

The external share of each port path is 20 % of the period. Inputs are driven by an sg13g2_buf_4 and outputs load 10 fF. A 5 % derate applies to cells and nets on clock and data paths, 0.95 early and 1.05 late. The release of `rst_n` must come from the host's clock domain, since the block has no reset synchroniser of its own.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| Synthesis | Yosys with its built-in slang front end | the RTL is SystemVerilog; SETTLE_CYCLES and RELEASE_CYCLES keep their defaults of 20 and 2 |
| CORNERS | slow fast | the platform's Liberty at 1.08 V and 125 C, and at 1.32 V and -40 C |
| HOLD_SLACK_MARGIN | 0.1 ns | the flow repairs hold with some room at the fast corner |
| DIE_AREA, CORE_AREA | 140 by 140 um, core from 20 to 120 um | the power ring needs a core of 100 um or more, 20 um inside the die |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | routing with the platform's 0.05 is slower |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 | decap cells break rule M1.b |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again after the tree, before timing repair |
| POST_FINAL_REPORT_TCL | flow/corner_slack.tcl | writes the worst slack of each check at each corner |

## Figures

These are from the routed layout, timed by the flow's finish step with OpenRCX parasitics, in `NUM_CORES=2 signoff sim signoff/rutmix.toml trim_flow --corner tt` on the search with its far, release and trial phases and the host's path to the pins. The flow took 147 s of wall time on 2 cores. The whole `signoff run signoff/rutmix.toml` has not been run on this version of the block.

| Figure | Slow | Fast | Row limit |
|---|---|---|---|
| Route violations | 0 over the block | | at most 0 |
| Worst setup slack | 3.721 ns | 3.888 ns | at least 0 |
| Worst hold slack | 0.307 ns | 0.096 ns | at least 0 |

The worst setup path is the 4 ns bound from `higher` to its first synchroniser flop. The worst path on `clk` itself, from `host_trim[3]` through the owner's multiplexer to `trim[3]` at the slow corner, has 10.75 ns of slack. The worst hold path is the same multiplexer from `host_trim[1]` to `trim[1]` at the fast corner. The block has 26 flip-flops and 177 cells before fill.

The bench prints the power as `search_power_mw`, the larger of the two corners' totals from the finish step's `report_power` on the routed layout with OpenRCX parasitics. It is a vectorless estimate at the 20 ns clock, with OpenSTA's default activity on the inputs rather than a simulated search. A later run of the same command on this version, whose flow took 161 s on 2 cores, gave 0.103 mW at the slow corner and 0.156 mW at the fast, which is the printed figure. Its slacks differ from the table above by at most 5 ps.
