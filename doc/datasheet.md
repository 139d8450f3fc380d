# GOLDS datasheet

GOLDS is an on-chip 2:1 switched-capacitor step-down converter for an always-on domain, built on
SKY130 with thick-oxide switches and MIM capacitors. It takes 3.0 to 3.6 V and regulates 1.2 V
for loads from 0.05 to 3 mA. Two clocked comparators decide on each edge of a 20 MHz clock
whether the stage fires a phase, so the converter pulse-skips at every load. Each switch is split
into six segments, and a small controller on the output picks how many conduct from the rate of
fires, so that a fire moves a packet sized for the load. Below about 0.25 mA the converter runs
in pulse-skipping mode (PSM) on the kept-on segment alone. A low decision, 4% below the
reference, turns every segment on from the same edge, and a run of 15 fires in PSM does so from
the next decision. After either, windows of 16 decisions step the code down.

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

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 3.0 to 3.6 V | input, and supply of every block but the controller |
| GND | supply | 0 V | ground and substrate |
| VOUT | output | 1.2 V | regulated output, and supply of the controller |
| EN | input | 0 or VIN | high enables, low is power-down |
| CLK | input | 0 or VIN | 20 MHz clock, one decision on each edge |
| VREF | input | 1.2 V | reference, loaded by two comparator gates and a 2.4 Mohm divider |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Input voltage VIN | 3.0 | 3.3 | 3.6 | V |
| Junction temperature | -20 | 27 | 85 | C |
| Load current | 0.05 | | 3 | mA |
| Clock frequency | | 20 | | MHz |
| Reference VREF | | 1.2 | | V |
| EN and CLK swing | | VIN | | V |

The specification's corners are tt (3.3 V, 27 C), slow (ss devices, 3.0 V, -20 C, high resistors,
low MIM density) and fast (ff devices, 3.6 V, 85 C, low resistors, low MIM density). Every row
below is judged at all three unless its corner list says otherwise.

## Electrical characteristics

Whole-converter figures come from ngspice runs of the complete converter, with the
capacitance-only extraction of the drawn switch stage and the schematic of every other block.
The wake, step, regulation and proof benches run the controller's RTL through d_cosim; the
efficiency, PSM, no-load and power-down benches use its transistor netlist as the stock flow
routed it, with the extracted capacitance of its wires. The model rows compare the
real-number model with a transistor run at the same corner.

<!-- characteristics: written by python3 -m golds.datasheet, do not edit -->

From the clean-clone run of .ci/run at commit b9ef671. Where a corner has several values (mismatch samples, or the two ends of the load range), both extremes are given.

| Characteristic | Limit | Unit | Min | tt | Max | Corners | Status | Source |
|---|---|---|---|---|---|---|---|---|
| input current with no load, averaged from a transient | at most 40 | uA | 35.16 | 35.16 | 35.16 | tt | met | transistors, extracted stage |
| efficiency at 0.1 mA, measured only while the controller reports PSM | at least 30 | % | 28.94 | 32.31 | 32.31 | tt, slow, fast | not met | transistors, extracted stage |
| output ripple peak-to-peak at 0.1 mA | at most 50 | mV | 5.503 | 14.14 | 14.14 | tt, slow, fast | met | transistors, extracted stage |
| efficiency at 1.8 mA, VIN 3.3 V | at least 52 | % | 58.2 | 59.86 | 60.79 | tt, slow, fast | met | transistors, extracted stage |
| the 20 us whole-converter run, load 1.8 to 0.1 to 1.8 mA: 1 when the code steps down, PSM is entered and PWM re-entered at all six segments, in that order | at least 1 |  | 1 | 1 | 1 | tt | met | transistors, extracted stage |
| from enable to within 3% of 1.2 V and staying there, at 1 mA | at most 4 | us | 0.7481 | 0.901 | 0.901 | tt, slow, fast | met | transistors, extracted stage |
| mean Vout at 1 mA after wake-up, at every corner | 1.164 to 1.236 | V | 1.199 | 1.199 | 1.201 | tt, slow, fast | met | transistors, extracted stage |
| undershoot on a 0.1 to 1.8 mA load step with a 10 ns edge, from the mean before the step | at most 180 | mV | 61.33 | 63.98 | 65.59 | tt, slow, fast | met | transistors, extracted stage |
| from the step until Vout is back within 1.2 V +-3% and stays there | at most 2 | us | 0.2182 | 1.895 | 1.895 | tt, slow, fast | met | transistors, extracted stage |
| from the step until the segment code takes its last value | at most 10 | us | 0.203 | 1.978 | 2.027 | tt, slow, fast | met | transistors, extracted stage |
| mean output voltage from 0.05 to 3 mA (ends of the load range) | 1.164 to 1.236 | V | 1.192 | 1.203 to 1.203 | 1.205 | tt, slow, fast | met | transistors, extracted stage |
| input current with enable low, at 85 C | at most 2 | uA | 0.00582 | 0.01157 | 0.0286 | tt, slow, fast | met | transistors, extracted stage |
| efficiency at 0.75 mA, model against transistors at the same corner | at most 3 | points | 0.08411 | 0.09394 | 0.9038 | tt, slow, fast | met | model and transistors |
| at 0.3 mA, segmented efficiency minus all-segments-on efficiency; model | at least 5 | points | -10 | -9.64 | -7.28 | tt, slow, fast | stretch, not met | model |
| regulation comparator trip point minus VREF, preamp and StrongARM untrimmed | -15 to 15 | mV | -6 | -4.5 to 2.5 | 3.5 | tt, slow, fast | met | schematic, 30 samples |
| low comparator trip point below the regulation trip point, as a share of VREF | 3 to 5 | % | 3.375 | 3.542 to 4.583 | 4.708 | tt, slow, fast | met | schematic, 30 samples |
| from enable (or VIN ramp with enable high) to the bias current within 10% of its final value | at most 1 | us | 0.3362 | 0.4376 | 0.5023 | tt, slow, fast | met | schematic |
| the stock OpenROAD flow, routed: DRC, antenna and unrouted nets | at most 0 |  | 0 | 0 | 0 | tt | met | routed controller |
| worst setup or hold slack at ss_n40C_1v28 with a 5% derate | at least 0 | ns | 0.396 | 0.396 | 0.396 | tt | met | routed controller |
| worst setup or hold slack at ff_n40C_1v56 with a 5% derate | at least 0 | ns | 0.279 | 0.279 | 0.279 | tt | met | routed controller |
| self-checking bench around the model: failed checks | at most 0 |  | 0 | 0 | 0 | tt | met | RTL and model |
| Icarus reset test: unknown outputs after reset | at most 0 |  | 0 | 0 | 0 | tt | met | RTL |

| Input current after enable, wake bench at 1 mA | tt | slow | fast |
|---|---|---|---|
| peak (mA) | 41.0 | 30.5 | 50.9 |
| mean over the first us (mA) | 3.4 | 2.9 | 3.3 |

| Start-up with no load, psm bench, before its load starts | tt | slow | fast |
|---|---|---|---|
| VOUT peak (V) | 1.262 | 1.237 | 1.304 |
| input current peak (mA) | 38.6 | 30.3 | 50.9 |

<!-- end of characteristics -->

## Open items

Every locked row but one is met at every corner it names. The items below stay open in
`signoff/pending` with their figures:

- PSM efficiency at 0.1 mA is 28.42% at fast against 30% (31.82% at tt, 31.25% at slow). A
  larger kept-on segment met it at every corner but made step recovery at fast miss its limit,
  and was taken back (`doc/failures/kept_on_segment.md`, `doc/psm_efficiency.md`).

- Step recovery meets its 2 us limit with little margin (1.87 us at tt and 1.77 us at fast).
  After a low decision code 5 holds for one 64-decision window, and recovery follows that window.
- The bottom plate CB swings to -0.80 V during the forced start-up and to -0.49 V at fast once
  settled, against -0.3 V wanted to keep its n+ drains from conducting to the substrate. Three
  sizings that were tried each cost efficiency, wake-up time or step recovery
  (`doc/failures/bottom_plate.md`).
- The stretch row for segmentation is not met: segmented minus all-on efficiency at 0.3 mA is
  about -10 points in the model (see Segmentation below).

## Typical performance

![Efficiency against load](efficiency.png)

Efficiency against load. The lines are the model at each corner's VIN, with the controller's
segment choice (solid) and with all six segments held on (dashed). Circles are transistor runs
of CI (PSM at 0.1 mA, and the model bench's own transistor run at 0.75 mA), squares the 1.8 mA
row, which is taken at 3.3 V at every corner, and triangles the load staircase at tt
(`doc/staircase.md`).

![Load step at tt](step_tt.png)

The 0.1 to 1.8 mA load step at tt from CI's step bench. The low decision turns every segment on
from the next edge, so the undershoot stops about 60 mV below the mean.

![Proof run at tt](proof_tt.png)

The proof run at tt: the load falls from 1.8 to 0.1 mA and returns, the code steps down, PSM is
entered and all six segments come back on the low decision.

## Segmentation

Under pulse skipping segmentation buys small packets, which means low ripple, a mean output
close to the reference, and a PSM that can regulate 0.05 mA. It does not buy efficiency. With
the transistors at tt (`doc/segmentation.md`), holding all six segments on raised the
efficiency by 9.0 points at 0.3 mA, 9.4 at 0.75 mA and 4.5 at 1.8 mA, but tripled the ripple at
the light loads (40 mV against 11.5 mV at 0.3 mA) and let the mean output sit 14 to 22 mV
high. A narrow code fires more often for the same load, and each fire pays the bottom-plate
charge and the gate charge of its switches. The model carries those as per-fire terms
(`doc/model.md`).

## Model

The real-number model (`model/golds_model.sv`, equations in `doc/model.md`) steps the stage and
both comparators once per decision, with one term per loss: the output impedance of each code
from its SSL and FSL parts, the bottom-plate charge and the gate charge of each fire, the
quiescent current from VIN and the controller's current from VOUT. At every corner the model
bench fits those terms from short transistor runs of the blocks (`doc/model_fit.md`), runs the
model from 0.05 to 3 mA with the controller's RTL choosing the code and with all six segments
held on, and compares it with a whole-converter transistor run at 0.75 mA. The efficiency plot
above shows its curves. CI runs no efficiency bench at 0.05 mA. There the staircase record
gives 25.9% on transistors at tt, and the model in CI's run at commit 9440db1 gives 25.3%
(33.2% at 0.1 mA against 33.9%, and 46.2% at 0.3 mA against 45.9%).

## Controller

The segment and mode controller is synthesisable SystemVerilog on sky130_fd_sc_hd cells,
powered from VOUT. It counts fires over windows of 64 decisions and steps the code at each
window end, with hysteresis. Reset puts it at code 2. Its self-checking bench around the model,
its reset test and its pass through the stock OpenROAD flow are rows of the table above.

## Area

| Part | Size | Area |
|---|---|---|
| Flying capacitor Cfly, cap_mim_m3_1 | 500 x 500 um | 0.25 mm2 |
| Output capacitor Cout, cap_mim_m3_1 | 1500 x 1500 um | 2.25 mm2 |
| Switch stage golds_stage, drawn | 432 x 137 um | 0.060 mm2 (59,790 um2) |

The MIM capacitors take nearly all the area. The other blocks and the controller are not drawn.

![golds_stage layout](golds_stage.png)
