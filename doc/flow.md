# Controller place and route

`golds_ctrl` is placed and routed by the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the
sky130hd platform. `make flow` runs `flow/run_flow.sh`, which clears `build/flow/`, runs the flow
there on two cores with the design configuration in `flow/orfs/`, and then times the routed design
one Liberty corner at a time. The flow itself writes nothing outside `build/flow/`. `make ctrl-routed`
runs the flow when its results are missing or older than its sources, and writes the routed
netlist.

## Synthesis

Yosys reads `rtl/golds_cgate.sv` and `rtl/golds_ctrl.sv` through its built-in `read_slang`.
Each `golds_cgate` instance is replaced by `sky130_fd_sc_hd__dlclkp_1` before mapping
(`flow/orfs/cgate.tcl`). That cell is the same latch, open while the clock is low, and AND gate,
and it carries its own setup and hold arcs from GATE to CLK, so the enable is timed as a gating
check and the tree builder sees a clock-gate cell. Mapping uses the ss_n40C_1v28 Liberty and the
flow's speed script, without the half-adder map. The lpflow cells and every `_0` size are
excluded, as in `make ctrl`.

## Constraints

The constraints are in `flow/orfs/constraint.sdc`.

| Item | Value | Reason |
|---|---|---|
| clk | 25 ns, high for 5 ns | one decision per period; clk is EVAL shifted by `golds_dnls`, so it rises as each evaluation starts |
| uncertainty | 0.2 ns setup, 0.05 ns hold | |
| derate | 0.95 early, 1.05 late, cells and nets | |
| fire, low, rst_n | input delay 0.9 ns min, 10 ns max | simulated earliest change of the decisions after clk, rounded down |
| every output | output delay 0 min, 10 ns max, 20 fF | the shifted code must settle before the next phase |
| input drive | `sky130_fd_sc_hd__inv_1` | about the output inverter of `golds_dnls` |

fire and low come from the comparators' SR latches, which move only once the StrongARMs have
resolved after the same EVAL rise that clocks the controller. Both take a `golds_dnls` like clk
does. Their earliest change after clk is simulated (see below), and the 0.9 ns minimum is that
figure rounded down. The controller therefore samples each decision a whole period after it was
made, away from its edge. The 10 ns maximum is the converter's decision budget. rst_n is released
by the start-up flop of `golds_start`, which is clocked on the fall of EVAL, so it moves later
than any decision and shares their window.

Input and output delays count from clk at the port, not from the mean arrival at the registers.
The decisions and clk leave neighbouring shifters, so the tree's insertion delay inside the
controller is a real delay against them. This is why the flow puts hold delay cells on fire, low
and rst_n (about 3.4 ns of tree to the code flops at slow against a 0.9 ns earliest change). The SDC is therefore not
sourced again after clock tree synthesis, and the stock post-tree repair is kept.

## Earliest decision change

The min input delay of fire, low and rst_n comes from the decisions bench
(`benches/blocks/decisions.sp`), a schematic bench of the path that makes clk and the decisions
in `golds_core`:

- `golds_phase` makes EVAL from a 20 MHz clock with real edges, and `golds_bias` biases the two
  `golds_cmp`, which take EVAL as in the core.
- The comparators' trip inputs step across VOUT by 0.1, 0.2, 0.3 and 0.4 V in both directions,
  5 ns after a clock edge and four decisions apart. A decision resolves faster the further the
  preamp has swung, but not monotonically across corners, so the bench takes the smallest figure
  over all eight steps. 0.4 V saturates the preamp. An earlier form of the bench with 0.2 V steps
  alone gave 1.15 ns at tt and fast and 1.27 ns at slow.
- Four `golds_dnls` shift EVAL, fire, low and rst_n to VOUT (1.2 V) and drive the routed
  controller's own input cells with their extracted wires (`build/golds_ctrl_inputs.sp`, see
  below).
- The DLOW shifter is fed from the low comparator itself. In the core it is fed from the held low
  force of `golds_start`, three gates later and through a weaker inverter, so the bench's DLOW
  changes earlier than the converter's can.

The figure is the time from a DCLK rise to the next change of DFIRE or DLOW, both taken at half
VOUT at the controller's ports. Every step must move each output exactly once within two
decisions and leave it steady until the next step, and neither may move before the first step,
or the bench prints no figure. The row `decision_earliest` of `signoff/blocks.toml` holds the
figure at or above the SDC's 0.9 ns at every corner.

| Corner | DFIRE | DLOW | Earliest |
|---|---|---|---|
| tt | 1.157 ns | 1.144 ns | 1.144 ns |
| slow | 1.276 ns | 1.252 ns | 1.252 ns |
| fast | 1.235 ns | 1.211 ns | 1.211 ns |

These come from `make block-decisions-tt block-decisions-slow block-decisions-fast` after commit
e012bb6 with the flow settings below, schematics of the blocks with the routed input cells
(clock tree of 9 `clkbuf_2`) and their extracted wire capacitance. With the tree of 18
`clkbuf_2`, the clean-clone run of `.ci/run` at commit 87d8c51 gave 1.107, 1.189 and 1.187 ns.
At commit 51a53f3, with the `clkbuf_16` tree, the same bench gave
0.994, 1.012 and 1.108 ns; the smallest of those, rounded down to 0.9 ns, replaced the earlier
estimate of 0.5 ns, and the constraint keeps it. A fall of DFIRE or DLOW comes later, 1.8 to
3.2 ns after DCLK (commit 51a53f3). Each corner costs about
50 CPU s. rst_n was not simulated here, because its release follows the fall of EVAL.

## Flow settings

| Setting | Value |
|---|---|
| CORNERS | slow (ss_n40C_1v28), fast (ff_n40C_1v56) |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CORE_UTILIZATION, aspect ratio | 40%, 1 |
| CORE_MARGIN | 4 um |
| PLACE_DENSITY | 0.60 |
| CTS_BUF_LIST | sky130_fd_sc_hd__clkbuf_2 |
| CTS_ARGS | the stock flags with the buffer list, `-no_insertion_delay` and `-dont_use_dummy_load` |
| NUM_CORES | 2 |

Left to itself, the tree builder took `clkbuf_16` for every clock buffer: 16 of them, and two
`clkbuf_1`, for 20 flops and two clock gates. Their charge comes from VOUT on every decision. In
the no-load run at tt with that routed netlist (`signoff sim signoff/golds.toml noload --corner tt`
at commit 851e8da, with the controller's body network off) the input current read 47.7 uA
against 31.7 uA with the unplaced Yosys netlist, and the fires came every 2.9 us instead of about
every 5 us. With `clkbuf_2` the same run read 36.7 uA, and 38.8 uA with the body network on. The largest clock net has 8 sinks in a block 77 um across, so `CTS_BUF_LIST` now names
`clkbuf_2` alone.

With the stock flags the builder still made 18 `clkbuf_2`. It treats the two clock gates as
sinks with an insertion delay of their own, so it split clk into a net for the gates and a net
for the 8 ungated flops, gave each of those and each gated net a root and two leaf buffers, put
three delay buffers in front of the ungated tree to balance it against the gates, and hung a
dummy load on each gated tree. Ten of those buffers switched on every decision. With
`-no_insertion_delay` and `-dont_use_dummy_load` the gates and the ungated flops share one
net of a root and two leaves, and the tree holds 9 `clkbuf_2`, of which 3 switch on every
decision and 3 more on every counted fire. `CTS_ARGS` replaces the stock flags, so the
configuration repeats them.

The die is 77.2 um square with a core of 4,504 um2. Pins are placed by the flow on met2 and
met3, and the grid is the platform's, with met1 rails and met4 and met5 straps.

## Results

`make flow` with the settings above (the 0.9 ns min input delay and the clock tree of 9
`clkbuf_2`), run after commit e012bb6. Every figure comes from the stock flow's routed design
(6_final.odb). Parasitics are the flow's own OpenRCX extraction of the routed design with the
platform's `rcx_patterns.rules` (6_final.spef), one nominal set used at both Liberty corners.
Each corner is timed in an OpenROAD session of its own with only that Liberty loaded, the SDC
above, propagated clocks and the 5% derate.

| Figure | Value | Limit |
|---|---|---|
| detailed-route DRC | 0 | |
| antenna violations (check_antennas) | 0 | |
| unrouted nets | 0 | |
| violations | 0 | at most 0 |
| setup slack, ss_n40C_1v28 | 0.396 ns (fire to seg[1]) | |
| hold slack, ss_n40C_1v28 | 0.966 ns (reset_n to fires[1], removal) | |
| slack_slow_ns | 0.396 ns | at least 0 |
| setup slack, ff_n40C_1v56 | 4.271 ns (low to wend) | |
| hold slack, ff_n40C_1v56 | 0.279 ns (reset_n to fires[1], removal) | |
| slack_fast_ns | 0.279 ns | at least 0 |

With the tree of 18 `clkbuf_2` and the stock flags (the flow bench of the clean-clone run at
commit 16d4c50) the slow slack was 0.185 ns, also from fire to seg[1], and the fast slack
0.270 ns. With the flow's own `clkbuf_16` tree (commit 51a53f3) the worst slow slack was
0.699 ns of setup, from seg[1] to code[0], and the fast hold slack 0.263 ns.

| Design figure | Value |
|---|---|
| cells after synthesis | 238, 1,914 um2 |
| cells after routing, without taps and fillers | 283 (293 with the stock tree flags, 294 with the clkbuf_16 tree) |
| registers, clock gates | 20, 2 |
| clock buffers | 9 clkbuf_2 (18 clkbuf_2 with the stock tree flags, 16 clkbuf_16 and 2 clkbuf_1 before that) |
| hold and port delay cells | 15 (16 with the stock tree flags) |
| utilization, at floorplan and after routing | 42.5%, 61% (commit 51a53f3) |
| flow wall time | 150 s in the run above |

At commit 51a53f3 the flow's own final report, with both corners in one session, gave a worst
setup slack of 0.699 ns and a worst hold slack of 0.259 ns. The post-route DRC here is the detailed router's.
KLayout DRC and LVS of the routed design were not run.

## Routed netlist

`make ctrl-routed` writes the routed design as `build/golds_ctrl_routed.sp` with
`flow/write_routed.py`, which reads two files of the flow's results:

- `6_final.def`, for every placed cell and its connections. Each cell becomes an instance of its
  subcircuit in the kit's `sky130_fd_sc_hd.spice`, with VPWR and VPB on VDD and VGND and VNB on
  VSS. A pin that no net reaches is left open if the cell drives it, and stops the writer
  otherwise.
- `6_final.spef`, for the total capacitance of every routed net. OpenRCX writes it without pin
  capacitance, and each net gets it as one capacitor to VSS. A net missing from either file stops
  the writer.

The subcircuit keeps the port order of the `golds_top` instance (VDD, VSS, CLK, RST_N, FIRE, LOW,
SEG1 to SEG5, PSM, CODE0 to CODE2, WEND). It is written to `build/`, outside `build/flow/`,
because the flow bench clears that folder while the other benches of the same signoff run read the
netlist. `make test` builds it first, so a clean `make test` runs the flow twice, once before
signoff and once as the flow bench (about 140 s of wall time on two cores each). The writer also
writes `build/golds_ctrl_inputs.sp`, the cells and wires on clk, rst_n, fire and low alone,
which load the shifters of the decisions bench.

The converter benches that carry the controller as transistors (eff_1m8, psm, noload, powerdown,
and the model bench's controller run and its transistor run at 0.75 mA) simulate this routed
netlist: `signoff/golds.toml` names `build/golds_ctrl_routed.sp` as the controller's schematic.
Until commit e16014c they simulated the Yosys netlist of `make ctrl`, because the routed netlist
as first written cost 2.4 times as much per simulated us. Two changes brought that down:

- Parallel fingers are merged. Both writers copy each kit cell with the devices that share gate,
  body, model and sizes and join the same two nets written once with `m=` their count
  (`merge_parallel` in `flow/write_spice.py`). A `clkbuf_16` drops from 40 devices to 4, a
  `buf_4` from 10 to 4, and the routed netlist from 3,264 devices to 2,322. ngspice scales every
  element of the instance by `m`, so the circuit is the same; copies made with `m` share one
  mismatch draw, which the controller's cells never take. An inverter of three parallel fingers
  against one device with `m=3`, at tt, switched at the same instant to the picosecond.
- The clock tree is built of `clkbuf_2` (Flow settings, above) in place of `clkbuf_16`.

The kit's models also give every MOSFET a body resistor network (`rbodymod` = 1: three internal
nodes and five resistors), which the kit's cell netlists, without junction area or perimeter,
hardly use. Setting `rbodymod` to 0 on the controller's transistors (one `alter` line each, in the
`.control` section) saved a fifth of the analysis time, but it moved the no-load current by
2.15 uA and the PSM efficiency at tt by 0.19 points, more than a tenth of their margins, so no
deck uses it (`doc/cpu.md`).

Pieces of 1.5 us of the eff_1m8 deck at tt, each run by hand beside one other:

| Controller netlist | Devices | Equations | Time points | Analysis (s) |
|---|---|---|---|---|
| Yosys (`make ctrl`) | 1,605 | 13,279 | 7,910 | 251 |
| Yosys, body network off | 1,605 | 8,464 | 7,876 | 226 |
| routed, fingers merged (the benches' netlist, with the clkbuf_16 tree) | 2,322 | 17,232 | 8,998 | 439 |
| routed, fingers merged, body network off | 2,322 | 10,266 | 9,030 | 357 |

The routed netlist costs 1.75 times the Yosys one in this piece. Over the piece, the merged
routed netlist and the Yosys one drew the same charge from VIN within 0.8% (0.7 to 1.5 us), and
VOUT differed by up to 34 mV where their decisions fell on different edges; with the body network
on and off, VOUT differed by at most 0.55 mV and the charge by less than 0.1%.

| Kind | Cells | Kit cells | Simulated |
|---|---|---|---|
| logic | 196 | gates, muxes, majority and XOR cells | yes |
| buffer | 40 | buf_2, buf_4, buf_6 | yes |
| flop | 20 | dfrtp_1, dfstp_1 | yes |
| clock buffer | 9 | clkbuf_2 | yes |
| delay cell | 15 | clkdlybuf4s15_1, clkdlybuf4s50_1, dlygate4sd3_1 | yes |
| clock gate | 2 | dlclkp_1 | yes |
| tie | 1 | conb_1 | yes |
| tap | 52 | tapvpwrvgnd_1 | no, its subcircuit holds no device |
| fill | 424 | fill_1 to fill_8 | no, its subcircuit holds no device |

The routed design has no decap cell and no antenna diode. A decap would be written like any
other cell. An antenna diode stops the writer, because the kit's `diode_2` gives its area and
perimeter in units that the decks' scale of 1e-6 turns into about 450 F of junction (one ngspice
run of the kit cell alone at tt, ramped to 1.2 V). The 283 simulated cells carry
873.3 fF of wiring capacitance on 287 nets, from the extraction of the flow run above (the clk
port net alone is 6.1 fF). The cells themselves are the kit's schematics, without their internal
parasitics.

`make ctrl-spice` runs the netlist alone on transistors at tt (`tests/rtl/golds_ctrl_netlist.sp`,
7 us at 40 MHz decisions through three windows, PSM, a run exit, a low decision and three
quarter windows), and `make ctrl-spice CTRL_NETLIST=build/golds_ctrl_routed.sp` runs the routed
netlist in the same deck. The deck's expected codes are those that the RTL reaches on the same
stimulus in Icarus (`tests/rtl/golds_ctrl_netlist_tb.sv`, checked by pytest). Until commit
e8a943a it expected the single steps of an older controller. The runs in the table below used
the earlier deck of 8.6 us (five windows, PSM and a low decision), before the controller had its
run exit and quarter windows.

| Netlist | Cells | Transistors | ctrl_failures | cpu_s_per_us |
|---|---|---|---|---|
| Yosys, tt library (`make ctrl`) | 169 | 1,607 | 0 against the RTL's codes (3 against the old expectations) | 494 |
| routed, with extracted wires (`make ctrl-routed` at commit 51a53f3, fingers not merged) | 294 | 3,264 | not known, the run was stopped unfinished | about 1,300, from its progress |
| routed, fingers merged, kit-cell junctions, 9 `clkbuf_2` (`make ctrl-routed` at commit 38afb61) | 283 | | 6 against the RTL's codes: read 2, 0.001, 3.20, 2.00, 0.001, 4.00 and 6.24 where the RTL gives 2, 4, 0, 2, 4, 5 and 3 | 1,307 |
| the same, codes read 15 ns after the closing edge (deck of commit 37b7b86) | 283 | | 0: read 2, 4, 0, 2, 4, 5 and 3, the RTL's codes, and PSM after window 2 | 1,252 |

The Yosys run used the deck of commit 412efdc and printed the codes 2, 4, 0, 2, 4, 5 and 3, which
are the RTL's. It took 4,247 s of analysis time for 8.6 us. The routed run was started on the
routed netlist of commit 51a53f3 with the same stimulus and expectations, beside the Yosys run,
and had simulated 1.9 us after 2,730 s of CPU time when it was stopped to free the machine. Between 0.6 and 1.9 us it advanced at 1,190 to 1,440 CPU s
per simulated us, against 517 for the Yosys run between 5.4 and 6.5 us on the same machine.
Both ran one ngspice thread each on a machine shared with other simulations, so both can read
high against an idle machine, but their ratio of about 2.6 stands. The routed netlist has twice
the transistors, and its clock tree alone (16 `clkbuf_16` of 40 devices each) holds 640 of them
and switches on every edge. In a converter deck the ratio was 2.4 before the fingers were merged
(above). The merged routed netlist of commit 38afb61, with the junctions of its kit cells, was
started in this deck with `make ctrl-spice BUILD=... CTRL_NETLIST=...` at the lowest priority
beside a clean-clone CI run. It took 11,241 s of analysis for 8.6 us and read ctrl_failures = 6:
from the first window end on its codes differ from the RTL's, and two of them (3.20 and 6.24) are
not whole codes at the sampling instant.

The deck was at fault, not the netlist. It read each code 5 ns after the closing edge, and the
routed netlist at tt takes about 6 ns from the clock pin to a settled code (the clock gate, the
gated clock tree, the flop, the decode and the output buffers), against 2.3 ns for the Yosys
netlist. A run of the same netlist to 1.9 us with every node saved showed the window count,
the fire count and the thermometer code exactly as the RTL has them: the code flops went from
00011 to 01111 on the closing edge at 1737.5 ns, and the code outputs passed through 1 and 0
before they read 4 at 1743.5 ns, so the read at 1742.5 ns caught 0.001. The flow holds every
output only to 10 ns before the next edge (`set_output_delay` of 10 ns in a 25 ns period), so
the deck now reads each code 15 ns after its closing edge, and
`tests/test_ctrl_netlist_deck.py` checks that the deck and the Icarus testbench read at the same
instants. The same netlist in the corrected deck, at the lowest priority beside a clean-clone CI run
and two other runs, read ctrl_failures = 0, the RTL's seven codes and PSM after the second
window, with 8.38 uA from its 1.2 V supply over the second window, in 10,768 s of analysis
for 8.6 us (`make ctrl-spice BUILD=... CTRL_NETLIST=...` on the netlist of commit 38afb61,
byte for byte the one that the clean-clone run at commit b9ef671 built).

## Current from VOUT

The controller's draw from VOUT is measured with the model's controller deck
(`benches/model/ctrl.sp`: 1.2 V, a clock on every decision at 40 MHz, a fire on every second
decision, up-shifters as loads, 1.6 us from the end of reset). For the split by kind, each
cell's VPWR and VPB were put on a 0 V source of their own in a scratch copy of the deck at tt,
so that a cell is charged for its output wire and the inputs it drives. Both netlists carry
junction areas on every transistor. Schematic cells with extracted wires, tt, 27 C.

| Kind | Stock tree flags: cells | uA | With `-no_insertion_delay`: cells | uA |
|---|---|---|---|---|
| clock buffer | 18 | 6.81 | 9 | 3.69 |
| logic | 196 | 6.32 | 196 | 6.36 |
| buffer | 40 | 6.20 | 40 | 6.24 |
| flop | 20 | 5.75 | 20 | 5.71 |
| clock gate | 2 | 0.86 | 2 | 0.84 |
| delay cell | 16 | 0.76 | 15 | 0.78 |
| total, i_ctrl | 293 | 26.70 | 283 | 23.61 |

The stock-flag netlist is the one of commit e012bb6. The model bench's 23.1 uA for it predates
the junction areas. The tree now takes a sixth of the draw. Most of the rest is the fire cone:
the count and band logic, and the 38 `buf_4` that timing-driven placement inserts to meet the
fire to code path at ss_n40C_1v28. The three largest single cells are two of those buffers and
the root clock buffer (1.0 to 1.1 uA each).
