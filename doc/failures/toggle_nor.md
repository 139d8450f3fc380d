# Phase toggle NOR with a parallel pull-up

The phase toggle in `golds_phase` is clocked by NOR(P1, P2), so that it flips at the end of
every fired phase. The first netlist placed the two pull-up PMOS devices of that NOR in
parallel, which makes a NAND. The toggle then flipped at the start of each phase instead of at
its end, and the stage fired the same phase twice in a row.

Fix: the pull-ups are in series (`XT1`, `XT2`), with the pull-downs in parallel. The wake
bench at tt then showed phase 1 and phase 2 alternating.
