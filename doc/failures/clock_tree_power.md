# Clock tree of the routed controller drawing from VOUT

Once the converter benches carried the controller as the stock flow routed it, the no-load run
at tt (`signoff sim signoff/golds.toml noload --corner tt` on the sources of commit 851e8da, with
the controller's body network off) read 47.7 uA of input current, against 31.7 uA with the
unplaced Yosys netlist and a limit of 40 uA. The fires came every 2.9 us in place of about 5 us.

Cause: left to itself, the tree builder took `clkbuf_16` for every clock buffer, 16 of them and
two `clkbuf_1` for 20 flops and two clock gates in a block 77 um across. The tree switches on
every decision, 40 million times a second, and its charge comes from VOUT, so VOUT fell faster
between fires and the converter fired more often. The Yosys netlist has no tree and no wires, so
the earlier benches could not show it.

Fix: `CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2` in `flow/orfs/config.mk`. The same run read
36.7 uA; with the body network on, as every bench runs, the clean-clone runs of commits 87d8c51
and 16d4c50 read 38.8 uA. Both slack rows still hold (0.185 ns at slow, 0.270 ns at fast).

Still open: with the routed controller the PSM efficiency at fast reads 28.73% against 30%
(31.59% and 30.33% at tt and slow), against 30.04% with the Yosys netlist. It is listed in
`signoff/pending`. The rest of the routed controller's draw (its port and repair buffers, 875 fF
of wiring, the 18 clock buffers) was not taken apart block by block.

Later: the tree of 18 `clkbuf_2` still held ten buffers that switched on every decision, because
the builder balanced the ungated flops against the two clock gates with a tree and three delay
buffers of their own. The flags `-no_insertion_delay` and `-dont_use_dummy_load` bring it to 9
buffers, and the controller's draw in the model's controller deck at tt from 26.7 to 23.6 uA
(doc/flow.md, Current from VOUT).
