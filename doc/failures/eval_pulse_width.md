# EVAL pulse far too wide

The first `golds_phase` set the EVAL pulse with four inverter stages of long thick-oxide
devices. In the first tt schematic runs of the whole converter the pulse lasted about 25 ns,
a whole half period, so no phase could follow a decision and the stage never fired.

Cause: each stage was sized for a few ns from estimates that left out the loading of the
next stage and of the MOS capacitors on the chain, and the delay of a long device grows with
the square of its length.

Fix: the stages were shortened to a pfet of l=1.5 and an nfet of l=3 (w=0.42) with 1/1 MOS
capacitors. The wake bench at tt then showed phases after every fire decision. EVAL, read from
runs of the same kind, lasted about 3.8 ns at tt, 4.3 ns at slow and 3.6 ns at fast. Those runs
were not kept.
