# Step recovery at 3.6 V and -20 C

The step rows hold over the whole VIN and temperature range, but CI ran the step bench only at
tt, at ss with 3.0 V and -20 C and at ff with 3.6 V and 85 C. Run at 3.6 V and -20 C with tt
devices, the 0.1 to 1.8 mA step from PSM read a recovery of 2.30 us against 2 us (undershoot
58.6 mV, code settled after 2.35 us), schematic with the extracted stage and the RTL controller
(`signoff sim signoff/golds.toml step --corner tt --at vdd=3.6 --at temp=-20`, commit 368182e
with the rows of that crossing added). With ff devices the same deck did not start the
converter at all, for a separate reason (`doc/failures/headroom_resistor_op.md`).

## Cause

PSM was left on the low decision alone, 4% below the reference. Cold, at 3.6 V and with tt or
ff devices, the kept-on segment firing on every decision carries most of the 1.8 mA, so VOUT
sags slowly to that trip: in the tt run the low decision came 0.68 us after the step. Code 5 then
held for a whole 64-decision window from the first quiet decision, and at 1.8 mA each code-5
fire of phase 1 with the phase-2 fire that follows it lifted VOUT to as much as 1.257 V, above
the band, until the window closed 2.35 us after the step. Recovery was the sag plus one window,
and the sag grows as the kept-on segment gets stronger. `doc/failures/kept_on_segment.md`
describes the same mechanism for a wider segment at 85 C.

## Fix

The controller now ends both parts early, and keeps the low decision's exit as it was.

- Run exit. In PSM a 4-bit counter, clocked with the fire count on a fire and on the decision
  after a run, counts fires in a row. The decision after the 15th leaves PSM for code 5 with the
  same restart as a low decision, but without the VIN-side force. Steady PSM cannot hold runs
  that long, because a window of 20 fires in 64 decisions already leaves PSM, and a short load
  pulse of about 100 pC is refilled by about 7 fires at tt and 12 at slow.
- Quarter windows. After a low decision or a run exit, the next windows are 16 decisions long.
  A quarter's count c reads as 4c in a full window, so code 5 steps down when 4c is at most
  DOWN_5 (c at most 5), to the band of 4c: code 2, 3 or 4 for c of 2, 3 or 4 and 5. The first
  quarter that moves the code, or the fourth, ends them, and the fourth raises WEND as a full
  window would. A quarter never enters PSM, because the count after a code-5 overshoot can read
  zero at a load that PSM cannot carry, which would give a cycle between PSM and code 5 (design
  review case 31).

The first cut took the run exit on the sixth fire itself and scaled the quarter's count after
the adder. The stock flow then missed setup at ss_n40C_1v28 by 0.670 ns, from the fire input
through the count and the band compare into seg[4]. Selecting between precomputed results for a
fire and for a quiet decision moved the miss to the code-to-code path (-0.455 ns). A form that
took the run exit from flops one decision later and counted four per fire in a quarter met
setup by 0.164 ns, but the routed netlist grew from 283 to 402 cells, and at slow a PSM window
counted 20 fires, UP_0, and left PSM for code 1 before the psm bench could measure. Judging a
quarter by its own small table for code 5, which a quarter alone can hold, and clocking the run
count with the fire count brought the netlist to 340 cells.

That form, with a run of six, went through a clean-clone run of `.ci/run` at commit 3eb1ea2,
which failed on two benches. The no-load bench's 120 pC load pulse in PSM gave six fires in a
row at tt, so PSM was left for code 5, the burst timing that the bench relies on was lost and
its post found one cycle where it needs two. At 3 mA the quarters after a low decision kept code
5 for 64 decisions without a WEND, so the regulation post found one window end in its span at
tt and slow where it needs two. The run is now 15 fires, and the fourth quarter raises WEND.
The routed netlist has 381 cells and 27 flops and meets setup by 0.400 ns at ss_n40C_1v28 and
hold by 0.275 ns at ff_n40C_1v56 (`make ctrl-routed` on the working copy).

## Results

Runs of `signoff sim signoff/golds.toml step` on the working copy, schematic with the extracted
stage and the RTL controller:

| Corner | VIN, temperature | PSM left | Recovery (us) | Undershoot (mV) | Code settled (us), final code |
|---|---|---|---|---|---|
| tt | 3.3 V, 27 C | run exit at 0.18 us | 0.67 | 43.5 | 0.68, 4 |
| ss | 3.0 V, -20 C | low decision at 0.18 us | 0.22 | 65.6 | 0.20, 5 |
| ff | 3.6 V, 85 C | run exit at 0.20 us | 0.72 | 46.3 | 0.68, 3 |
| tt | 3.6 V, -20 C | run exit at 0.23 us | 0.78 | 33.8 | 0.70, 2 |
| ss | 3.6 V, -20 C | run exit at 0.23 us | 0.65 | 39.7 | 2.30, 3 |
| ff | 3.6 V, -20 C | run exit at 0.18 us | 0.56 | 24.2 | 0.63, 2 |

Before the change the same bench read 1.90, 0.22 and 1.79 us at tt, ss and ff (clean-clone run
of `.ci/run` at commit b9ef671). The crossings of process, VIN and temperature and the two ends
of the low trip's spread are in `doc/step_crossings.md`.
