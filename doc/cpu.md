# Simulation cost

The whole converter is about 1,400 thick-oxide BSIM4 transistors switching on every edge of a
20 MHz clock, plus the controller. Every figure below comes from the schematic at tt, with one
ngspice thread for each run on the eight-core build machine.

| Run | Controller | Simulated | CPU time | CPU per simulated us |
|---|---|---|---|---|
| `signoff sim signoff/golds.toml step --corner tt` | RTL through d_cosim | 8.5 us | 897 s | 105 s |
| `signoff sim signoff/golds.toml psm --corner tt` | transistor netlist | 8 us | over 1,800 s (stopped at the 30 minute limit) | over 225 s |

The CPU times are the user times of the whole command, so they include the load of the kit's
models and the post script. An earlier run with the code held fixed and no controller gave
about 57 s per simulated us. That run was not kept.

Both figures are above 60 s per simulated us, so the dynamics benches (wake, step, regulation
and proof) run the controller's RTL through d_cosim with Icarus. The benches that measure input
current (eff_1m8, psm, noload and powerdown) keep the transistor netlist of the controller,
because its supply current is drawn from VOUT and is part of what they measure. Those benches
have limits of 90 and 120 minutes in `signoff/golds.toml`.

## Solver and options

Pieces of two decks, eight runs at once on the eight-core machine (user CPU seconds; the
whole converter at tt):

| Deck piece | Sparse 1.3 | KLU | KLU, `set xtrtol=7` |
|---|---|---|---|
| step, 3 us, RTL through d_cosim | 379 s | 359 s | 249 s, but see below |
| eff_1m8, 2 us, transistor netlist of the controller | 641 s | 522 s | (no XSPICE device) |
| trip, one mismatch sample, 8.25 us of the old sweep | 39.5 s | 30.7 s | |

KLU gave the same VOUT as Sparse 1.3 within 0.13 mV over the 3 us step piece, and the same trip
points, so every deck now sets `.options klu`. With KLU and reltol 2e-3 (ngspice's default is
1e-3) the step piece took 285 s against 359 s, and VOUT moved by at most 0.37 mV (0.10 mV rms),
so the four benches that drive the RTL through d_cosim (regulation, wake, step, proof) set it.
On the eff_1m8 piece reltol 2e-3 took 449 s against 522 s, but the fires fell at other edges
and the mean VOUT over the last 0.5 us differed by 8 mV, so the benches with the controller's
transistor netlist keep the default. These two pieces ran beside a whole CI run on the same
eight cores, so their times are not directly comparable with the table. `set xtrtol=7` keeps ngspice's default trtol in
a deck with XSPICE devices and cut the time points of the step piece from 15,043 to 6,126, but
in the whole run it made Icarus's shim stop on time reversals (doc/failures/xtrtol.md), so no
deck sets it. The trip sweep was cut from 8.25 to 6.75 us of simulated time (4 mV a decision
on the coarse pass, 1 mV in 24 mV windows on the fine one).

## CI wall time

CI has 7,200 s for the whole of `.ci/run`, on this eight-core machine. Runs of it on a clean
clone with an empty HOME:

| Commit | What changed before it | Wall time | Result |
|---|---|---|---|
| 20ea962 | | 6,283 s | the efficiency, PSM and power-down benches stopped at once on a configuration error |
| c519bca | those benches run | over 7,200 s | CI stopped it inside the spec group |
| fb8b255 | KLU in every deck, `set xtrtol=7` in the d_cosim decks, trip sweep at 4 and 0.5 mV | 3,841 s | every d_cosim run stopped on time reversals (doc/failures/xtrtol.md) |
| 0432ff8 | xtrtol taken out, controller clock from EVAL, 15.5 us no-load run, trip ramps after 1 us | 7,130 s (spec group 6,609 s, divider fault 512 s) | SIGNOFF FAIL: only the no-load row (41.7 uA), not yet listed; the fault was caught |

signoff starts the runs in the order of the locked rows, so the no-load and proof runs, which
come late in that order and last longest, set the end. In the run of 0432ff8 they started 51 and
56 minutes in and ended after 110 and 102 minutes; one to four other simulations shared the cores
with it for most of that time. After
it the d_cosim benches took reltol 2e-3 (about a fifth less time), the wake run went from 11 to
9.5 us, the psm run from 8 to 7 us and the no-load run from 15.5 to 11.5 us.

A whole run needs roughly 11 to 12 CPU hours at eight runs at once. On a machine with two cores it
could not finish inside CI's two hours; the benches would have to be cut further or split.

## Clock edges through d_cosim

In the tt step run above, the controller's window ends came 1.45 us apart, which is 58 decisions
of 25 ns, where the RTL closes a window every 64 clock edges. A rerun of the same deck, with more
nodes saved and a shorter stop time, gave 63 edges of DCLK between two window ends. With a clean
25 ns clock and no converter around it, the same RTL through d_cosim closed windows exactly
1.6 us apart. Our reading is that d_cosim passes a clock edge to Icarus again when ngspice
rejects a time step after the edge and repeats it, because Icarus cannot step back. The extra
edges close windows early and can count a fire twice, so the code that the dynamics benches
reach is not exactly the one that the netlist would reach. This stays on the pending list until
a dynamics bench has been run with the transistor netlist for comparison.

Runs with the transistor netlist of the controller bear this out at tt and fast: in the eff_1m8
and psm runs of a clean-clone run of `.ci/run` (before the clock fix of
doc/failures/dclk_pulse.md), the code changed at window ends 1.599 us apart. The psm run at slow
of that same run closed a window after 1.447 us, but there the controller's clock pulse was too
short (the same note). After the clock fix, the tt step run (`signoff sim signoff/golds.toml step
--corner tt`) still had window ends 1.575 and 1.475 us apart, 63 and 59 edges, with the RTL
through d_cosim.
