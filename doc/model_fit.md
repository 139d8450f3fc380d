# Fitting the real-number model

The model bench (`python3 -m golds.model_bench`, bench `model` in `signoff/golds.toml`) sets every
parameter of `model/golds_model.sv` from short transistor runs of single blocks, runs the model's
load sweep with them, and checks the sweep at 0.75 mA against one whole-converter run at the same
corner. Every run starts from the decks in `benches/model/`, at the corner's VIN and temperature,
and nothing is kept between corners. The sizes of the flying and output capacitors and the
bottom-plate wire load are read from `cells/golds_core.sp` and passed to the decks as
`model_core.sp`, so the decks follow the core.

## Block runs

Every deck feeds its block through real source impedances (1 kohm on logic inputs, 0.1 to 1 ohm
on held rails) with 1 ns edges. The stage is the capacitance-only extraction of `golds_stage`.

| Deck | Block and conditions | Figures |
|---|---|---|
| `mim.sp` | `cap_mim_m3_1` at golds_core's w and l, AC at 1 MHz | C_FLY, C_OUT |
| `stage_res.sp` | stage and Cfly, 0.5 mA forced through each loop, DC, codes 0 to 5 | loop1, loop2 |
| `bottom_plate.sp` | stage off, CB swung 0 to 1.2 V with CT following at VIN/2 above it | C_BP |
| `stage_fire.sp` | stage and Cfly, a fire on every decision, VOUT held at 1.2 V, codes 0 to 5 | charge per fire into VOUT and from VIN, phase input charge |
| `drivers.sp` | stage with CT held at VIN and CB at ground, a fire on every decision | driver charge from VIN |
| `quiescent.sp` | golds_core with VOUT held 20 mV above VREF, so EVAL runs and nothing fires | I_Q_VIN |
| `ctrl.sp` | golds_ctrl on 1.2 V, decision clock, fire on every second decision, up-shifters as loads | I_CTRL |
| `eff_0m75.sp` | whole converter with the controller netlist, 0.75 mA | transistor efficiency |

In `stage_fire.sp` and `drivers.sp` each phase runs from 4 ns after the decision edge (the EVAL
width) to the next edge. The quiescent run fails when P1 or P2 rises or when EVAL does not run,
and it is measured over 2 to 3 us, after the bias has started.

## Fit

- R_FSL(n) is (loop1 + loop2) / (2 duty). Seeman's sum of R_i a_i^2 / D_i with a_i = 1/2 gives
  (loop1 + loop2)/2 for switches that conduct for the whole decision, and duty is the fraction
  for which they actually conduct (`doc/failures/model_conduction.md`).
- The gross charge per fire is the measured charge into VOUT plus C_BP VOUT/2. R_SSL and duty are
  fitted by Gauss-Newton to that charge over the six codes, on the relative misfit, so that code 0
  weighs as much as code 5.
- Q_GATE(n) is all the VIN charge of a fire beyond q_fire/2 in `stage_fire.sp` (drivers and the
  CT node's own capacitance), plus the charge that the phase sources give the stage's phase
  inputs, which golds_phase's buffers draw from VIN in the converter. The driver charge of
  `drivers.sp` is printed beside it as `q_driveN_pc` and is the larger part.
- I_CTRL is the controller's VOUT current over one whole 64-decision window.

The bench stops with a message and a non-zero exit when ngspice fails or a measure is missing,
when the fit does not converge, or when R_SSL^2, duty, a resistance, a charge, a capacitance or
a current has the wrong sign. agree_pts is the distance between the model's segmented efficiency
at 750 uA and the transistor efficiency at 0.75 mA, and gain_0m3_pts is segmented minus all-on at
300 uA, both from the model.

## Results at tt

One run of `signoff sim signoff/golds.toml model --corner tt`, working copy of branch fit with
the code later committed as 4fb057a, VIN 3.3 V, 27 C. Block figures come from the schematic with the extracted stage, the efficiencies
marked "model" from the model sweep, and the 0.75 mA efficiency from the schematic of the whole
converter with the extracted stage.

| Parameter | Value |
|---|---|
| R_SSL | 27.5 ohm |
| duty | 0.730 |
| fit misfit, rms | 2.6% |
| R_FSL(1) ... R_FSL(6) | 550, 360, 247, 177, 127, 57.3 ohm |
| C_BP | 5.41 pF |
| Q_GATE(1) ... Q_GATE(6) | 2.69, 3.29, 3.92, 4.57, 5.27, 6.83 pC |
| driver charge alone, 1 ... 6 segments | 0.65, 1.19, 1.76, 2.37, 3.07, 4.73 pC |
| phase input charge per fire | 1.19 to 1.26 pC |
| I_Q_VIN | 27.5 uA |
| I_CTRL | 9.18 uA |
| C_FLY, C_OUT | 500 pF, 4.50 nF |

| Load (mA) | Model, segmented (%) | Model, all on (%) |
|---|---|---|
| 0.05 | 25.27 | 31.21 |
| 0.1 | 33.24 | 42.39 |
| 0.3 | 46.18 | 56.16 |
| 0.75 | 53.84 | 62.30 |
| 1.8 | 60.56 | 64.72 |
| 3 | 65.31 | 65.27 |

The transistor run at 0.75 mA settled at code 2, as the model did, and gave 53.76% over 1.73 us of
whole cycles from 3.5 us, with no low decision. The model gives 53.84%, so agree_pts is 0.08
(limit 3). Its transient took 382 CPU s, and the whole bench 721 CPU s with one ngspice thread.

Segmentation costs efficiency in the model at every load below 2.5 mA (gain_0m3_pts is -9.98,
against the stretch goal of +5). The charges that a fire costs whatever its size (the phase
inputs, the CT node and the bottom plate) are as large as the driver charge that segmentation
saves, and fewer segments mean more, smaller fires for the same load.

## Results at slow

One run at slow (ss, VIN 3.0 V, -20 C, high resistors and low MIM density), commit 4fb057a, from
the same sources as at tt. The fit gave R_SSL 36.4 ohm, duty 0.740, an rms misfit of 4.6%,
C_FLY 445 pF, I_Q_VIN 22.1 uA and I_CTRL 9.02 uA. Model and transistors both settled at code 3
at 0.75 mA, with 57.72% from the model and 56.29% from the transistors, so agree_pts is 1.43.
gain_0m3_pts is -10.41. The whole bench took 725 CPU s.

## Results at fast

One run at fast (ff, VIN 3.6 V, 85 C, low resistors and low MIM density), commit 4a99fa5. The fit
gave R_SSL 27.8 ohm, duty 0.729, an rms misfit of 1.9%, I_Q_VIN 35.8 uA and I_CTRL 10.5 uA. Both
settled at code 2 at 0.75 mA, with 50.29% from the model and 49.86% from the transistors, so
agree_pts is 0.43. gain_0m3_pts is -7.85. The whole bench took 733 CPU s.

## Circuit fault

The fault `phase_eval_width` (`tests/faults/phase_eval_width.patch`) draws the long pull-down
XD4 of golds_phase's EVAL width delay at l=4 in place of l=20, so the EVAL pulse after a falling
CLK edge is much shorter. No block run behind the model sees it: the stage runs take their phase
timing from their own sources, and the quiescent run keeps every phase off. It must fail
model_agreement. We tried five slips on a scratch copy, each with
`signoff sim signoff/golds.toml model --corner tt` on the cells of this branch:

| Slip in golds_phase | Transistor run at 0.75 mA | agree_pts |
|---|---|---|
| phase-2 request decoded from tog in place of togb | VOUT never rises (-0.55 V under the load) | none, the bench stops |
| XD2 at l=0.5 and XD4 at l=2, both EVAL pulses short | VOUT -0.59 V | none, the bench stops |
| XD4 at l=2 | VOUT held at 1.00 V | none, the bench stops |
| XD4 at l=8 | 54.47% at code 2, model 54.07% | 0.40, not caught |
| XD4 at l=4 | 60.02% at code 2, model 54.15% | 5.87, caught |

The first three stop the bench, which fails the row but gives no figure, and they would fail
every converter row as well. The l=4 slip leaves a converter that regulates at the right code
and still moves efficiency by almost 6 points against the model, so it is the planted fault.
Why the shorter pulse raises the measured efficiency was not studied. The model's own terms
moved by less than 1 uA of I_Q_VIN.

In the clean-clone run of `.ci/run` at commit 16d4c50, with the routed controller, the slip
moved agree_pts to 6.05, 4.28 and 3.34 points at tt, slow and fast, so model_agreement caught it
at every corner. That rerun of the model bench at three corners came after every other run and
took 931 s of wall time on mostly idle cores. The same slip also fails the phase bench of
`signoff/blocks.toml`, whose FIRE stays high over consecutive edges. `signoff sim
signoff/blocks.toml phase` on a patched copy read EVAL pulses of 1.57 and 0.86 ns at tt in place
of 3.88 and 4.18 ns, dead times of -1.93 and -4.40 ns at tt and -1.82 and -4.08 ns at fast, and
phase_sequence 0 at tt, slow and fast; `signoff run signoff/blocks.toml --only faults` then
passed both faults of that file, with 12 to 24 s of analysis for each phase run. So the fault is now aimed at phase_sequence there, the shortest
row it moves, and CI no longer reruns the model bench under it. No other fault is aimed at
model_agreement; the row still fails when the bench cannot take its figure, as the first three
slips above show.

## Circuit fault on a model figure

The specification asks that one circuit fault move a figure of the model. A slip in a block that
golds_phase does not reach is needed for that, because the model's block runs take their phases
from their own sources. The fit reads the bottom-plate wire load of `cells/golds_core.sp`
(`CBP`, through `core_values`) in its stage resistance, fire charge and bottom-plate runs, so a wrong estimate there
moves the model's terms as it would move a real converter's.

`tests/faults/bottom_plate_estimate.patch` enters that load as 20 pF, 4% of Cfly, in place of
5 pF. The `model_fit` bench (`python3 -m golds.model_bench --fit`) runs the model's block runs,
fit and sweep without the transistor run, and the row `model_efficiency_1m8` of
`signoff/golds.toml` holds the specification's 1.8 mA limit of 52% on the model's own figure at
each corner and its VIN. The fault is aimed at that row, so it reruns about 5 minutes of block
decks at each corner instead of the model bench's 20.

Runs of `signoff sim signoff/golds.toml model_fit --corner fast`, schematic except the
extracted stage and the routed controller, on the cells as they are now (kept-on segment of
32 um) and, as a first try, on those of commit 0c62630 (kept-on segment of 44 um,
`doc/failures/kept_on_segment.md`), each with and without the slip:

| Cells | Corner | model_eff_1m8_pct | with the slip | model_eff_0m1_pct | with the slip | c_bp_pf with the slip |
|---|---|---|---|---|---|---|
| 32 um kept-on segment | fast | 54.24 | 47.46 | 27.12 | 18.60 | 20.42 |
| 44 um, commit 0c62630 | fast | 54.18 | 47.32 | 28.74 | 22.39 | 20.41 |
| 44 um, commit 0c62630 | tt | 59.96 | 53.19 | 32.62 | 22.96 | 20.41 |

The slip is caught at fast, where the model's 1.8 mA figure at 3.6 V has the least margin. In
the clean-clone run of `.ci/run` at commit 38afb61 the fault group read 53.35, 60.54 and 47.46%
at tt, slow and fast under the slip (60.05, 67.49 and 54.24% without it) and took 320 s. At
50 pF the stage fit left its physical range and the bench gave no figure, which fails the row
but says nothing about the model, so 20 pF is the planted value. The model's 0.1 mA figure is
not used for the row: at fast it reads 28.74% against 30.32% on transistors with the 44 um
segment (psm bench, same cells), below the PSM limit without any slip, so a row on it would
fail as built. That gap of 1.6 points is the model's error at PSM, where each fire stands alone
and the fit's averaged bottom-plate and gate terms count least well. The bench took 560 CPU s at
fast on the 32 um cells, 4 decks at a time.

## Band edges on the fitted plant

`make model-edges RUN='...'` (`model/golds_edges.sv`, driven by `golds/edges.py`) runs the RTL
controller on the real-number model with the plant that the model bench fitted at each corner of a
signoff run, at every load from 50 to 3,000 uA in steps of 10 uA. Each load is reached three ways:
from reset, after 8 windows at 3 mA and after 8 windows at 0.05 mA. After 24 windows to settle, it
records the code at each of the next 32 window ends. `doc/band_edges.md` is its output for the
fits of the clean-clone run at commit 7a03bea (two cores); the fits of the run at 16d4c50 gave the
same table. It takes about 4 minutes in one Icarus process, and CI does not run it.

No load holds two codes by its history, as hysteresis would: at every band edge of every corner a
stretch of 10 to 130 uA alternates between two codes window after window, in every history. The
widest are codes 3 and 4 at 1,450 to 1,550 uA (tt), 840 to 900 uA (slow) and 1,950 to 2,080 uA
(fast), and codes 4 and 5 at 2,150 to 2,270 uA (tt), 1,260 to 1,310 uA (slow) and 2,880 to
3,000 uA (fast), the top of the load range, where the mean of a window reaches 1.239 V at most. The
thresholds are set from the controller's own CAP table at tt (`rtl/golds_ctrl.sv`), not from the
capacities that each corner's plant has; setting them from the fitted plant, and putting the worst
boundary loads into the controller's bench, is open (`review_10_hysteresis_plant` in
`signoff/pending`). The search is a model result; no load of it has been run on transistors.
