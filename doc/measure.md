# Measurements

Every bench writes the nodes it needs to an ngspice raw file, and its post script reads that file
with `golds.measure.read_raw` and prints figures through `golds.measure.report`. The figures come
from plain functions on numpy arrays in `golds/measure.py`. Each one checks its window against the
data and raises `ValueError` rather than return a number from too little or no data.

## Raw files

We read raw files with our own reader (`golds/rawfile.py`), not with spicelib. We tried spicelib
1.6.4 on binary and ascii files written by ngspice-45 and on damaged copies of them:

- A file cut short raises a clean `SpiceReadException`, for binary and ascii alike.
- Bytes left after the last point are ignored, so a header whose point count is lower than the data
  reads without complaint.
- A variable count that disagrees with the variable list is ignored.
- With the default arguments no trace is read at all, and the time axis then raises a
  `RuntimeError` that names no file.
- It brings in scipy, matplotlib and psutil.

The reader takes one transient plot (real data, first variable `time`) in binary or ascii form. It
raises `RawFileError`, a `ValueError`, whose message names the file, for any of these:

| Fault | Example |
| --- | --- |
| missing or empty file | the run died before `write` |
| garbled header | bad first line, count that is not a number, unknown flags, complex data |
| header and data disagree | too few bytes or tokens (truncated), bytes after the last point, variable list of the wrong length |
| unusable data | NaN or infinite values, time that does not strictly increase |
| unknown vector | `r["v(vout)"]` when only `v(xdut.vout)` was written |

Names are matched without regard to case. `xdut.vout` finds `v(xdut.vout)` and `vvin#branch`
finds `i(vvin)`, because ngspice renames vectors that way when it writes them. An ascii file must
end with the blank line that ngspice puts after every point, because a file cut inside its last
number still splits into the right count of tokens.

## Functions

| Function | Returns |
| --- | --- |
| `mean(t, y, t0, t1)` | time-weighted mean over [t0, t1] |
| `ripple(t, y, t0, t1)` | max minus min over [t0, t1] |
| `whole_periods(t0, t1, period, phase0)` | largest span (a, b) of whole periods inside [t0, t1], starting on an edge |
| `whole_cycles(t, marker, t0, t1, v=None, max_shift=3, ends_after=None, starts_before=None)` | span (a, b) between the first and last rising edge of a marker, or (a, b, mismatch) with v |
| `same_phase_cycles(t, markers, t0, t1, v, ends_after=None)` | the best `whole_cycles` span over several markers |
| `average_current(t, i, a, b)` | mean current over [a, b] |
| `efficiency_pct(t, vout, iout, vin, iin, a, b)` | output energy over input energy, in percent |
| `efficiency_sources_pct(t, vout, iout, sources, a, b)` | the same with the input energy of several (v, i) sources |
| `supply_current(i_branch)` | current drawn from a supply, positive |
| `charge_per_fire(t, i, edges)` | charge between consecutive edges |
| `fire_packets(t, iin, vout, fires, lead, window, period)` | VIN charge and VOUT rise of each event of fires, less the span before it |
| `cycle_groups(event_phases, opening=1)` | runs of events that hold whole cycles, each opening on the given phase |
| `cycle_ratios(charge, rise, cout, groups)` | VIN charge per unit into Cout over each run of events |
| `held_charge_correction(mismatch, span, cout, ratios)` | current that the charge left on Cout adds to a span's mean, and its bound |
| `undershoot(t, v, t_step, t_pre)` | mean over [t_step - t_pre, t_step] minus the minimum after t_step |
| `recovery_time(t, v, t_step, lo, hi)` | time from t_step until v enters [lo, hi] for good |
| `wake_time(t, v, t_en, lo, hi)` | the same from the enable edge |
| `settle_time(t, code, t_step)` | time from t_step to the first sample of the code's final value |
| `crossing_time(t, y, level, direction, after)` | first "rising" or "falling" crossing after a time |
| `digital(t, y, threshold)`, `decode_bus(bits, threshold)` | 0/1 array, integer code with bit 0 first |
| `count_rising(t, y, threshold, t0, t1)` | number of rising crossings in [t0, t1] |
| `rising_edges(t, y, threshold, t0, t1)` | interpolated times of the rising crossings in [t0, t1] |
| `sample_at(t, y, times, hold=False)` | interpolated values, or with hold the last sample at or before each time |
| `latch_changes(t, q, qb, set_in, reset_in, supply)` | every set and clear of a NOR latch, with the inputs that caused it |

Integrals are trapezoidal over the simulator's own, uneven time steps, with the waveform
interpolated at both ends of the window. A window must lie inside the data and hold at least three
samples. A window that ends past the data (beyond rounding) is an error and is never clipped,
because a run that aborts still writes a shorter but well-formed file.

## Conventions

- ngspice reports the branch current of a source that delivers power as negative.
  `supply_current` negates it, and it is the one place where that sign is handled.
  `efficiency_pct` expects both currents positive and raises when the input energy is not
  positive or the output energy is negative, so a flipped sign cannot pass as a low efficiency.
- `recovery_time` and `wake_time` raise `NotSettledError` (a `ValueError`) when v is outside the
  band at the end of the data. They count from the last entry into the band, so a band that is
  entered, left and entered again gives the later time.
- `whole_cycles` with v moves each end inward by at most `max_shift` edges and keeps the pair of
  edges whose v values are closest, preferring the longer span on a tie. In pulse skipping and at
  no load, averaging between fires at equal VOUT keeps charge taken from or given to the output
  capacitor out of the input current. The mismatch is returned as v(b) - v(a).
- Use `sample_at(..., hold=True)` for codes and modes, which must not be interpolated across a
  transition.
- The efficiency posts (eff_1m8, and the model bench's transistor run at 0.75 mA) take their
  span only after the last change of code, and only when two window ends have kept that code
  (`kept_span` in `golds/post.py`). A window end is a rise of the controller's WEND output, and
  it counts only when a clock period of data follows it, because the code moves on the decision
  after WEND. WEND pulses shorter than 10 ns are dropped, because the controller's gate netlist
  can glitch WEND while the decision count carries. The span must start by the first of those window ends and end at least a clock
  period after the second, or the post fails. The decks run until that can be met
  (`benches/held_code.spi`, below).
- The PSM post takes its span after the last change of code and fails when less than 2 us is
  left or the controller is not in PSM at the end, so a figure never mixes two codes.
- The regulation post averages VOUT between the first and the last window end from `t_meas` to
  `t_stop`, so the mean covers whole windows, and fails when fewer than two window ends fall
  there. The run ends at 7.5 us, so that the 3.5 us from `t_meas` always hold two window ends
  when no low decision restarts a window. At 3 mA and tt (`signoff sim signoff/golds.toml
  regulation --corner tt --at iload=3e-3`, decks of commit 4183f98, RTL controller, extracted
  stage) the mean was 1.2033 V over the window from 4.43 to 6.03 us.
- The step post fails unless PSM holds over the microsecond before the step, which is also the
  reference span of the undershoot.
- `latch_changes` counts a change when q crosses half the supply and qb crosses the other way
  within 5 ns. Any crossing of q or qb must follow a move of set or reset out of the bottom or
  top quarter of the supply within the 5 ns before it (or inside the time step that holds the
  crossing), else it raises `LatchFlipError` with the time. The 0.43 to 0.52 ns that a set takes
  from the set input to q comes from a transient run of the `golds_start` NOR pair alone, with the
  gates it drives and 5 fF on each node, at the process, supply and temperature of each corner.
- `report` prints `name = value` with six significant digits, and raises on NaN or infinity.

## Stop rules

The eff_1m8 deck and the model bench's transistor run include `benches/held_code.spi` in their
`.control` block. The run pauses at `t_check` and then every `t_every`. It ends at the first
pause where two rises of WEND come after `t_meas` and after the last change of the code, the
later one at least `t_after` (0.4 us) before the pause. That leaves room for the decision that
could have moved the code and for the phase-1 fires that close the post's span. The hard
`t_stop` is 9 us, and a run that reaches it without two kept window ends fails in the post. The
deck's rule counts every rise of WEND, so a glitch can end the run early, and the post then
fails rather than measure. At
tt (`signoff sim signoff/golds.toml eff_1m8 --corner tt`, decks of commit 4183f98, extracted
stage and routed controller, schematic of the other blocks) the code last moved at the window
end at 2.56 us, the window ends at 4.16 and 5.76 us kept it, and the run ended at 6.30 us.

The no-load deck runs until four fires of either phase have come after `t_quiet`, each with its
`fire_window` of data after it, and stops at `t_stop` (20 us) otherwise.

## No-load current

With no load the stage often fires on two decisions in a row, one fire of each phase, about
every 3 us at tt in the run below, and the post takes its span between two fires of one phase, at the pair of fires whose
VOUT values are closest. The VOUT difference left between the span's ends is charge that Cout
gained or lost in the span, and 2 mV over 2.6 us is 3.5 uA into 4.5 nF. The post therefore
subtracts that charge, counted at the VIN charge that the fires take per unit they deliver:

- Cout is the drawn area of `XCOUT` in `cells/golds_core.sp` (read by `core_values` of the model
  bench) at 2 fF/um2.
- Fires after `t_quiet` less than two windows apart form one event. Each event gets the VIN
  charge and the VOUT rise over a span from `fire_lead` (10 ns) before its first fire, lasting
  `fire_window` (100 ns, two clock periods) plus whole clock periods over its fires, less the
  same over the span just before it. The quiescent draw, the decisions and the output's own
  drain cancel that way.
- A cycle of the 2:1 stage is one phase-1 fire, which draws the packet from VIN, and one
  phase-2 fire. Runs of events that open on the phase of the first fire after `t_quiet` and hold
  as many fires of each phase give one ratio each, so that Cfly ends each run as it began. The
  phases must alternate.
- The correction is Cout x mismatch x mean ratio / span, and its bound is the same with the full
  spread of the ratios in place of the mean. The post prints both beside `iin_ua`, with the
  measured mean (`iin_measured_ua`) and the ratios.
- The post fails when the bound exceeds 0.3 uA, or when fewer than two ratios are found.

Note that Cout cancels in the correction itself, because the ratio is taken from the VOUT rise of
the same fires. Cout matters only in the printed ratio.

The run at tt (`signoff sim signoff/golds.toml noload --corner tt` on the decks of commit 4183f98,
extracted stage and routed controller, schematic of the other blocks) ended at 11.40 us with
five fires after `t_quiet` (a lone phase-2 fire at 6.43 us, then pairs at 8.28 and 11.23 us).
Its post, run again by hand on the same raw file with the grouping of fires into events, gave
36.79 uA over a 6.65 us span whose ends differ by -1.92 mV, two cycle ratios of 0.767
and 0.771, a correction of -1.00 uA with a bound of 0.006 uA, and 37.79 uA as the figure.

With the kept-on segment of 44 um (commit 0c62630) the fires after the burst came about 3 us
apart, phase 2 first, and the deck stopped at its 17.5 us end with three of them, so the post
found one whole cycle and failed. The cycles now open on the phase of the first fire after
`t_quiet` and the deck may run to 20 us. On the cells of commit 38afb61 (32 um segment) the run
at tt ended at 12.60 us with four quiet fires in two cycles: 35.61 uA over a 3.90 us span whose
ends differ by +0.062 mV, ratios of 0.797 and 0.800, a correction of 0.057 uA with a bound of
0.0002 uA, and 35.55 uA as the figure (1,830 s of analysis).

## PSM pin power

The psm post also prints the mean current and power drawn from the CLK and VREF sources
(`iclk_ua`, `pclk_uw`, `iref_ua`, `pref_uw`) over the same span, the VIN power (`pin_uw`) and
`eff_pins_pct`, the efficiency with those two sources added to the input. Each source's power is
its own voltage (`v(clks)`, `v(refs)`) times the current drawn from it, and a source that gives
back energy over the span fails the post. The row still reads `eff_pct`.

## Tests

`tests/test_measure.py` checks every function on synthetic waveforms with known answers and uneven
time steps, where a factor of 2, a swapped edge or a flipped sign would fail. Raw files are written
by a small writer (`tests/rawwriter.py`), then spoiled (garbled, cut, padded, NaN, repeated time). The reader
is also run on binary and ascii files from a real ngspice run of `tests/cases/rc_step.cir`, whose
answers are known (1 V final, 0.5 ns time constant, 1 mA drawn, 50 % efficiency), and on truncated
copies of them. That test fails when ngspice is not installed. The file runs in about a second.

`tests/test_post.py` runs the efficiency, regulation, PSM, no-load and step posts on synthetic
raw files. The efficiency case is a sawtooth VOUT with one fire every 150 ns and a window end
every 1.6 us, where a span of whole clock periods reads about 4% high and the span between
phase-1 fires at equal VOUT gives the known answer. A code change inside the run moves the span
or fails the post, a window end that moves the code or has no decision after it does not count,
and a run without window ends fails. The regulation case is a sawtooth that restarts at every
window end, whose mean over whole windows is exactly 1.2 V. The PSM case checks the pin currents
and powers against a clock that draws 20 uA while high, and fails on a flipped clock current or
a missing pin. The no-load cases draw 24 and 3 pC from VIN for 17 pC into Cout at each fire on a
30 uA quiescent current and an 8 uA drain, so the known answer is 30 + 8 x 27/34 uA, 4 uA below
the uncorrected mean, with the fires apart or in pairs one decision apart. Phase-1 fires of 24 and 30 pC in either order spread the ratios enough to
fail the 0.3 uA bound, and pass when the drain leaves 0.2 mV on Cout per cycle. One or two quiet
fires and a truncated file fail. The step cases fail when the controller
is not in PSM at the step or over the microsecond before it. `tests/test_cpu.py` checks the cost
table of `golds/cpu.py` on made-up run logs.

`tests/test_latch.py` checks `latch_changes` and the post's latch check. A set and a clear
through the inputs pass with their times, a flip with steady inputs fails and names its time
(also the one-step flip of `doc/failures/latch_step.md`), a flip is found before and after a
legal change, and a change 8 ns after an input edge fails while one 3 ns after it passes. A
missing node, NaN, unequal lengths, a truncated file and a garbled header all fail.
