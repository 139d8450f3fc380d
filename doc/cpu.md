# Simulation cost

The whole converter is about 1,400 thick-oxide BSIM4 transistors switching on every edge of a
20 MHz clock, plus the controller, whose 169 kit cells add about 8,000 circuit equations. Every
figure below comes from the schematic, with one ngspice thread for each run.

## Cost of each run in CI

The tables come from one run of `.ci/run` on a clean clone with an empty HOME at commit 9440db1,
on a machine with 8 cores, and are printed by `python3 -m golds.cpu build/signoff/golds` and
`python3 -m golds.cpu build/signoff/blocks`. CPU is ngspice's own transient analysis time
(`rusage trantime`), without the load of the kit's models and the post script. The trip rows hold
30 mismatch samples each, and the fault rows rerun the low-threshold row with the divider fault
at every corner. The whole-converter decks simulate the extracted `golds_stage`. The block
configuration ran beside the converter's, so both shared the eight cores. The model bench's own
decks do not print their cost in this form and are not in the first table; the bench prints its
CPU time as `cpu_s` (1,055, 1,173 and 1,077 s at tt, slow and fast, and 920, 999 and 1,017 s
under the model fault). The flow bench took 135 s of wall time on two cores.

| Runs | Count | Simulated per run (us) | CPU (s) | CPU per simulated us (s) | Time points per run |
|---|---|---|---|---|---|
| noload / tt | 1 | 17.50 | 1456 | 83.2 | 35233 |
| psm / slow | 1 | 7.00 | 1104 | 157.7 | 16910 |
| proof / tt | 1 | 19.00 | 1092 | 57.5 | 94676 |
| psm / fast | 1 | 7.00 | 1025 | 146.4 | 15373 |
| psm / tt | 1 | 7.00 | 980 | 140.1 | 15589 |
| eff_1m8 / tt_vdd_3.3 | 1 | 6.00 | 844 | 140.7 | 16604 |
| eff_1m8 / slow_vdd_3.3 | 1 | 6.00 | 827 | 137.9 | 16402 |
| eff_1m8 / fast_vdd_3.3 | 1 | 6.00 | 809 | 134.9 | 16458 |
| step / slow | 1 | 9.45 | 475 | 50.3 | 48389 |
| faults / vdiv_ratio / trip / tt | 30 | 6.75 | 468 | 2.3 | 11728 |
| step / fast | 1 | 9.45 | 441 | 46.7 | 45560 |
| trip / fast | 30 | 6.75 | 439 | 2.2 | 12142 |
| trip / tt | 30 | 6.75 | 435 | 2.1 | 11310 |
| faults / vdiv_ratio / trip / fast | 30 | 6.75 | 435 | 2.1 | 12165 |
| step / tt | 1 | 9.45 | 396 | 41.9 | 45422 |
| regulation / slow_iload_0.003 | 1 | 6.00 | 396 | 66.0 | 35582 |
| trip / slow | 30 | 6.75 | 386 | 1.9 | 10744 |
| faults / vdiv_ratio / trip / slow | 30 | 6.75 | 385 | 1.9 | 10938 |
| wake / slow | 1 | 9.50 | 380 | 40.0 | 49912 |
| wake / tt | 1 | 9.50 | 361 | 38.0 | 46031 |
| regulation / tt_iload_0.003 | 1 | 6.00 | 347 | 57.9 | 30953 |
| wake / fast | 1 | 9.50 | 345 | 36.3 | 44499 |
| regulation / fast_iload_0.003 | 1 | 6.00 | 335 | 55.9 | 30823 |
| regulation / slow_iload_5e-05 | 1 | 6.00 | 334 | 55.7 | 28171 |
| regulation / fast_iload_5e-05 | 1 | 6.00 | 330 | 55.0 | 26561 |
| regulation / tt_iload_5e-05 | 1 | 6.00 | 241 | 40.2 | 26329 |
| bias / fast | 1 | 39.50 | 61 | 1.5 | 53949 |
| bias / tt | 1 | 39.50 | 59 | 1.5 | 51156 |
| bias / slow | 1 | 39.50 | 54 | 1.4 | 50177 |
| powerdown / tt_temp_85 | 1 | 2.00 | 53 | 26.5 | 1605 |
| powerdown / fast_temp_85 | 1 | 2.00 | 48 | 24.0 | 1605 |
| powerdown / slow_temp_85 | 1 | 2.00 | 42 | 21.2 | 1605 |
| all | 206 | | 15385 | | |

The block benches of `signoff/blocks.toml`, whose 31 runs per block are the nominal tt run and
30 mismatch samples:

| Runs | Count | Simulated per run (us) | CPU (s) | CPU per simulated us (s) | Time points per run |
|---|---|---|---|---|---|
| start / tt | 31 | 2.80 | 2337 | 26.9 | 5087 |
| upls / tt | 31 | 0.36 | 640 | 57.4 | 1849 |
| phase / tt | 31 | 0.45 | 609 | 43.6 | 2835 |
| bias / tt | 1 | 39.50 | 77 | 2.0 | 51156 |
| start / fast | 1 | 2.80 | 64 | 22.9 | 5172 |
| start / slow | 1 | 2.80 | 58 | 20.8 | 4656 |
| phase / fast | 1 | 0.45 | 23 | 51.4 | 2845 |
| trip / tt | 1 | 6.75 | 23 | 3.4 | 11210 |
| upls / slow | 1 | 0.36 | 22 | 60.5 | 1842 |
| phase / slow | 1 | 0.45 | 21 | 46.0 | 2800 |
| upls / fast | 1 | 0.36 | 16 | 43.5 | 1852 |
| dnls / tt | 31 | 0.70 | 10 | 0.5 | 3540 |
| drivers / slow | 1 | 0.25 | 7 | 27.5 | 1544 |
| drivers / tt | 1 | 0.25 | 7 | 26.6 | 1533 |
| drivers / fast | 1 | 0.25 | 6 | 25.4 | 1528 |
| dnls / slow | 1 | 0.70 | 0 | 0.5 | 3540 |
| dnls / fast | 1 | 0.70 | 0 | 0.4 | 3540 |
| all | 137 | | 3920 | | |

The stage's own configuration (`signoff/golds_stage.toml`: DRC, extraction, LVS, its DC
resistance bench at three corners and the layout fault) took about 30 s and prints no transient
cost.

The whole run took 4,695 s of wall time (17:27:51 to 18:46:06), against a goal of 20 minutes.
The converter's spec group took 2,723 s of it and its fault group 1,952 s, most of that the model
fault's three reruns of the model bench, which signoff starts after the rows. The converter's
ngspice runs report 15,385 s of analysis time, the model bench 6,241 s in all and the blocks
3,920 s, together well within what eight cores give in that wall time. At commit e3f763b the
reported analysis time had summed to more than eight cores could give in 1,809 s (13,716 s and
4,084 s), so those figures are upper bounds; we have not found out why. On two cores the
25,546 s reported in this run would take about 213 minutes, far more than the 110 allowed; this
was not run on a two-core machine. Against the run of 6e5b2e5, the netlist decks cost about
70% more per simulated us (eff_1m8 135 against 78, psm 136 to 154 against 93 to 113). Part of that
is the extracted stage (392 transistors against 324, and 4.8 pF of wiring in many small
capacitors), and part is the load of the block configuration on the same cores; the two were not
separated.

The benches that run the controller's RTL through d_cosim (regulation, wake, step and proof) cost
about 35 CPU s per simulated us. The benches that measure input current (eff_1m8, psm, noload and
powerdown) carry the controller's transistor netlist, because its current from VOUT is part of
what they measure. A Newton iteration of a netlist deck costs 4.4 times one of an RTL deck: on
2 us pieces at tt, the RTL deck (step) solved 4,458 equations in 19,156 iterations with 20.2 s of
device load time, and the netlist deck (eff_1m8) 12,679 equations in 30,087 iterations with
138.6 s.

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

The eff_1m8 run is 6 us and starts its load at 0.6 us, so that at tt and fast the code holds from
about 2.5 us (doc/failures/eff_limit_cycle.md). The no-load run is 17.5 us, because a fire comes
only about every 5 us with no load and the figure needs two fires of the same phase.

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

The run at 9440db1 added the model bench at three corners (1,055, 1,173 and 1,077 CPU s at tt,
slow and fast, as the bench prints its own `cpu_s`, most of it the whole-converter run at
0.75 mA) and the model fault, which reruns that bench at every corner (920, 999 and 1,017 CPU s).
signoff runs the faults after the rows, so the three fault runs of the model bench took most of
the 1,952 s of the fault group, with five of the eight cores idle. The flow bench took 135 s of
wall time on two cores. The ngspice runs that `python3 -m golds.cpu` reads (the model bench's
own decks are not among them) summed to 15,385 CPU s in the converter's configuration. What the
model fault buys is the only check that the model bench sees a circuit slip outside its block
runs; it was caught at tt (5.87 points) and slow (7.70 points), not at fast (2.20 points).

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
