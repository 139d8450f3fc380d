# Held low force latch flipped by one time step

In a run of `benches/packets.sp` at tt (schematic, cells of commit e3f763b, `reltol=2e-3`) the
held low force latch of `golds_start` set at 4.83 us with its set and reset inputs low, no low
decision and every supply steady. It then forced all six segments for the rest of the run, so
the packet table read six segments at every lower code.

The raw file shows the flip between two time points 0.81 ns apart: `lf` went from 0 to 2.55 V and
`lfb` from 3.3 to 0.46 V in that one step. The same deck at the default reltol (1e-3) kept the
latch low for the whole run. So the solver, with the looser tolerance, accepted a step whose
Newton solution sat on the other side of the bistable pair. It is not a fault of the circuit.

Fix: the packet deck runs at the default reltol. The whole-converter decks still use
`reltol=2e-3` (doc/cpu.md). They do not save the latch, so whether the same step happens there
was not checked, and `low_force_latch` stays in `signoff/pending` until it is.
