# Controller clock pulse of 1 ns at slow

In the clean-clone run of `.ci/run` before this fix, the eff_1m8 run at slow (3.3 V, transistor
netlist of the controller) held code 2 from start-up to the end, with 1.8 mA of load and the
regulation comparator firing on every decision, where the controller's RTL steps to code 4
after one window of 64 fires (an Icarus run with fire held high). The psm run at slow stayed at
code 1 and never reported PSM.

A 3 us rerun of that eff_1m8 deck at slow with the controller's inputs saved showed DCLK, the
controller's clock, low for only 1.0 ns on average (0.01 to 1.4 ns) between 1.5 and 3 us, while
its source EVALB was low for 3.7 to 4.2 ns.

Cause: the output of `golds_dnls` rises when a thick NMOS pulls its latch node down, and falls
only when a thin 0.42 um PMOS on VOUT pulls that node up, which is slow at ss and -20 C. A low
pulse at its input therefore comes out shorter. The controller was clocked
on the rise of EVALB, at the end of the evaluation, so its clock was the shortened low pulse,
which we take to be too short at slow for the flops' masters to take their inputs (the flops
were not simulated alone). The same edge also came close to the
arrival of the decision it was meant to count.

Fix: DCLK is shifted from EVAL instead. The shifter widens EVAL's high pulse, the clock keeps a
long low time, and the controller clocks at the start of each evaluation, when the decision before
it has stood for a whole period. The controller now counts each decision one edge later.

After the fix, with `signoff sim signoff/golds.toml BENCH --corner CORNER` (schematic, one run
folder each): eff_1m8 at slow stepped up and ended at code 4 with 62.4% (59.7% at code 2
before); psm at slow reported PSM from 4.30 us, with 33.9% and 6.7 mV of ripple; the tt step
run gave 66.2 mV of undershoot, 1.88 us of recovery and 1.85 us of code settling.
