# Simulation cost

The whole converter is about 1,400 thick-oxide BSIM4 transistors switching on every edge of a
20 MHz clock, plus the controller, whose 169 kit cells add about 8,000 circuit equations. Every
figure below comes from the schematic, with one ngspice thread for each run.

## Cost of each run in CI

The table comes from one run of `.ci/run` on a clean clone with an empty HOME at commit 6e5b2e5,
on a machine with 8 cores, and is printed by `python3 -m golds.cpu build/signoff/golds`. CPU is
ngspice's own transient analysis time (`rusage trantime`), without the load of the kit's models
and the post script. The trip rows hold 30 mismatch samples each, and the fault rows rerun the
low-threshold row with the divider fault at every corner.

| Runs | Count | Simulated per run (us) | CPU (s) | CPU per simulated us (s) | Time points per run |
|---|---|---|---|---|---|
| noload / tt | 1 | 17.50 | 1025 | 58.6 | 39242 |
| psm / slow | 1 | 7.00 | 791 | 113.0 | 17644 |
| psm / tt | 1 | 7.00 | 720 | 102.9 | 17254 |
| psm / fast | 1 | 7.00 | 651 | 92.9 | 16548 |
| proof / tt | 1 | 19.00 | 631 | 33.2 | 100304 |
| eff_1m8 / fast_vdd_3.3 | 1 | 6.00 | 470 | 78.3 | 17172 |
| eff_1m8 / tt_vdd_3.3 | 1 | 6.00 | 470 | 78.3 | 17312 |
| eff_1m8 / slow_vdd_3.3 | 1 | 6.00 | 467 | 77.8 | 16765 |
| faults / vdiv_ratio / trip / fast | 30 | 6.75 | 416 | 2.1 | 12776 |
| faults / vdiv_ratio / trip / slow | 30 | 6.75 | 402 | 2.0 | 13082 |
| trip / tt | 30 | 6.75 | 392 | 1.9 | 13282 |
| faults / vdiv_ratio / trip / tt | 30 | 6.75 | 385 | 1.9 | 13198 |
| trip / slow | 30 | 6.75 | 382 | 1.9 | 13089 |
| trip / fast | 30 | 6.75 | 379 | 1.9 | 12755 |
| step / slow | 1 | 9.45 | 328 | 34.7 | 50805 |
| wake / slow | 1 | 9.50 | 321 | 33.8 | 50426 |
| step / fast | 1 | 9.45 | 311 | 32.9 | 48659 |
| step / tt | 1 | 9.45 | 308 | 32.6 | 48826 |
| wake / fast | 1 | 9.50 | 295 | 31.0 | 46721 |
| wake / tt | 1 | 9.50 | 293 | 30.8 | 48066 |
| regulation / slow_iload_0.003 | 1 | 6.00 | 224 | 37.3 | 36394 |
| regulation / tt_iload_0.003 | 1 | 6.00 | 212 | 35.3 | 32993 |
| regulation / fast_iload_0.003 | 1 | 6.00 | 210 | 35.0 | 32639 |
| regulation / slow_iload_5e-05 | 1 | 6.00 | 203 | 33.8 | 30063 |
| regulation / fast_iload_5e-05 | 1 | 6.00 | 188 | 31.3 | 28849 |
| regulation / tt_iload_5e-05 | 1 | 6.00 | 185 | 30.8 | 29207 |
| powerdown / fast_temp_85 | 1 | 2.00 | 34 | 17.0 | 1605 |
| powerdown / tt_temp_85 | 1 | 2.00 | 33 | 16.6 | 1605 |
| powerdown / slow_temp_85 | 1 | 2.00 | 33 | 16.6 | 1605 |
| bias / fast | 1 | 6.50 | 12 | 1.9 | 11531 |
| bias / tt | 1 | 6.50 | 12 | 1.8 | 11832 |
| bias / slow | 1 | 6.50 | 11 | 1.8 | 11235 |
| all | 206 | | 10794 | | |

The whole run took 1,399 s of wall time (the spec group 1,227 s, the divider fault 167 s),
against a goal of 20 minutes. The runs hold 10,794 s of analysis time, so eight cores need at
least 22 minutes for it, and the no-load run alone takes 17 minutes. On two cores the same work
needs at least 90 minutes of analysis time, plus about 2 s of model loading for each of the 206
runs, inside the 110 minutes allowed; this was not run on a two-core machine.

Against the goals: the d_cosim decks run at 31 to 37 CPU s per simulated us, not 20, because
xtrtol could not be kept (below). The decks with the transistor netlist ran at 131 to 167 CPU s per
simulated us before. Bypass brought eff_1m8 to 78 and noload to 59, about half, while psm, which
runs without bypass, is at 93 to 113.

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
