# Setup miss at ss_n40C_1v28 after routing

The first routed run of `make flow` gave a worst setup slack of -0.636 ns at ss_n40C_1v28, from
fire to seg[3]. The path took 18.3 ns after its 10 ns input delay, and 4.8 ns of that was a
ripple of four `ha_4` cells that form the fire count (fires + fire) ahead of the band compare.
The flow's timing repair did not recover it.

Cause: the stock sky130hd setup maps with the tt 1.8 V Liberty, where the ha ripple looks fast,
and its half-adder map forces that ripple on every increment.

Fix: the flow now maps against the ss_n40C_1v28 Liberty (LIB_FILES) and drops the half-adder map
(ADDER_MAP_FILE empty), so ABC builds the increment from ordinary gates. The next run met setup
with 0.699 ns at slow, on a path that no longer starts at fire, and the synthesised netlist grew
from 227 to 238 cells.
