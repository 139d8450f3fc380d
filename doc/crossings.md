# Block benches and the crossings

Every block of the control path and of the switch drive has a short bench of its own in
`benches/blocks/`. Each one feeds its block through source resistors with real edges, loads it
with the cells that follow it in `golds_core`, and prints its figures and one 0/1 figure that sums
up its checks. The benches, their corners and their rows are in `signoff/blocks.toml`, which the
make targets run through `signoff sim`.

| Target | Runs |
|---|---|
| `make block-BLOCK-tt`, `-slow`, `-fast` | one bench at one corner of the specification |
| `make block-BLOCK-mc` | the block's mismatch row, 30 samples at tt (`SAMPLES=N` to change) |
| `make blocks` | every block bench at tt, slow and fast |
| `make crossings` | every block bench, trip and bias once at both crossings |

BLOCK is one of `upls`, `dnls`, `drivers`, `phase` and `start`. A new block, such as the
loop resistance of golds_stage, needs a `[[bench]]` and its rows in `signoff/blocks.toml` and its
name in `BLOCKS` in the Makefile. The crossings then pick it up as well.

## Corners

The three corners of the specification are repeated in `signoff/blocks.toml`. The crossings put
the passives at the opposite extreme to the transistors:

| Corner | Devices | VIN | Temperature | Resistors and MIM |
|---|---|---|---|---|
| cross_ss | ss | 3.6 V | -20 C | low |
| cross_ff | ff | 3.0 V | 85 C | high |

The block rows name tt, slow and fast, so a whole `signoff run` of the configuration leaves the
crossings out. `make crossings` passes them with `--corner`.

## Checks

A level counts as reached within 10% of its rail. The other rules are the block's own:

| Block | Bench | Passes when |
|---|---|---|
| golds_upls | `upls.sp` | at VOUT 1.0 V and 1.2 V both edges reach their rail within 25 ns (one decision) of the input edge, and OUT stays low while ENA is low with IN high |
| golds_dnls | `dnls.sp` | with IN low, OUT stays below 30% of VOUT (a logic low) wherever VOUT is above 0.3 V during a 0.3 us ramp, a 4 ns EVAL-wide pulse comes through to the rail, and both levels are reached |
| golds_drv | `drv.sp` | the code-5 S3 gate reaches both rails, FORCE alone switches it, neither SEG nor FORCE keeps it off, and the charge drawn from VIN per cycle beyond the gate charge is at most the gate charge |
| golds_drvp | `drvp.sp` | the same for the code-5 S1 gate |
| golds_stage drivers | `drivers.sp` | the S1 and S3 gates of segment 5 reach both rails with SEGH5, FORCE alone switches them, neither keeps them off, and the kept-on segment follows ENA |
| golds_phase | `phase.sp` | with golds_stage (24 drivers and their switches, Cfly across CT and CB, VOUT held) as load, the last switch of the ending phase is off before the first switch of the next one is on at both transitions, and over 16 decisions with 3 skips the phases alternate, one for each fire |
| golds_start | `start.sp` | everything off with EN low, FORCE within one decision of enable, HOLD released within two decisions of RDY, rst_n and the release of the force within one decision of the first low decision above the trip, and a dip below the trip forcing all segments within two decisions and until the shifted code reads all six, with rst_n staying high |

A switch counts as off only within 10% of VIN of its off rail and as on once its gate has moved
10% of VIN away from it, which is harsher than the switch thresholds. The start bench uses the
kit-level golds_bias, golds_vdiv and both golds_cmp, so RDY and LOW come from the real blocks.
Its VOUT is a source that ramps through the low trip at 0.97 us and dips 50 mV below it at
1.35 us. The crossings above ran on an earlier, slower timeline (through the trip at 1.45 us and
the dip at 2.05 us), which was shortened to save CI time.

## Drivers inside golds_stage

The drivers were first benched as a cell of their own (`drv.sp` and `drvp.sp`, golds_drv and
golds_drvp into the code-5 S3 and S1). Their results below come from that cell at commit c2c9aa1.
The drivers have since become flat devices of the same sizes inside the leaf cell golds_stage,
so those two benches and their rows were taken out, and the phase and start benches now load
their blocks with golds_stage. The phase bench on the new load gave 2.89 ns and 3.52 ns of dead
time at tt (schematic, `signoff sim signoff/blocks.toml phase --corner tt` on the working copy
after the merge); the crossings were not run again on it.

`benches/blocks/drivers.sp` now benches the drivers in place. It runs golds_stage with Cfly
across CT and CB and VOUT held, segments 1 to 4 off, and the phases as golds_phase gives them
(19 ns, 5 ns apart, through 1 kohm). It checks that the S1 and S3 gates of segment 5 reach their
rails with SEGH5, that FORCE alone switches them, that neither keeps them off, and that the
kept-on segment follows ENA. Its row is stage_drivers. From
`signoff sim signoff/blocks.toml drivers --corner tt,slow,fast,cross_ss,cross_ff` on the working
copy of commit 1ccb3be (schematic of golds_stage):

| Figure | tt | slow | fast | cross_ss | cross_ff |
|---|---|---|---|---|---|
| P2 to S3 gate, on and off (ns) | 0.59, 0.76 | 0.64, 0.81 | 0.56, 0.74 | 0.55, 0.71 | 0.65, 0.82 |
| P1 to S1 gate, on and off (ns) | 0.72, 0.94 | 0.78, 1.03 | 0.71, 0.90 | 0.65, 0.88 | 0.83, 1.04 |
| highest off S3 gate, lowest off S1 gate (V) | 0.085, 3.16 | 0.063, 2.90 | 0.097, 3.43 | 0.082, 3.46 | 0.089, 2.88 |
| drive_ok | 1 | 1 | 1 | 1 | 1 |

The off gates move by up to 0.1 V of their rail when CT and CB swing, coupled through the
switches' overlap capacitance. This stays far from either threshold.

## Results at the crossings

All figures below come from the schematic, from `make crossings` at commit c2c9aa1
(working copy clean). Trip and bias are nominal runs without mismatch.

| Block | Figure | cross_ss | cross_ff |
|---|---|---|---|
| golds_upls | VOUT 1.0 V, IN rise to OUT rise (ns) | 4.16 | 0.95 |
| | VOUT 1.0 V, IN fall to OUT fall (ns) | 12.27 | 5.02 |
| | VOUT 1.0 V, slower edge to its rail (ns, limit 25) | 12.88 | 5.78 |
| | VOUT 1.2 V, slower edge to its rail (ns, limit 25) | 5.09 | 5.39 |
| | pass | 1 | 1 |
| golds_dnls | peak OUT during the VOUT ramp, share of VOUT (%, limit 30) | 0.12 | 1.06 |
| | IN rise to OUT rise, fall to fall (ns) | 0.74, 2.04 | 0.17, 1.23 |
| | 4 ns EVAL pulse at the output (ns) | 5.30 | 5.05 |
| | pass | 1 | 1 |
| golds_drv | PH to gate, on and off (ns) | 0.54, 0.74 | 0.66, 0.85 |
| | gate rise and fall, 10 to 90% (ns) | 0.46, 0.35 | 0.59, 0.44 |
| | gate charge, VIN charge per cycle (pC) | 0.54, 0.75 | 0.45, 0.62 |
| | VIN charge beyond the gate charge (%, limit 100) | 37.7 | 38.3 |
| | pass | 1 | 1 |
| golds_drvp | PH to gate, on and off (ns) | 0.68, 0.93 | 0.82, 1.08 |
| | gate rise and fall, 10 to 90% (ns) | 0.61, 0.54 | 0.81, 0.72 |
| | gate charge, VIN charge per cycle (pC) | 0.82, 1.01 | 0.71, 0.88 |
| | VIN charge beyond the gate charge (%, limit 100) | 22.9 | 24.9 |
| | pass | 1 | 1 |
| golds_phase | EVAL width after a rising and a falling CLK edge (ns) | 3.60, 3.30 | 4.80, 4.47 |
| | P1 to P2 and P2 to P1 non-overlap at the outputs (ns) | 3.01, 3.28 | 4.14, 4.51 |
| | dead time at the switches, 1 to 2 and 2 to 1 (ns, limit above 0) | 2.42, 3.01 | 3.37, 4.14 |
| | fires for 16 decisions with 3 skips, alternating | 13, yes | 13, yes |
| | pass | 1 | 1 |
| golds_start | EN to RDY (us) | 0.34 | 0.47 |
| | RDY to HOLD release (ns) | 15.3 | 5.7 |
| | ENA to FORCE (ns) | 0.34 | 0.37 |
| | low decision to rst_n (ns, limit 25) | 3.8 | 3.5 |
| | VOUT crossing 0.96 VREF to rst_n (ns) | 59.2 | 84.1 |
| | VLO when rst_n rises (V) | 1.174 | 1.182 |
| | rst_n to the release of the force (ns) | 0.45 | 0.58 |
| | VOUT below the trip to FORCE (ns) | 24.0 | 24.6 |
| | all six segments to the release of the low force (ns) | 1.73 | 1.94 |
| | pass | 1 | 1 |
| golds_cmp, golds_vdiv | regulation trip minus VREF (mV, limit -15 to 15) | 0.5 | -0.5 |
| | low trip below the regulation trip (%, limit 3 to 5) | 4.13 | 4.08 |
| golds_bias | bias start-up, worse of two enables (us, limit 1) | 0.12 | 0.33 |

Every block works at both crossings, and every row is met there.

## Results at the three corners

From `make blocks` at commit c2c9aa1 (working copy clean), schematic.

| Block | Figure | tt | slow | fast |
|---|---|---|---|---|
| golds_upls | VOUT 1.0 V, slower edge to its rail (ns, limit 25) | 6.18 | 11.95 | 4.88 |
| | VOUT 1.2 V, slower edge to its rail (ns, limit 25) | 5.12 | 6.15 | 4.45 |
| | VOUT 1.0 V, IN rise to OUT rise, fall to fall (ns) | 1.23, 5.51 | 3.05, 11.25 | 0.90, 4.22 |
| golds_dnls | peak OUT during the VOUT ramp, share of VOUT (%, limit 30) | 0.16 | 0.15 | 0.88 |
| | IN rise to OUT rise, fall to fall (ns) | 0.43, 1.67 | 0.71, 2.38 | 0.15, 1.11 |
| | 4 ns EVAL pulse at the output (ns) | 5.23 | 5.67 | 4.95 |
| golds_drv | PH to gate, on and off (ns) | 0.60, 0.79 | 0.67, 0.84 | 0.56, 0.77 |
| | VIN charge beyond the gate charge (%, limit 100) | 37.4 | 35.1 | 40.0 |
| golds_drvp | PH to gate, on and off (ns) | 0.73, 1.00 | 0.79, 1.12 | 0.73, 0.94 |
| | VIN charge beyond the gate charge (%, limit 100) | 24.5 | 23.9 | 25.6 |
| golds_phase | EVAL width after a rising and a falling CLK edge (ns) | 4.10, 3.82 | 4.65, 4.33 | 3.82, 3.58 |
| | dead time at the switches, 1 to 2 and 2 to 1 (ns) | 2.86, 3.52 | 3.34, 4.04 | 2.61, 3.19 |
| golds_start | low decision to rst_n (ns, limit 25) | 3.6 | 3.3 | 3.8 |
| | VLO when rst_n rises (V) | 1.180 | 1.182 | 1.166 |

Every pass figure is 1 at all three corners. The driver skew that the dead time must cover is
the off delay of golds_drvp against the on delay of golds_drv, 0.40 ns at tt and 0.45 ns at slow,
well inside the 2.4 ns least dead time.

## Mismatch

Each mismatch row runs 30 samples with fixed seeds at tt (`make block-BLOCK-mc`), from the
schematic with the cells and benches of commit 67a3e4d, which equal those of c2c9aa1. The shifter's row was also run at slow and at cross_ss, 30 samples
each, with `signoff sim signoff/blocks.toml upls --corner cross_ss,slow --samples 30`. Every sample
passed.

| Block | Figure | Corner | Least | Greatest |
|---|---|---|---|---|
| golds_upls | VOUT 1.0 V, slower edge to its rail (ns, limit 25) | tt | 6.04 | 6.36 |
| | | slow | 10.76 | 13.73 |
| | | cross_ss | 11.12 | 15.18 |
| golds_dnls | peak OUT during the VOUT ramp, share of VOUT (%) | tt | 0.15 | 0.17 |
| | 4 ns EVAL pulse at the output (ns) | tt | 5.07 | 5.44 |
| golds_drv | VIN charge beyond the gate charge (%) | tt | 37.1 | 38.2 |
| golds_drvp | VIN charge beyond the gate charge (%) | tt | 24.4 | 24.6 |
| golds_phase | dead time at the switches, 1 to 2 (ns) | tt | 2.82 | 2.90 |
| | dead time at the switches, 2 to 1 (ns) | tt | 3.46 | 3.59 |
| golds_start | low decision to rst_n (ns) | tt | 3.58 | 3.67 |
| | RDY to HOLD release (ns) | tt | 1.99 | 25.8 |

RDY is asynchronous to EVALB, so the hold release falls anywhere in the following decision.

## Failures and findings

- golds_dnls let its output rise to 54% of VOUT while VOUT ramped, at fast and at cross_ff
  (0.32 V at VOUT 0.59 V). It now has a weak pull-down from the VIN side, and the note is in
  `doc/failures/dnls_ramp.md`. DCLK, DFIRE, DLOW and DRST all pass through this shifter, and the
  controller turned out to be sensitive to its fall time. A stronger pull-down (l=2) made the
  controller step down from code 4 at slow and 1.8 mA, so the weak one (l=8) was kept, and the
  whole-converter runs made with it are listed in that note.
- The first start bench timed rst_n from VOUT crossing 0.96 VREF and allowed three decisions.
  It missed at cross_ff with 84.1 ns, and the cause is outside golds_start. The low comparator's
  kickback pumps VLO up while VOUT is far below it, and the divider then settles slowly, so that
  VLO was still 1.18 V when VOUT crossed 1.152 V. The comparator first decided above its
  trip on the fourth edge after that crossing, and golds_start raised rst_n 3.5 ns later. The check now times rst_n from
  the low decision itself and prints the crossing figure beside it.
- Because of that pumping, VLO still stood at 1.17 to 1.18 V when rst_n rose, at every corner
  and crossing, against 1.152 V once settled. The start-up trip is therefore 20 to 30 mV above
  0.96 VREF. This can only hold the start-up force one or two decisions longer, but it belongs
  to golds_vdiv and golds_cmp, and the wake runs should be read with it in mind.
- golds_phase does not gate its requests with ENA. With FIRE high during power-down, P1 stays on
  until the first clock edge after enable, and the toggle then starts at phase 2. In golds_core
  HOLD keeps both comparator outputs low while EN is low, so this cannot happen there, and the
  bench holds FIRE low until the first edge.

## Not run

- The controller (golds_ctrl) at the crossings, and any whole-converter bench at the crossings.
- The golds_dff flop alone. It is exercised inside the phase and start benches.

## Rerun on the present cells

After the drivers moved into golds_stage and the comparator, phase, start and bias cells were cut
for quiescent current, `make crossings` was run again on the working copy of commit e3f763b
(schematic, 6 benches at both crossings). Every row held:

| Row | Lowest | Highest |
|---|---|---|
| upls_switch, dnls_levels, phase_sequence, start_sequence | 1 | 1 |
| phase_dead_12 (ns) | 2.74 (cross_ss) | 3.74 |
| phase_dead_21 (ns) | 2.89 (cross_ss) | 3.73 |
| reg_offset (mV), nominal | -0.5 | 2.0 (cross_ff) |
| low_threshold (%), nominal | 4.08 | 4.33 (cross_ff) |
| bias_startup (us) | 0.41 | 0.43 (cross_ff) |

Each range covers both crossings, and the corner named is the one that signoff reported as the
worst case.

## Stage resistance at the crossings

The loop resistance bench of golds_stage (`benches/stage_res.sp`, the row switch_resistance of
`signoff/golds_stage.toml`) was run once at both crossings on its capacitance-only extraction,
through a scratch copy of that configuration with the two crossing corners added, on the
working copy of commit a5e6c0e. The code-5 mean switch resistance was 16.8 ohm at cross_ss and
27.2 ohm at cross_ff, against at most 39 ohm. The loop resistances per code ran from 33 ohm
(code 5) to 324 ohm (PSM) at cross_ss and from 54 to 543 ohm at cross_ff.
