# PSM efficiency and no-load current

At 0.1 mA in PSM the stage fires only every few hundred ns, but both comparators decide on every
clock edge and the clock path makes an EVAL pulse on both edges. Those blocks run at 40 million
decisions a second whatever the load, so they set the efficiency at 0.1 mA and nearly all of the
no-load current. The limits are a PSM efficiency of at least 30% at every corner and at most
40 uA with no load at tt.

The clean-clone run of `.ci/run` at commit 6e5b2e5 gave 28.0% at fast, 32.2% at tt and 33.5% at
slow, and 41.0 uA with no load at tt (38.4 uA over a span without fires).

## Split by block

A copy of the psm deck (not committed) fed every block of `golds_core` from VIN through its own
0 V source, and each section of `golds_cmp` and `golds_phase` as well. It ran with `ngspice -b`
on a deck put together as signoff does (models, corner, cells of commit 20e57f6, controller as
transistors). It used the Sparse solver, because with KLU the 0 V sources inside subcircuits made
the run about 20 times slower (a 0.3 us piece took 15 s without them and more than 300 s with
them). The currents are averaged over the span that the psm post takes, whole two-fire cycles at
equal VOUT after PSM entry. Figures in uA from VIN, schematic.

| Part | tt | fast | Budget at fast |
|---|---|---|---|
| power stage (VIN minus the blocks below) | 69.9 | 66.3 | 54 |
| golds_cmp x2 | 21.7 | 28.2 | 16 |
| of which preamps | 6.7 | 10.7 | |
| of which EVAL inverters | 2.9 | 3.4 | |
| of which StrongARMs | 9.0 | 10.7 | |
| of which decision gating, SR latch and output | 3.1 | 3.4 | |
| golds_phase | 16.8 | 20.4 | 8 |
| of which clock gate | 1.4 | 1.9 | |
| of which EVAL width delay | 2.6 | 2.9 | |
| of which edge XOR | 3.8 | 5.1 | |
| of which EVAL buffers | 6.3 | 8.3 | |
| of which toggle, requests, non-overlap and phase buffers | 2.7 | 2.2 | |
| golds_drv x24 | 2.5 | 2.1 | |
| golds_start | 1.1 | 1.8 | |
| golds_bias | 1.0 | 1.6 | 2 |
| golds_dnls x4 | 0.5 | 0.7 | 1 |
| golds_upls x5 | 0.0 | 0.0 | |
| total | 113.6 | 121.1 | 89 |
| efficiency over that span | 32.1% | 27.6% | |

The runs are `split0_tt` (1,020 CPU s) and `split0_fast` (1,030 CPU s). The fast copy read 27.6%
over its own span, against 28.0% in the CI run, because the span is one pair of fires.

Three things stand out:

- The EVAL buffers and the edge XOR take 13 uA at fast, more than the delay chain. They were
  built from w=1 to w=4 devices and drive the wide request NOR inputs as well as the comparators.
- The StrongARMs switch input devices of w=4 l=1 and latch devices of w=2 on every decision.
- The two flops in `golds_start` are clocked by EVALB long after they have done their job.

## Attempts

A deck of the VIN-side control alone (bias, divider, both comparators, `golds_phase`,
`golds_start` and three shifters, with VOUT held 20 mV above VREF so that nothing fires) was used
to size each change before the long runs. It ran in about 35 CPU s per corner and printed the
current of each section and the EVAL width on both CLK edges. Its totals at fast were 50.9 uA for
the design of commit 20e57f6 and 34.3 uA after attempt 1.

### Attempt 1

- `golds_phase`: clock gate, edge XOR and EVAL buffers at close to minimum size. The EVAL width
  delay has two stages that are slow on their pull-down alone (l=5 and l=20) and no MOS
  capacitors, so every CLK edge passes one long device. The EVAL width came out at 3.2 to 4.0 ns
  at tt, 3.7 to 4.5 ns at slow and 3.0 to 3.9 ns at fast (control deck), against 3.8, 4.3 and
  3.6 ns before.
- `golds_cmp`: StrongARM input pair w=1 l=1 (was w=4 l=1), latch w=0.84 (was w=2), tail w=1
  (was w=4), EVAL inverter w=0.84.
- `golds_start`: the flop clock is gated off once the start-up latch has set.

The preamps were left alone, because their tail current sets the decision lag
(`doc/failures/comparator_lag.md`).

### Attempt 2

The trip spread at fast grew with the smaller StrongARM pair of attempt 1, to a lowest low
threshold of 3.17% against a limit of 3%. Attempt 2 keeps everything of attempt 1 but widens
that pair to w=2 l=1, twice the area, to bring its offset down by a factor of 1.4.

### Figures

All from `signoff sim signoff/golds.toml BENCH --corner CORNER`, schematic, one run each. The
attempt 2 runs used the cells of commit 7c63043, and attempt 1 the same cells with the smaller
StrongARM pair. Trip figures are the range over 30 mismatch samples.

| Run | CI run at 6e5b2e5 | Attempt 1 | Attempt 2 |
|---|---|---|---|
| psm.eff_pct, fast | 28.0% | 31.9% (556 CPU s) | 31.6% (492 CPU s) |
| psm.eff_pct, tt | 32.2% | 36.2% (449 CPU s) | 36.0% (549 CPU s) |
| psm.eff_pct, slow | 33.5% | not run | 37.5% (580 CPU s) |
| noload.iin_ua, tt | 41.0 uA | 29.9 uA (774 CPU s) | 30.0 uA (783 CPU s) |
| trip.reg_offset_mv, fast | -4.0 to 3.0 | -6.5 to 4.5 (335 CPU s) | -6.0 to 3.5 (363 CPU s) |
| trip.low_below_pct, fast | 3.71 to 4.50 | 3.17 to 4.79 | 3.38 to 4.71 |
| trip, tt | -2.5 to 4.5 mV, 3.79 to 4.46% | not run | -4.5 to 2.5 mV, 3.54 to 4.58% (339 CPU s) |
| trip, slow | -3.5 to 3.0 mV, 3.75 to 4.38% | not run | -4.5 to 2.5 mV, 3.54 to 4.63% (316 CPU s) |
| step.undershoot_mv, tt | 63.1 | not run | 62.7 (282 CPU s) |
| step.recover_us, tt | 1.87 | not run | 1.79 |

Attempt 1 met both current rows but was not kept, because its low threshold sat 0.17% from its
limit at fast. Attempt 2 is kept. It meets the PSM efficiency at every corner with 1.6% to spare
at fast and the no-load current with 10 uA to spare, and the trip rows hold at every corner with
their margin to the low-threshold limit down from 0.71% to 0.38%. Its step run at tt moved by
less than 0.5 mV of undershoot and 0.1 us of recovery.

The preamps (10.7 uA at fast) and the power stage are now the largest terms. Three preamp bias
units in place of four, with the loads raised to keep the gain and the output common mode, would
save about 2.7 uA at fast, at the cost of decision lag. It has not been tried, because both rows
are met without it.

### With the drawn stage

The clean-clone run of `.ci/run` at commit e3f763b simulates the extracted `golds_stage` and
the hold-down device of `golds_dnls` (`doc/failures/dnls_ramp.md`) together with attempt 2.
It read 34.4%, 33.6% and 30.0% of PSM efficiency at tt, slow and fast, and 31.7 uA of no-load
current at tt. The stage's wiring (4.8 pF, most of it on the driver nets and the P1 and P2
tracks) takes about 1.1 points at fast, so the fast corner is met with 0.04 points to spare.

## Quiescent split on the current cells

A scratch copy of the model's quiescent deck (VOUT 20 mV above VREF, so EVAL runs on both edges
and nothing fires) with a 0 V source in every block's VIN gave the split below. Schematic,
`ngspice -b`, 0.05 ns maximum step, averaged over 1.5 to 2 us, cells of commit e012bb6. With a
0.2 ns step the tt total read 26.9 uA, and with a 2 ns step 27.6 uA. The fast total is higher
than the 34.0 uA that was quoted before because it uses the fast corner's low resistors, which
raise the bias and both preamp tails.

| Block | tt | fast |
|---|---|---|
| golds_cmp, regulation | 7.58 uA | 10.59 uA |
| of which preamp | 3.37 uA | 5.70 uA |
| golds_cmp, low | 7.46 uA | 10.36 uA |
| of which preamp | 3.37 uA | 5.70 uA |
| golds_phase, no phase fired | 8.57 uA | 10.16 uA |
| of which EVAL width delay | 2.89 uA | 3.53 uA |
| of which EVAL buffers | 3.28 uA | 3.72 uA |
| of which edge XOR | 1.36 uA | 1.60 uA |
| of which clock gate | 1.04 uA | 1.31 uA |
| golds_dnls on EVAL | 1.61 uA | 1.82 uA |
| golds_bias | 1.05 uA | 1.81 uA |
| all | 26.27 uA | 34.78 uA |

Inside the EVAL width delay, 1.7 uA at tt charges d1, which carries the gate of the l=20
pull-down XD4 (8.4 um2). The cuts tried on `golds_phase` and why they were not kept are in
`doc/failures/eval_path_current.md`.

## Kept-on segment and the routed controller

With the controller as the stock flow routed it, the clean-clone run of `.ci/run` at commit
58821c7 read 31.59, 30.33 and 28.73% of PSM efficiency at tt, slow and fast, below the limit at
fast. Three changes followed:

- e012bb6: every transistor of the kit's cells gets drain and source junctions
  (`flow/write_spice.py`), which the specification asks of every simulated device. In the model's
  controller deck at tt the controller's draw from VOUT went from 23.1 uA without them to
  26.7 uA with them (`doc/flow.md`), so this change alone lowers the PSM figure.
- 0115386: the clock tree is built without insertion delay or dummy loads, 9 `clkbuf_2` in place
  of 18, and the same deck read 23.6 uA.
- 1a61530: the kept-on segment grew from 32 to 44 um of S1, with segment 1 from 16 to 4 um so
  that codes 1 to 5 kept their width (`doc/packets.md`). Each fire costs the bottom plate, the
  CT node, the phase buffers and the decisions that wait for it whatever its size, so a larger
  PSM packet (34 pC in place of 24 at tt) spreads that cost over more charge. PSM ripple was
  13.5 mV at fast against 50 mV, which left room for it. This change was taken back.

Runs of `signoff sim signoff/golds.toml BENCH --corner CORNER` at commit 0c62630, which holds
all three changes (schematic, extracted stage, routed controller with its junctions):

| Figure | tt | slow | fast |
|---|---|---|---|
| psm.eff_pct | 35.14% | 34.82% | 30.32% |
| psm.eff_pins_pct (CLK and VREF added to the input) | 35.08% | 34.76% | 30.27% |
| psm.ripple_mv | 15.2 | 7.3 | 18.8 |
| eff_1m8.eff_pct, VIN 3.3 V | 59.85% | not run | not run |
| step.recover_us | 1.98 | 0.24 | 2.51 |
| model, i_ctrl_ua | 24.81 | 24.06 | 25.53 |
| model, i_q_vin_ua | 27.26 | 22.01 | 35.94 |
| model, efficiency at 0.1 mA, segmented and all on | 32.62%, 38.69% | 33.39%, 43.32% | 28.74%, 32.64% |

The model figures at slow and fast come from the `model_fit` bench, which runs the same block
decks without the transistor run. PSM efficiency was met at every corner, but step recovery at
fast missed its limit of 2 us, because the larger segment carries most of the 1.8 mA step in PSM
and the low decision, the only way out of PSM, came 0.88 us after the step
(`doc/failures/kept_on_segment.md`). The kept-on segment is back at 32 um.

With the 32 um segment, the clean-clone run of `.ci/run` at commit 38afb61 read 31.82, 31.25
and 28.42% of PSM efficiency at tt, slow and fast (31.76, 31.21 and 28.37% with the CLK and VREF
power added to the input), and 35.55 uA with no load at tt, against 31.59, 30.33 and 28.73% and
38.81 uA at commit 58821c7 (the no-load figure there was one span without the correction for
Cout's charge, `doc/measure.md`). The junctions and the smaller clock tree moved the fast figure
by -0.31 points between those two runs; the model gives 27.12% at fast on the 32 um cells
(`model_fit`). The clean-clone run at commit b9ef671, whose only change on this path is the start
sequence of `golds_start` (nothing that draws current in PSM), read 32.31, 30.74 and 28.94%.
The figure moved by about half a point at each corner, up at tt and fast and down at slow,
with no change to the PSM circuit, which is more than a tenth of the margins the row would have.
The likely cause is how few PSM cycles the span holds. Read from the raw files of that run,
single phase-1 cycles after PSM entry gave 29.9 to 34.2% at tt (six cycles of 0.32 to 0.37 us),
25.2 to 33.8% at slow (fourteen of 0.15 to 0.20 us) and 27.8 to 30.0% at fast (five of 0.47 to
0.50 us), each with its own VOUT difference between its ends of up to 0.9 mV. The post's span of
about 2 us, whose ends it picks for equal VOUT, averages only four to fourteen such cycles,
and which of them it holds changes with any shift of the start-up. Copies of that run's psm deck at tt and fast, run by hand to 15 us in place of 7 us,
read 32.56% at tt over 9.25 us of PSM (5.11 to 14.36 us) and 28.72% at fast over 9.15 us
(4.31 to 13.46 us), with VOUT equal at the span's ends within 0.05 mV. Spans of 3 us started
every microsecond read 32.16 to 32.77% at tt and 27.96 to 28.97% at fast. So the row at fast
is missed by about 1.3 points whatever the span, and a span that holds the figure to a tenth
of a point needs about 9 us of PSM, 900 to 1,800 s more analysis at each corner than the bench
runs now; the bench was left as it is. What is left
to win at fast lies in the VIN-side control (36 uA at fast in the model's quiescent run, split by
block above) and in the controller's sequence after a low, which would let a larger PSM packet
keep step recovery; both change the architecture and need a review first.

## Preamp tail with high-sheet loads

The preamp tails are a quarter of the VIN-side control, so we tried half the tail current
with the output pole kept in place by a smaller load. Two bias units in place of four, with
loads of `res_xhigh_po_0p35` at l = 108.5 (about 800 kohm, a quarter of the parasitic area of
the present 400 kohm `res_high_po`), kept the output common mode within 10 mV of the present
cell at tt. A scratch deck of `golds_bias` and one `golds_cmp` (not committed, models and
corners as in the trip deck, no mismatch) ramped VOUT through VREF at 0.6 mV/ns, the slope of
the 1.8 mA step, and timed the zero crossing of the preamp's differential output against that
of the input.

| Corner | Present cell: lag, VIN current | Two units, xhigh loads: lag, VIN current |
|---|---|---|
| tt | 18.2 ns, 9.06 uA | 31.3 ns, 7.41 uA |
| slow | 18.7 ns, 6.90 uA | 31.4 ns, 5.64 uA |
| fast | 19.5 ns, 13.22 uA | 28.3 ns, 10.44 uA |

The currents are those of the bias and one comparator together. The lag grew by 9 to 13 ns,
so the load resistor's own capacitance does not set the pole. The likely node is the one
between the wide input pair and its cascode, whose capacitance is divided by the cascode's
transconductance; that node was not probed. A decision would then act about two edges late,
as in
`doc/failures/comparator_lag.md`, and the cell is unchanged.
