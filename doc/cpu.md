# Simulation cost

The whole converter is about 1,400 thick-oxide BSIM4 transistors switching on every edge of a
20 MHz clock, plus the controller, whose 169 kit cells add about 8,000 circuit equations. Every
figure below comes from the schematic, with one ngspice thread for each run.

## Cost of each run in CI

The tables come from one run of `.ci/run` on a clean clone with an empty HOME at commit b9ef671,
on a machine with 8 cores, and are printed by `python3 -m golds.cpu build/signoff/golds` and
`python3 -m golds.cpu build/signoff/blocks`. The time is ngspice's own transient analysis time
(`rusage trantime`), without the load of the kit's models and the post script. It runs with the
clock, so with the block configuration beside the converter's, and the model decks side by side,
it reads up to twice what the same run takes alone, and the block runs, which ran at a lower
priority, read up to three times. The trip rows hold 30 mismatch samples each.
The whole-converter decks simulate the extracted `golds_stage`; eff_1m8, psm, noload and
powerdown carry the routed controller with the junctions of its kit cells. The eff_1m8 and
no-load decks stop once their figure is taken, so their simulated time is where they ended. The
model's decks do not print their cost in this form and are not in the first table; each bench
prints its CPU time as `cpu_s`: the model bench 1,586, 1,663 and 1,740 s at tt, slow and fast,
and the `model_fit` bench 601, 569 and 591 s.

| Runs | Count | Simulated per run (us) | Analysis (s) | Per simulated us (s) | Time points per run |
|---|---|---|---|---|---|
| noload / tt | 1 | 12.60 | 2624 | 208.3 | 31248 |
| psm / slow | 1 | 7.00 | 2441 | 348.8 | 20288 |
| proof / tt | 1 | 19.00 | 2274 | 119.7 | 94759 |
| psm / tt | 1 | 7.00 | 2207 | 315.3 | 18537 |
| psm / fast | 1 | 7.00 | 2119 | 302.8 | 18186 |
| eff_1m8 / fast_vdd_3.3 | 1 | 7.50 | 2021 | 269.5 | 24114 |
| eff_1m8 / slow_vdd_3.3 | 1 | 6.30 | 1772 | 281.2 | 21052 |
| eff_1m8 / tt_vdd_3.3 | 1 | 6.30 | 1704 | 270.4 | 20159 |
| wake / slow | 1 | 9.50 | 977 | 102.9 | 50127 |
| wake / tt | 1 | 9.50 | 944 | 99.4 | 46112 |
| regulation / slow_iload_0.003 | 1 | 7.50 | 830 | 110.7 | 44783 |
| wake / fast | 1 | 9.50 | 812 | 85.5 | 44322 |
| step / slow | 1 | 9.45 | 787 | 83.3 | 48496 |
| step / tt | 1 | 9.45 | 768 | 81.3 | 45348 |
| vin_ramp / slow | 1 | 16.00 | 762 | 47.6 | 58128 |
| regulation / fast_iload_0.003 | 1 | 7.50 | 752 | 100.3 | 39573 |
| step / fast | 1 | 9.45 | 701 | 74.2 | 45390 |
| regulation / tt_iload_0.003 | 1 | 7.50 | 691 | 92.1 | 38530 |
| regulation / fast_iload_5e-05 | 1 | 7.50 | 673 | 89.7 | 32872 |
| regulation / slow_iload_5e-05 | 1 | 7.50 | 656 | 87.4 | 34505 |
| trip / tt | 30 | 6.75 | 606 | 3.0 | 11310 |
| regulation / tt_iload_5e-05 | 1 | 7.50 | 509 | 67.8 | 32506 |
| trip / fast | 30 | 6.75 | 403 | 2.0 | 12142 |
| trip / slow | 30 | 6.75 | 336 | 1.7 | 10744 |
| powerdown / fast_temp_85 | 1 | 2.00 | 109 | 54.4 | 1605 |
| bias / fast | 1 | 39.50 | 68 | 1.7 | 53949 |
| powerdown / slow_temp_85 | 1 | 2.00 | 65 | 32.6 | 1605 |
| powerdown / tt_temp_85 | 1 | 2.00 | 63 | 31.7 | 1605 |
| bias / tt | 1 | 39.50 | 56 | 1.4 | 51156 |
| bias / slow | 1 | 39.50 | 51 | 1.3 | 50177 |
| all | 117 | | 28782 | | |

The block benches of `signoff/blocks.toml`, whose 31 runs per block are the nominal tt run and
30 mismatch samples:

| Runs | Count | Simulated per run (us) | Analysis (s) | Per simulated us (s) | Time points per run |
|---|---|---|---|---|---|
| start / tt | 31 | 2.10 | 6663 | 102.4 | 3787 |
| upls / tt | 31 | 0.36 | 2620 | 234.7 | 1849 |
| phase / tt | 31 | 0.45 | 2412 | 172.9 | 2835 |
| start_power / fast_state_8 | 1 | 14.00 | 524 | 37.4 | 21041 |
| start_power / tt_state_8 | 1 | 14.00 | 460 | 32.9 | 20220 |
| start_power / slow_state_8 | 1 | 14.00 | 452 | 32.3 | 19652 |
| decisions / slow | 1 | 1.65 | 303 | 183.4 | 17050 |
| decisions / tt | 1 | 1.65 | 301 | 182.5 | 17104 |
| decisions / fast | 1 | 1.65 | 286 | 173.3 | 17099 |
| bias / tt | 1 | 39.50 | 224 | 5.7 | 51156 |
| start / fast | 1 | 2.10 | 216 | 102.6 | 3893 |
| start / slow | 1 | 2.10 | 199 | 94.9 | 3510 |
| start_power / fast_state_5 | 1 | 4.01 | 199 | 49.6 | 7509 |
| start_power / tt_state_5 | 1 | 4.01 | 198 | 49.4 | 6927 |
| start_power / fast_state_2 | 1 | 4.01 | 198 | 49.4 | 7540 |
| start_power / tt_state_6 | 1 | 4.01 | 194 | 48.4 | 6933 |
| start_power / tt_state_7 | 1 | 4.01 | 190 | 47.4 | 6931 |
| start_power / fast_state_6 | 1 | 4.01 | 185 | 46.3 | 7534 |
| start_power / fast_state_1 | 1 | 4.01 | 185 | 46.0 | 7511 |
| start_power / fast_state_7 | 1 | 4.01 | 184 | 45.9 | 7526 |
| start_power / tt_state_2 | 1 | 4.01 | 184 | 45.8 | 6963 |
| start_power / slow_state_3 | 1 | 4.01 | 181 | 45.2 | 6900 |
| start_power / fast_state_4 | 1 | 4.01 | 181 | 45.2 | 7515 |
| start_power / tt_state_1 | 1 | 4.01 | 181 | 45.1 | 6918 |
| start_power / fast_state_0 | 1 | 4.01 | 179 | 44.6 | 7506 |
| start_power / slow_state_2 | 1 | 4.01 | 179 | 44.6 | 6895 |
| start_power / slow_state_1 | 1 | 4.01 | 178 | 44.3 | 6882 |
| start_power / tt_state_0 | 1 | 4.01 | 177 | 44.2 | 6928 |
| start_power / tt_state_3 | 1 | 4.01 | 176 | 44.0 | 6959 |
| start_power / fast_state_3 | 1 | 4.01 | 176 | 43.9 | 7540 |
| start_power / slow_state_4 | 1 | 4.01 | 173 | 43.2 | 6871 |
| start_power / tt_state_4 | 1 | 4.01 | 173 | 43.2 | 6923 |
| start_power / slow_state_0 | 1 | 4.01 | 169 | 42.1 | 6865 |
| start_power / slow_state_7 | 1 | 4.01 | 167 | 41.6 | 6910 |
| start_power / slow_state_5 | 1 | 4.01 | 159 | 39.8 | 6896 |
| start_power / slow_state_6 | 1 | 4.01 | 155 | 38.7 | 6890 |
| faults / phase_eval_width / phase / fast | 1 | 0.45 | 125 | 278.1 | 5083 |
| faults / phase_eval_width / phase / tt | 1 | 0.45 | 115 | 255.2 | 4837 |
| phase / fast | 1 | 0.45 | 85 | 188.0 | 2845 |
| phase / slow | 1 | 0.45 | 83 | 183.7 | 2800 |
| upls / fast | 1 | 0.36 | 81 | 224.6 | 1852 |
| faults / phase_eval_width / phase / slow | 1 | 0.45 | 80 | 178.2 | 3409 |
| upls / slow | 1 | 0.36 | 75 | 208.5 | 1842 |
| trip / tt | 1 | 6.75 | 68 | 10.1 | 11210 |
| faults / vdiv_ratio / trip / tt | 1 | 6.75 | 59 | 8.7 | 11691 |
| dnls / tt | 31 | 0.70 | 28 | 1.3 | 3540 |
| drivers / slow | 1 | 0.25 | 23 | 92.1 | 1544 |
| drivers / tt | 1 | 0.25 | 22 | 86.3 | 1533 |
| drivers / fast | 1 | 0.25 | 21 | 85.1 | 1528 |
| dnls / fast | 1 | 0.70 | 1 | 1.1 | 3540 |
| dnls / slow | 1 | 0.70 | 1 | 1.1 | 3540 |
| all | 171 | | 19848 | | |

The stage's own configuration (`signoff/golds_stage.toml`) took about 25 s and prints no
transient cost.

The `start_power` runs of the block configuration print no simulated time in the CI run, so
the table takes it from the deck (4.01 us for the eight states and 14 us for the ramp, state 8);
the deck now prints it.

The whole run took 5,006 s of wall time, over the 80 minutes (4,800 s) that the project holds
itself to, against 5,046 s at commit 38afb61 and a goal of 20 minutes. The converter's spec group
took 4,618 s and its fault group 241 s; the block configuration took 2,690 s for its rows and
134 s for its faults, beside the converter's. `/usr/bin/time` around the whole of `.ci/run`
counted 35,965 s of user and 229 s of system CPU time over all its processes. A `make
ctrl-spice` run at the lowest priority (`nice -n 19`) shared the machine throughout. What changed
since 38afb61:

- The block configuration ran at `nice -n 5` beside the converter's, meant to leave the
  converter's first runs the cores and to take those that its last runs leave idle. It did not:
  its runs stretched over the first 47 minutes, the converter's first eight runs ended 29 to 44
  minutes after signoff started against 28 to 39 at 38afb61, and the model bench started 51
  minutes after signoff against 45. The Makefile runs it at the same priority again after this
  run; running it after the converter's first runs was not tried.
- `start_power` adds 27 block runs, about 5,700 s of analysis at the lower priority and about
  1,100 s when run alone beside a few others. What it buys is the start from every power-up state and a VIN ramp
  at three corners (`doc/failures/power_up_state.md`).
- `vin_ramp` at slow adds one whole-converter run of 16 us, 762 s, which ran from 66 to 78 minutes
  inside the model bench's time and did not lengthen the run. What it buys is a start on a VIN
  ramp with EN tied to VIN, on the whole converter.
- Timeline, in minutes from the start of `.ci/run` (signoff started at 2.5): the eff_1m8, psm,
  proof and no-load runs ended between 31 and 47, the d_cosim benches by 63, trip, bias, flow
  and logic by 70, the `model_fit` bench at 73, the model bench's transistor runs from 53 to 79,
  and the fault group from 79 to 83.

## Levers that were measured

Whole decks at tt, one run each, made by `signoff sim` and rerun by hand (analysis CPU seconds
and user seconds of ngspice as noted):

| Deck | Setting | CPU | Figures |
|---|---|---|---|
| step, 8.5 us, RTL | reltol 2e-3 (the benches' setting) | 310 s (user) | undershoot 68.2 mV, recovery 1.897 us, code settled 1.977 us |
| step, 8.5 us, RTL | reltol 1e-4, the reference | 784 s (user) | 64.2 mV, 1.897 us, 1.977 us |
| step, 8.5 us, RTL | reltol 2e-3, `set xtrtol=7` | 129 s (user) | 62.2 mV, 1.893 us, 1.927 us |
| step, 8.5 us, RTL | reltol 2e-3, xtrtol 7, bypass | 87 s (user) | 64.3 mV, 1.850 us, 3.527 us (code 3 before 4) |
| eff_1m8, 6 us, netlist | default | 727 s (user) | 61.83% |
| eff_1m8, 6 us, netlist | bypass | 512 s (user) | 61.80% |
| eff_1m8, 6 us, netlist | gated controller clocks | 731 s (user) | 61.78% |
| eff_1m8, 6 us, netlist | gated clocks and bypass | 517 s (user) | 61.75% |
| psm, 7 us, netlist | default | 710 s (user) | 31.56%, span of 0.70 us |
| psm, 7 us, netlist | bypass | 490 s (user) | 32.25%, span of 1.05 us |
| noload, 10.5 us, netlist, gated clocks | default | 991 s (user) | 38.42 uA over 7 to 10.5 us without a fire |
| noload, 10.5 us, netlist, gated clocks | bypass | 669 s (user) | 38.16 uA over the same span |
| trip, one sample | `tran` with a 10 ns largest step | 14.4 s against 14.9 s (user) | trip points moved by up to 3.5 mV |

What we took from these runs:

- xtrtol 7 halved the cost of the d_cosim decks and moved the step figures by less than a tenth
  of their margins, but in the clean-clone run of 5112c2d two runs at fast stopped on time
  reversals in Icarus's shim, so no deck sets it (doc/failures/xtrtol.md).
- Bypass moved the code path of the step run, because its window count sits at a band edge, so
  the d_cosim decks do not use it. It saves about 30% on the netlist decks. The eff_1m8 figure
  moved by 0.03 points and the no-load input current without fires by 0.7%, so those two benches
  use it. The psm figure moved by 0.7 points, but the two runs took spans of two and three cycles
  at different fires, so the cause cannot be told apart from the span, and the psm bench runs
  without bypass.
- Gating the controller's clocks, so that only the decision counter is clocked on every edge,
  saved no CPU time, because ngspice evaluates every device at every time point. It lowered the
  controller's draw from VOUT: with no load VOUT fell at 1.1 mV per us with the gated clocks
  against 1.7 mV per us before (5 against 8 uA on 4.5 nF), so the design keeps it.
- A larger largest step in the trip deck saved little and moved the trip points.

### Stopping once the figure is taken, and looser tolerances

A second set of runs was made at commit 412efdc and on the changes that followed it, with the
Yosys netlist, by `signoff sim` at one corner and by hand on the decks it generated. Most of them
shared the eight cores with eight to sixteen other runs. ngspice's analysis time runs with the
clock, not with the process's CPU time, so it reads high when runs share a core, and memory
traffic slows each run too: a 1.5 us piece of the eff_1m8 deck took 205 s of user time beside
nine other runs and 135 s alone (130 s of analysis time). Times in the same table are comparable
with each other only.

Pieces of 1.5 us of the eff_1m8 deck at tt, each beside nine other runs:

| Setting | User time | Time points | Newton iterations |
|---|---|---|---|
| KLU and bypass (the deck's setting) | 205 s | 3,956 | 21,712 |
| without bypass | 267 s | 3,936 | 21,527 |
| reltol 2e-3 | 158 s | 2,681 | 16,932 |
| trtol 14 | 161 s | 2,697 | 17,320 |
| reltol 2e-3 and trtol 14 | 110 s | 1,739 | 12,127 |
| method=gear | 315 s | 6,692 | 33,452 |

Whole decks, against the deck's own run at the same corner (analysis time beside other runs):

| Deck | Setting | Run | Figure | Reference |
|---|---|---|---|---|
| eff_1m8, tt | as committed before, 6 us | 935 s | 60.128% | |
| eff_1m8, tt | reltol 2e-3 and trtol 14 | 530 s | 55.12%, code 2 | 60.128% at code 4 |
| eff_1m8, tt | reltol 2e-3 | 732 s | none, the code changed at 5.91 us | 60.128% |
| eff_1m8, tt | trtol 14 | 721 s | 60.039% | 60.128% |
| eff_1m8, tt | stop once the code has held 1.2 us | ends at 4.80 us | 60.126% | 60.128% |
| eff_1m8, slow | the same stop | ends at 4.80 us | 60.543% | 60.822% |
| eff_1m8, fast | the same stop | ends at 5.40 us | 58.175% | 58.060% |
| eff_1m8, tt, slow, fast | the same stop and trtol 14 | ends at 4.80, 4.80, 5.40 us | 59.61, 61.66, 57.93% | as above |
| noload, tt | as committed before, 17.5 us | 1,951 s | 31.735 uA over 7.45 us | |
| noload, tt | stop after two fires past the burst | ends at 12.2 us, 1,508 s | 31.735 uA over the same span | 31.735 uA |
| noload, tt | the same stop and trtol 14 | ends at 11.4 us | 32.12 uA over 6.12 us | 31.735 uA |
| model, transistor run at 0.75 mA, tt | stop once the code has held 1.2 us | ends at 4.80 us | 53.27% | 53.76% at 9440db1 |
| model, transistor run at 0.75 mA, tt | trtol 14 | 6 us | 53.47% | 53.76% |
| model, controller deck, tt | first window after reset in place of the second | 1.7 us in place of 3.3 us | 9.258 uA | 9.179 uA |

What we took from these runs:

- reltol 2e-3 changed the controller's path in the netlist decks (the code went to 2, or changed
  late in the run), so those decks keep the default reltol.
- trtol 14 moved the eff_1m8 figure by up to 0.84 points against a tenth of its margin of 0.88
  at slow, the model's transistor figure by 0.29 points against 0.29 at tt, and the no-load
  current by 0.39 uA against 0.83 uA. No deck uses it.
- The eff_1m8 deck and the no-load deck stop once their figure is taken. The eff_1m8 figure moved
  by 0.002, 0.28 and 0.12 points at tt, slow and fast, within a tenth of its margins (0.81, 0.88
  and 0.61 points), and the run ends at 4.8 to 5.4 us in place of 6 us. The no-load deck took the
  same span as before and ends at 12.2 us in place of 17.5 us. Both still run to their old stop
  when the condition is not met (`benches/held_code.spi`, `benches/noload.sp`).
- The model's transistor run over 1.2 us of settled code moved its figure by 0.49 points, more
  than a tenth of the agreement's margin at tt (0.29 points), so it keeps its whole span to 6 us.
  The fire pattern at 0.75 mA repeats over more than a microsecond.
- The model's controller deck takes the first window after reset, 0.9% above the second.
- The psm deck is unchanged, because its figure at fast (30.04% against 30%) leaves no margin to
  measure a change against.

The eff_1m8 run starts its load at 0.6 us, so that at tt and fast the code holds from about
2.5 us (doc/failures/eff_limit_cycle.md). With no load a fire comes only about every 5 us and
the no-load figure needs two fires of the same phase, so that deck runs to at least 12 us.

## The routed controller in the netlist decks

From commit 87d8c51 the netlist decks (eff_1m8, psm, noload, powerdown and the model bench's
controller and transistor runs) carry the controller that the stock flow routed, in place of the
Yosys netlist (`doc/flow.md`). Pieces of 1.5 us of the eff_1m8 deck at tt, run by hand two at a
time, gave the cost of each form (analysis time, and user time with the load of the deck):

| Controller netlist | Devices | Equations | Time points | Analysis (s) | User (s) |
|---|---|---|---|---|---|
| Yosys | 1,605 | 13,279 | 7,910 | 251 | 363 |
| Yosys, body network off | 1,605 | 8,464 | 7,876 | 226 | 348 |
| routed, clkbuf_16 tree, fingers merged | 2,322 | 17,232 | 8,998 | 439 | 634 |
| routed, clkbuf_16 tree, fingers merged, body network off | 2,322 | 10,266 | 9,030 | 357 | 550 |

Before its fingers were merged the routed netlist had 3,264 devices and cost 2.4 times the Yosys
one; merged, 1.75 times. These hand runs had no `.spiceinit`, so their load took 110 to 190 s.
signoff runs every deck with `SPICE_USERINIT_DIR` pointing at a `.spiceinit` of its own that sets
`ngbehavior=hsa`, under which ngspice keeps only the model bin that each instance uses. The same
routed piece with that setting loaded in 14 s, where without it the load grows with the square of
the device count (800 kit devices in 7.7 s, 3,200 in 195 s, one inverter chain each). A generated
deck rerun by hand should therefore be run with that `.spiceinit` (`SPICE_USERINIT_DIR` set to
the run's `spice/` folder), or its load time read apart from its analysis time.

The body network (`rbodymod` = 0 on each controller transistor, by one `alter` line each before
the run) was compared on whole decks at tt, on the routed netlist with the clkbuf_2 tree, each
pair run side by side by `signoff sim` on the sources of commit 87d8c51, the second with the
`alter` lines added:

| Deck | Body network on (the kit's model) | Body network off | Margin | Moved by |
|---|---|---|---|---|
| noload, tt | 38.81 uA, fires 2.63 us apart, 1,714 s | 36.66 uA, fires 3.15 us apart, 1,424 s | 1.19 uA | 2.15 uA |
| psm, tt | 31.59%, 1,900 s | 31.78%, 1,704 s | 1.59 points | 0.19 points |

Both moves are more than a tenth of the margin, so no deck sets it, and the comparisons at slow
and fast, and of eff_1m8 and the model bench, were stopped. The no-load figure averages the input
current over a whole fire cycle, and the cycle's length depends on where in the clock period each
fire falls, so part of the move may be that and not the body network itself; it was not told
apart.

## CI wall time

CI has 7,200 s for the whole of `.ci/run`. Runs of it on a clean clone with an empty HOME, on the
eight-core build machine:

| Commit | What changed before it | Wall time | Result |
|---|---|---|---|
| 20ea962 | | 6,283 s | the efficiency, PSM and power-down benches stopped at once on a configuration error |
| c519bca | those benches run | over 7,200 s | CI stopped it inside the spec group |
| fb8b255 | KLU in every deck, `set xtrtol=7` in the d_cosim decks, trip sweep at 4 and 0.5 mV | 3,841 s | every d_cosim run stopped on time reversals (doc/failures/xtrtol.md) |
| 0432ff8 | xtrtol taken out, controller clock from EVAL, 15.5 us no-load run, trip ramps after 1 us | 7,130 s | SIGNOFF FAIL: only the no-load row (41.7 uA), not yet listed |
| 5112c2d | one bridge threshold, xtrtol 7 again, bypass in the netlist decks, gated controller clocks, 17.5 us no-load run | 1,272 s | SIGNOFF FAIL: the step run and the 0.05 mA regulation run at fast stopped on time reversals |
| 6e5b2e5 | xtrtol taken out again | 1,399 s | SIGNOFF OPEN: every failed row is listed in `signoff/pending` |
| c9208d4 | records of the run above, and a renamed variable in the step post | 1,377 s | SIGNOFF OPEN, with the same figures |
| e3f763b | drawn and extracted stage, block configuration beside the converter, cuts in quiescent current | 1,809 s | SIGNOFF PASS for the stage and the blocks, SIGNOFF OPEN for the converter |
| 53760ed | records of the run above (docs and the project's rows of `signoff/pending`) | 1,732 s | the same verdicts and figures, without `make crossings` running beside it |
| f4dabf3 | packet deck at the default reltol, docs | 1,644 s | the same verdicts and figures |
| 9440db1 | model bench, controller bench, stock flow, driver bench, fault of the EVAL width | 4,695 s | SIGNOFF PASS for the stage, the blocks and the converter |
| f08f79e | model decks side by side, divider fault on the nominal trip run, eff_1m8 and no-load decks stopped once their figure is taken, shorter start bench, decisions bench, latch watch | 3,303 s | SIGNOFF PASS for the stage, the blocks and the converter |
| 87d8c51 | routed controller in the netlist decks, fingers merged, clock tree of clkbuf_2 | stopped after its spec group (about 4,400 s) | psm_efficiency failed at fast (28.73%); stopped to list it |
| 16d4c50 | psm_efficiency listed in `signoff/pending` | 4,329 s | SIGNOFF PASS for the stage and the blocks; SIGNOFF FAIL for the converter, whose only failed row, psm_efficiency, was listed under the key `psm_efficiency` in place of `golds:spec:psm_efficiency`, so signoff did not match it |
| 7a03bea | EVAL width fault aimed at the phase bench in place of the model bench, key of the pending row corrected | 11,376 s on two cores (`taskset -c 0,1`); no eight-core run | SIGNOFF PASS for the stage and the blocks, SIGNOFF OPEN for the converter |
| 38afb61 | kit-cell junctions in the routed controller, clock tree of 9 clkbuf_2, decks that measure after two kept window ends, no-load correction for Cout's charge, `model_fit` bench and the bottom-plate fault | 5,046 s | SIGNOFF PASS for the stage and the blocks, SIGNOFF OPEN for the converter (PSM efficiency at fast) |
| b9ef671 | power-up states and VIN ramp of golds_start (27 block runs, one whole-converter ramp), the block configuration at `nice -n 5`, controller deck's read instants | 5,006 s | SIGNOFF PASS for the stage and the blocks, SIGNOFF OPEN for the converter (PSM efficiency at fast) |

The run at 9440db1 added the model bench at three corners (1,055, 1,173 and 1,077 CPU s at tt,
slow and fast, as the bench prints its own `cpu_s`, most of it the whole-converter run at
0.75 mA) and the model fault, which reruns that bench at every corner (920, 999 and 1,017 CPU s).
signoff runs the faults after the rows, so the three fault runs of the model bench took most of
the 1,952 s of the fault group, with five of the eight cores idle. The flow bench took 135 s of
wall time on two cores. The ngspice runs that `python3 -m golds.cpu` reads (the model bench's
own decks are not among them) summed to 15,385 CPU s in the converter's configuration. What the
model fault buys is the only check that the model bench sees a circuit slip outside its block
runs; it was caught at tt (5.87 points) and slow (7.70 points), not at fast (2.20 points). At
f08f79e it read 5.87, 7.69 and 2.18 points, and took 597 s of wall time. At 16d4c50, with the
routed controller, it read 6.05, 4.28 and 3.34 points, caught at every corner, and the fault group
took 931 s.

## Two cores

A clean-clone run of `.ci/run` at commit 7a03bea, with an empty HOME, under `taskset -c 0,1` on
the eight-core machine, took 11,376 s (3 h 9 min) of wall time against the 110-minute budget,
and ended with rc 0: SIGNOFF PASS for the stage and the blocks, and SIGNOFF OPEN for the
converter, whose only failed row is psm_efficiency (31.59/30.33/28.73%, the same figures as at
16d4c50). `/usr/bin/time` counted 22,446 s of user and 136 s of system CPU time; the converter's
spec group took 11,231 s and its fault group 2 s, and the block configuration's rows took
2,426 s beside it. The most memory in use, read every 30 s, was 7.8 GB. signoff and the model
bench each ran two runs at a time, as the affinity mask allows. While it ran, the other six
cores ran two searches of the real-number model (one Icarus process of about 4 minutes each) and
pytest, and nothing else. That commit moved the EVAL width fault from the model bench
to the phase bench of the block configuration (doc/model_fit.md), so no fault reruns the model
bench any more. The run used 3,928 s less user CPU time than the eight-core run at 16d4c50,
which also counts the three fault reruns of the model bench and the slower progress of runs that
share the memory system with seven others.

Before that run, no two-core run was made of the routed controller's commits. `/usr/bin/time` around the
clean-clone `.ci/run` at commit 16d4c50 on eight cores counted 26,374 s of user and 170 s of
system CPU time over all its processes. Two cores would have to share that work, so such a run
would last at least 13,272 s (221 minutes), twice the 110-minute budget, even with both cores busy
throughout. The same measure was not taken at f08f79e.

At f08f79e (Yosys netlist), a run under `taskset -c 0,1` was stopped after 6,600 s (110 minutes)
without a verdict. By then the stage's configuration and the block configuration had passed, and
the converter's configuration had finished 25 of its runs: noload, psm, eff_1m8, proof, wake,
step, regulation and powerdown at every corner they run at. Still to come were the model bench at
three corners, the 90 trip runs, bias, flow and logic, and the fault group.

## Clock edges through d_cosim

The RTL controller closed its windows after 58 to 63 decisions while the bridge into d_cosim had
two thresholds (doc/failures/bridge_edges.md). With one threshold, the tt step deck (8.5 us, step
at 4.55 us) was run once with the RTL and once with the controller's transistor netlist in place
of the RTL and its bridges, at reltol 2e-3:

| | RTL through d_cosim | transistor netlist |
|---|---|---|
| window ends (us) | 2.527, 4.127, 6.452, 8.052 | 2.604, 4.204, 6.454, 8.055 |
| codes | 2, PSM at 4.15, 5 at 4.80 (low), 4 at 6.48 | 2, PSM at 4.23, 5 at 4.80 (low), 3 at 6.48, 4 at 8.08 |
| undershoot | 62.2 mV | 61.8 mV |
| recovery | 1.89 us | 1.84 us |
| code settled | 1.93 us | 3.53 us |

Both close windows exactly 64 decisions (1.600 us) apart, and both restart the window after the
low decision at the same point. The netlist left reset 69 ns later, which moves its window ends by
77 ns. From the codes it chose, the window that follows the low decision counted 16 or more fires
at code 5 with the RTL and 15 or fewer with the netlist, either side of the edge between the
bands of codes 3 and 4, so the netlist took one more window to reach code 4. The netlist's WEND
output also pulsed at 7.28 us, 33 decisions after a window end, which we read as a decode glitch
where the decision count goes from 31 to 32. Inside the controller that term acts only at clock
edges and, with the gated clocks, through a latch that is closed while the count changes. The RTL run of this comparison had `set xtrtol=7`, and the netlist run had no
XSPICE device.
