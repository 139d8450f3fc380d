# Clock edges counted twice by the d_cosim bridge

The controller's RTL closed its windows after 58 to 63 decisions in the dynamics benches, where it
counts 64. A run with the controller's transistor netlist closed them exactly 1.6 us apart.

Cause: the input bridge (`adc_bridge`) switched at 0.55 and 0.65 V. A time point that falls
between the two thresholds gives an unknown value, and Icarus takes both 0 to x and x to 1 as
rising edges. Whether a time point lands inside the band depends on the step that ngspice takes
on each edge, so some edges were counted twice and others once. A counter behind that bridge
counted 64 rising edges of a 2 ns clock where 32 arrived, when stepped at 50 ps, and 32 at a
0.5 ns step.

Fix: the bridge has one threshold at 0.6 V (`in_low = in_high`). `tests/test_bridge.py` runs the
counter through the benches' own bridge model at a 50 ps step and expects 32, and checks that the
same deck with the two thresholds miscounts.

With the fix, the tt step bench closed windows exactly 1.600 us apart, with the RTL and with the
transistor netlist alike (`doc/cpu.md`). The single threshold did not make `set xtrtol=7` safe
in the d_cosim decks (`doc/failures/xtrtol.md`).
