# GOLDS

GOLDS is an on-chip 2:1 switched-capacitor step-down converter on SKY130. It takes 3.0 to
3.6 V and regulates 1.2 V for loads from 0.05 to 3 mA, from -20 to 85 C, for the always-on
domain of a handheld chip. Two clocked comparators decide on each edge of a 20 MHz clock
whether the stage fires a phase. Every power switch is split into six segments, and a
SystemVerilog controller on the output picks how many of them conduct from the rate of fires,
so that each fire moves a small packet at every load. Below about 0.25 mA the converter runs
in pulse-skipping mode (PSM) on the kept-on segment alone. PSM is left for all six segments on a
low decision, 4% below the reference, or on a run of 15 fires, and the controller then steps the
code down from windows of 16 decisions until one of them moves it.

Every block is a hand-written SPICE subcircuit on the kit's devices. The switch stage
(`golds_stage`, the 24 switches with their drivers) is drawn by a klayout.db script, and every
whole-converter bench simulates its capacitance-only extraction. The other blocks are simulated
as schematics with estimated wire loads. The controller is synthesisable SystemVerilog, checked
by a self-checking bench around a real-number model of the converter and placed and routed by
the stock OpenROAD flow. The model takes its terms from block runs at each corner and is
compared with the transistors at 0.75 mA. `doc/datasheet.md` is the datasheet.

## Block diagram

```
VIN ──┬────────────────────────────────────────────────────────────────────┐
EN ──►│ golds_start   enable, hold until bias ready, start-up and low force │
      │ golds_bias    beta multiplier with start-up ── PBIAS, RDY           │
VREF ─┼─ golds_vdiv   24/25 x VREF ── VLO                                   │
VOUT ─┼─► golds_cmp x2  preamp, StrongARM, SR latch ── FIRE, LOW            │
CLK ──┼─► golds_phase   EVAL on both edges, phase toggle, NOR non-overlap ─► P1 P2
      │   golds_dnls x4   VIN to VOUT ─► CLK FIRE LOW RST_N ─► golds_ctrl (on VOUT)
      │   golds_upls x5   VOUT to VIN ◄─ SEG1..SEG5 ◄───────── golds_ctrl
      │ golds_stage    24 drivers: phase AND (segment OR force), taper ─► gates
      │                six segments of S1..S4 ── CT, CB ── Cfly 0.5 nF
GND ──┴────────────────────────────────────────── VOUT ── Cout 4.5 nF ── load
```

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | input, and supply of every block but the controller |
| GND | supply | 0 V | |
| VOUT | output | 1.2 V | regulated output, supply of the controller |
| EN | input | 0 or VIN | low is power-down |
| CLK | input | 0 or VIN | 20 MHz clock |
| VREF | input | 1.2 V | reference, loaded by gates and the divider only |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone with an empty HOME at commit
b9ef671 (`signoff run` on `signoff/golds.toml`, all corners). The whole-converter rows simulate
the capacitance-only extraction of the drawn `golds_stage` and the schematic of every other
block; the efficiency, PSM, no-load, power-down and model transistor rows carry the controller as
the stock flow routed it, with the extracted capacitance of its wires and the drain and source
junctions of its kit cells. The corners are tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C, high
resistors, low MIM) and fast (ff, 3.6 V, 85 C, low resistors, low MIM).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Mean VOUT at 0.05 mA | 1.164 to 1.236 V | 1.203 V | 1.202 V | 1.205 V |
| Mean VOUT at 3 mA | 1.164 to 1.236 V | 1.203 V | 1.192 V | 1.195 V |
| Efficiency at 1.8 mA, VIN 3.3 V | at least 52% | 59.9% | 60.8% | 58.2% |
| PSM efficiency at 0.1 mA | at least 30% | 32.3% | 30.7% | 28.9% (a) |
| PSM ripple at 0.1 mA | at most 50 mV | 14.1 mV | 5.5 mV | 14.0 mV |
| Wake-up to 3% at 1 mA, worse of two enables | at most 4 us | 0.90 us | 0.87 us | 0.75 us |
| Undershoot, 0.1 to 1.8 mA step from PSM | at most 180 mV | 64.0 mV | 65.6 mV | 61.3 mV |
| Recovery to 3% after the step | at most 2 us | 1.90 us (b) | 0.22 us | 1.79 us (b) |
| Code settled after the step | at most 10 us | 1.98 us | 0.20 us | 2.03 us |
| No-load input current | at most 40 uA (tt) | 35.2 uA | | |
| Power-down input current at 85 C | at most 2 uA | 0.012 uA | 0.006 uA | 0.029 uA |
| Mean VOUT at 1 mA after wake-up | 1.164 to 1.236 V | 1.199 V | 1.199 V | 1.201 V |
| Start on a 10 us VIN ramp with EN tied to VIN, after VIN is up (project row, slow) | at most 4 us | | 0 us, in band at VIN 2.85 V | |
| Bias start-up, worse of two enables and two VIN ramps | at most 1 us | 0.44 us | 0.50 us | 0.34 us |
| Regulation trip minus VREF, 30 mismatch samples | -15 to 15 mV | -4.5 to 2.5 mV | -4.5 to 2.5 mV | -6.0 to 3.5 mV |
| Low trip below regulation trip, 30 samples | 3 to 5% | 3.54 to 4.58% | 3.54 to 4.63% | 3.38 to 4.71% |
| Proof run: step down, PSM, six segments again | 1 (tt) | 1: step down at 7.33 us, PSM at 8.93 us, six segments at 13.28 us | | |
| Icarus reset test, unknown outputs | 0 | 0 | | |
| Model against transistors, efficiency at 0.75 mA | at most 3 points | 0.09 (model 52.82%, transistors 52.73%) | 0.90 (56.67%, 55.77%) | 0.08 (49.28%, 49.36%) |
| Model efficiency at 1.8 mA at the corner's VIN (project row, `model_fit` bench) | at least 52% | 60.05% | 67.50% | 54.21% |
| Segmented minus all six on at 0.3 mA, model | at least 5 points (stretch) | -9.64 (d) | -10.00 (d) | -7.28 (d) |
| Controller bench around the model, failed checks | 0 | 0 of 843 | | |
| Stock OpenROAD flow, routed: DRC, antenna and unrouted nets | 0 | 0 | | |
| Worst slack at ss_n40C_1v28, 5% derate | at least 0 ns | 0.396 ns (setup; hold 0.966 ns) | | |
| Worst slack at ff_n40C_1v56, 5% derate | at least 0 ns | 0.279 ns (hold; setup 4.271 ns) | | |
| Lowest CB, step bench, whole run and once settled | above -0.3 V (design review 18) | -0.80 V, -0.29 V (c) | -0.85 V, -0.20 V (c) | -0.72 V, -0.44 V (c) |
| Code-5 switch resistance, `golds_stage` alone, extracted (`signoff/golds_stage.toml`) | at most 39 ohm | 20.9 ohm | 23.0 ohm | 21.1 ohm |

(a) Not met at fast, and listed as `golds:spec:psm_efficiency` in `signoff/pending`. With the
unplaced Yosys netlist of the controller the row read 34.4, 33.6 and 30.04% (commit f08f79e);
the routed controller and the junctions of its kit cells draw more from VOUT on every decision
(`doc/flow.md`). A kept-on segment of 44 um met the row at every corner (35.14, 34.82 and 30.32%)
but made step recovery at fast read 2.51 us, and was taken back
(`doc/failures/kept_on_segment.md`, `doc/psm_efficiency.md`). A PSM exit on a run of fires, which
would let the larger segment stay, was reviewed and not built (`doc/design_review.rst`, cases 24
to 29).
(b) Recovery follows the 64-decision window that code 5 holds after the low decision, so its
margin is thin. Listed as `step_recovery_margin` in `signoff/pending`.
(c) No locked row. Listed as `bottom_plate` in `signoff/pending`; `doc/failures/bottom_plate.md`
records three sizings that were tried.
(d) Not met. A stretch row, printed and not gating, and listed as `segmentation_gain` in
`signoff/pending`. Segmentation costs efficiency under pulse skipping, because a narrow code
fires more often and every fire pays its fixed charges; `doc/segmentation.md` has the transistor
comparison at tt.

With no load the psm bench starts the converter before its load comes on: VOUT peaked at 1.262,
1.237 and 1.304 V and the input current at 38.6, 30.3 and 50.9 mA at tt, slow and fast in that
run (datasheet).

The same run gave `SIGNOFF PASS` for `signoff/golds_stage.toml` (zero DRC errors in the KLayout
deck and Magic, an LVS match, the resistance row and the layout fault caught) and for
`signoff/blocks.toml`, whose divider fault (the top unit of golds_vdiv drawn twice as long) and
EVAL width fault (golds_phase) were caught by the nominal low-threshold row and the phase bench,
and whose `start_power` bench starts `golds_start` from all eight states of its flops and held low
force and on a 10 us VIN ramp with EN tied to VIN, at every corner (`doc/failures/power_up_state.md`).
For the converter it caught the controller's 63-decision window (logic bench) and a bottom-plate
wire load of 20 pF in place of 5 pF in golds_core, which the model's block runs read
(`model_efficiency_1m8` at fast read 47.45% against 52%, `doc/model_fit.md`). The converter ended
in `SIGNOFF OPEN`, with PSM efficiency at fast its one failed row, listed in `signoff/pending`.
The whole run took 5,006 s of wall time on eight cores, over the 80 minutes the project holds
itself to and against the specification's aim of 30 minutes (`doc/cpu.md`, and `ci_time` in
`signoff/pending`). Every whole-converter post also checks the
held low-force latch of golds_start, and no run showed a change that its inputs did not cause
(`doc/failures/latch_step.md`). The model rows come from the
model bench (`doc/model_fit.md`), whose block runs use the extracted stage and the schematics,
and whose transistor run at 0.75 mA is the whole converter. The flow figures come from the
routed controller (`doc/flow.md`).

The efficiency at 1.8 mA is taken at 3.3 V at every corner, as the row asks, between phase-1
fires at equal VOUT after the code has settled (code 4 at every corner). The PSM figures are
taken the same way while the controller reports PSM. The mean VOUT at 0.05 and 3 mA is the time
average from 4 to 6 us. The rows that are not met, and the parts not built yet, are in
`signoff/pending`.

![Proof run at tt](doc/proof_tt.png)

The proof run at tt from the clean-clone run of commit b9ef671 (extracted stage), drawn by
`make datasheet` from its raw file. The datasheet, `doc/datasheet.md`, has the efficiency
against load from the model and the transistors, the load step and the layout.

## Running it

The project needs `signoff`, the project's sign-off tool, installed on the machine, with
ngspice 45, Yosys, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and
the sky130A PDK under `PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on
the list in `signoff/pending`.

The main job, the proof run at tt with a plot of VOUT, the load and the code in
`build/proof_tt.png`. On a clean clone with an empty HOME it also builds the packages, the
stage's layout and the routed controller that the configuration reads (the stock flow took
104 s); the whole command took 946 s on a clean clone with an empty HOME at commit fa8e1b9, on
eight cores beside two other runs for its first 12 minutes:

    make proof

The tests: the measurement tests and the Icarus test in pytest, the stage layout, the stock
flow for the routed controller's input cells that the decisions bench reads, then `signoff run`,
whole, at every corner, on the stage's own configuration, on the block benches
and on the converter (83 minutes for the whole of `.ci/run` on a clean clone with an empty HOME on
eight cores at commit b9ef671, and 190 minutes on two cores at commit 7a03bea, `doc/cpu.md`):

    make test

Both commands first install the Python packages of `requirements.txt`. `.ci/run` checks the
tools and calls `make test`.

Each control block also has a short bench of its own in `signoff/blocks.toml`, which `make test`
runs whole. One bench can be run at one corner (`make block-upls-slow`), over mismatch
(`make block-upls-mc`), at all three corners (`make blocks`) or once at the crossings of process
against supply, temperature and passives (`make crossings`, outside CI). The results are in
`doc/crossings.md`. `make packets` runs the packet-size bench of `doc/packets.md`.

Longer records run outside CI and are written into `doc/` with the commit that made them:
`make staircase` (the load staircase from 3 to 0.05 mA on transistors, `doc/staircase.md`),
`make segmentation` (the controller's segments against all six held on, `doc/segmentation.md`)
and `make step-crossings` (the load step over VIN, temperature and the low trip's spread,
`doc/step_crossings.md`).
After a whole `make test`, `make datasheet RUN='...'` writes the table of characteristics and the
plots of `doc/datasheet.md` from that run's outputs.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit per block; `golds_core` and `golds_top` wire them |
| `layout/` | the klayout.db script that draws `golds_stage` and the one that draws its picture |
| `rtl/` | the segment and mode controller and its clock gate |
| `model/` | the real-number model of the converter and its load sweep |
| `flow/` | Yosys synthesis onto sky130_fd_sc_hd, the SPICE writer for its netlist, and the stock OpenROAD flow's script and design configuration |
| `benches/` | ngspice decks, one for each bench that the limits name, and the block benches in `benches/blocks/` |
| `golds/` | raw-file reader, measurements, post scripts, the model bench and its fit, the datasheet's table and plots, and the cost table |
| `signoff/` | the configurations of the converter and of the blocks, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus testbenches, test inputs and planted faults |
| `doc/` | design review, measurement notes, CPU record and notes on design failures |

Raw files are read with our own reader in `golds/rawfile.py`, not with spicelib, because
spicelib 1.6.4 reads a file with extra bytes or a wrong variable count without complaint
(`doc/measure.md`).

`make ctrl-routed` writes the controller netlist that the stock flow routed, with its extracted
wiring, as `build/golds_ctrl_routed.sp` (`flow/write_routed.py`, not committed); the converter
benches that carry the controller as transistors simulate it, and the decisions bench loads the
shifters with its input cells (`doc/flow.md`). `make ctrl` writes the Yosys netlist before
placement, `build/golds_ctrl.sp`, which only `make ctrl-spice` runs. The dynamics benches (wake, step, regulation, proof) run the
controller's RTL through ngspice's d_cosim with Icarus, because the whole converter with the
controller as transistors costs 90 to 120 CPU seconds per simulated microsecond against about
35 with the RTL (`doc/cpu.md`). The RTL's inputs pass one bridge threshold at 0.6 V, and each of
its outputs drives a `sky130_fd_sc_hd__buf_1` powered from VOUT, so that the shifters see the
real output level. The benches that measure input current keep the transistor netlist.
