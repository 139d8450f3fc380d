# Held low force latch flipped by one time step

In a run of `benches/packets.sp` at tt (schematic, cells of commit e3f763b, `reltol=2e-3`) the
held low force latch of `golds_start` set at 4.83 us with its set and reset inputs low, no low
decision and every supply steady. It then forced all six segments for the rest of the run, so
the packet table read six segments at every lower code.

The raw file shows the flip between two time points 0.81 ns apart: `lf` went from 0 to 2.55 V and
`lfb` from 3.3 to 0.46 V in that one step. The same deck at the default reltol (1e-3) kept the
latch low for the whole run. So the solver, with the looser tolerance, accepted a step whose
Newton solution sat on the other side of the bistable pair. It is not a fault of the circuit.

Fix: the packet deck runs at the default reltol. The other whole-converter decks keep
`reltol=2e-3` (doc/cpu.md), so we now watch the latch in every whole-converter run.

## Watching the latch

The latch is a cross-coupled NOR pair. It is set by `lset` high (a low decision after start-up)
and cleared by `lrst` high (EN low, or all six segments with no low decision), and both inputs
rest low. Every whole-converter deck saves `lf`, `lfb`, `lset` and `lrst` of `xstart`:

- regulation, wake, step and proof (`reltol=2e-3`, RTL controller through d_cosim)
- eff_1m8, psm, noload and powerdown (default reltol, transistor controller)
- the transistor run of the model bench (`benches/model/eff_0m75.sp`)
- the records staircase, segmentation and packets

Their posts (`golds.post`, `golds.model_bench`, `golds.staircase` and `golds.packets`) pass the four
nodes to `golds.measure.latch_changes` before any other figure is taken. A crossing of `lf` or
`lfb` through VIN/2 while both inputs stayed steady fails the post and names the time. The window
and the levels are given in doc/measure.md. Each post prints one line for every set and clear
with the input that caused it, and the count as `latch_changes`. A raw file without the four
nodes fails the post, so a record written before this change cannot be posted again.

## Step bench at tt

We ran `signoff sim signoff/golds.toml step --corner tt` at commit 701cabf (extracted stage,
`reltol=2e-3`, 724 s of transient analysis). The post passed.

| Change | Time | Caused by |
| --- | --- | --- |
| set | 5.7533 us | `lset`, which rose 0.4 ns before |
| clear | 5.7807 us | `lrst`, which rose 0.2 ns before (`lset` had fallen 2.1 ns before) |

So `latch_changes = 2`, and no output crossed with steady inputs. The latch set on the low
decision 250 ns after the 1.8 mA step and cleared 27 ns later, once the code read all six
segments. The other figures are the recorded ones (undershoot 61.7 mV, recovery 1.87 us, code
settled after 1.95 us, lowest CB -0.80 V and -0.28 V once settled).

## Whole signoff run

The clean-clone run of `.ci/run` at commit f08f79e ran the check in every whole-converter run:
regulation, wake, step, proof and the model bench's transistor run at `reltol=2e-3` or the
default, and eff_1m8, psm, noload and powerdown, at every corner they run at, and again in the
model fault's reruns. Every post passed. The step runs, the 3 mA regulation runs, the proof run
and the eff_1m8 run at fast each showed two changes, a set and a clear caused by their inputs,
and the others none. The latch never changed with steady inputs there, so `low_force_latch` left
`signoff/pending`. The packet, staircase and segmentation records outside CI have not been run
with the check.
