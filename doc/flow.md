# Controller place and route

`golds_ctrl` is placed and routed by the stock OpenROAD-flow-scripts in `$FLOW_HOME` on the
sky130hd platform. `make flow` runs `flow/run_flow.sh`, which clears `build/flow/`, runs the flow
there on two cores with the design configuration in `flow/orfs/`, and then times the routed design
one Liberty corner at a time. The flow itself writes nothing outside `build/flow/`.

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
| fire, low, rst_n | input delay 0.5 ns min, 10 ns max | the decision latches change just after each edge |
| every output | output delay 0 min, 10 ns max, 20 fF | the shifted code must settle before the next phase |
| input drive | `sky130_fd_sc_hd__inv_1` | about the output inverter of `golds_dnls` |

fire and low come from the comparators' SR latches, which move only once the StrongARMs have
resolved after the same EVAL rise that clocks the controller. Both take a `golds_dnls` like clk
does, so we take 0.5 ns after clk as their earliest change. The controller therefore samples each
decision a whole period after it was made, away from its edge. The 10 ns maximum is the
converter's decision budget. rst_n is released by `golds_start` from a decision, so it shares
that window.

Input and output delays count from clk at the port, not from the mean arrival at the registers.
The decisions and clk leave neighbouring shifters, so the tree's insertion delay inside the
controller is a real delay against them. This is why the flow puts hold delay cells on fire, low
and rst_n (about 4 ns of tree at slow against a 0.5 ns earliest change). The SDC is therefore not
sourced again after clock tree synthesis, and the stock post-tree repair is kept.

## Flow settings

| Setting | Value |
|---|---|
| CORNERS | slow (ss_n40C_1v28), fast (ff_n40C_1v56) |
| HOLD_SLACK_MARGIN | 0.1 ns |
| CORE_UTILIZATION, aspect ratio | 40%, 1 |
| CORE_MARGIN | 4 um |
| PLACE_DENSITY | 0.60 |
| NUM_CORES | 2 |

The die is 77.2 um square with a core of 4,504 um2. Pins are placed by the flow on met2 and
met3, and the grid is the platform's, with met1 rails and met4 and met5 straps.

## Results

One run of `make -s flow` through `signoff sim signoff/golds.toml flow --corner tt`, on the
working copy of commit 208e53a on branch flow. Every figure comes from the stock flow's routed
design (6_final.odb). Parasitics are the flow's own OpenRCX extraction of the routed design with
the platform's `rcx_patterns.rules` (6_final.spef), one nominal set used at both Liberty
corners. Each corner is timed in an OpenROAD session of its own with only that Liberty loaded,
the SDC above, propagated clocks and the 5% derate.

| Figure | Value | Limit |
|---|---|---|
| detailed-route DRC | 0 | |
| antenna violations (check_antennas) | 0 | |
| unrouted nets | 0 | |
| violations | 0 | at most 0 |
| setup slack, ss_n40C_1v28 | 0.699 ns (seg[1] to code[0]) | |
| hold slack, ss_n40C_1v28 | 0.546 ns (fire to fires[1]) | |
| slack_slow_ns | 0.546 ns | at least 0 |
| setup slack, ff_n40C_1v56 | 4.113 ns (low to wend) | |
| hold slack, ff_n40C_1v56 | 0.263 ns (fire to fires[1]) | |
| slack_fast_ns | 0.263 ns | at least 0 |

| Design figure | Value |
|---|---|
| cells after synthesis | 238, 1,914 um2 |
| cells after routing, without taps and fillers | 294 |
| registers, clock gates | 20, 2 |
| clock buffers, timing repair buffers | 18, 57 |
| utilization, at floorplan and after routing | 42.5%, 61% |
| clock insertion delay at the registers | 3.9 ns slow, 0.8 ns fast |
| flow wall time | 112 s, of which 57 s detailed routing |
| whole bench | 114 s wall, 144 s CPU (134 s user, 10 s system) |

The flow's own final report, with both corners in one session, gave a worst setup slack of
0.699 ns and a worst hold slack of 0.259 ns. The post-route DRC here is the detailed router's.
KLayout DRC, LVS and a transistor-level run of this netlist were not run, and the converter's
benches still simulate the netlist of `make ctrl`, not this one.
