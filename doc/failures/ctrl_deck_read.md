# Controller deck that read the routed codes too early

`make ctrl-spice` on the routed netlist of commit 38afb61 read ctrl_failures = 6: codes 2, 0.001,
3.20, 2.00, 0.001, 4.00 and 6.24 where the RTL gives 2, 4, 0, 2, 4, 5 and 3.

## Cause

The deck read each code 5 ns after the closing edge of its window. The routed netlist at tt
takes about 6 ns from the clock pin to a settled code (clock gate, gated clock tree, flop,
decode and output buffers), against 2.3 ns for the Yosys netlist that the deck was written for.
A run to 1.9 us with every node saved showed the window and fire counts and the thermometer
code exactly as the RTL has them; the code outputs passed through 1 and 0 before they read 4,
and the read at 1742.5 ns fell in between.

## Fix

The deck reads each code 15 ns after the closing edge, 10 ns ahead of the next one, which is as
late as the flow's output constraint (10 ns in a 25 ns period) holds the outputs. The Icarus
testbench prints at the same instants, and `tests/test_ctrl_netlist_deck.py` checks that the two
agree. The same netlist then read ctrl_failures = 0 (`doc/flow.md`).
