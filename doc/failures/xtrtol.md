# Time reversal in the d_cosim benches

With an XSPICE device in the circuit, ngspice lowers trtol from its default of 7 to 1 and says
"Reducing trtol to 1 for xspice 'A' devices". The control variable `xtrtol` overrides that. A
3 us piece of the tt step deck with `set xtrtol=7` ran in 262 s of CPU against 379 s, with 6,131
time points against 15,043, so the dynamics benches were given `set xtrtol=7` to bring CI
under its two hours.

In the next clean-clone run every bench that drives the controller's RTL through d_cosim
(regulation, wake, step and proof) printed "Error: time reversal (...) in Icarus Shim VPI!"
and signoff took no figure from it.

Cause, as we read it: with the looser truncation-error test the steps are longer, and when
ngspice rejects a step it goes back to a time earlier than the one at which the code model last
called Icarus, which can only go forward, so the shim stops with that error. The lower trtol
that ngspice sets for XSPICE devices keeps the steps short enough to avoid it. The source of
ngspice's shim was not read.

Fix: `set xtrtol=7` was taken out of the four decks. They keep trtol at 1, and the time saved in
CI comes from the KLU solver and the shorter trip sweep instead (doc/cpu.md).

Later the bridge into d_cosim was given one threshold (`doc/failures/bridge_edges.md`). With it,
`set xtrtol=7` ran the step deck in 129 CPU s against 310 s at tt, with no time reversal at tt,
slow or fast, and the tt step figures moved by less than a tenth of their margins against
reltol 1e-4, so the d_cosim decks set it again. In the next clean-clone run of `.ci/run`
(commit 5112c2d) the step run at fast and the 0.05 mA regulation run at fast both stopped with
"time reversal (5.05561e-07->5.055406226e-07) in Icarus Shim VPI!", 20 ps back, during the
wake-up, while the 3 mA regulation run at fast, whose deck is the same up to 2.5 us, ran
through. The reversal is rare but not ruled out, so no deck sets xtrtol, and the d_cosim decks
run at about 35 CPU s per simulated us instead of 16.
