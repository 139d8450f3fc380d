# EVAL path current cuts that broke a check

We tried to lower the VIN current of `golds_phase` without touching the EVAL width delay
(XD1 to XD7), whose lines the planted fault `tests/faults/phase_eval_width.patch` edits and
quotes as context. Neither attempt is kept, and `cells/golds_phase.sp` is unchanged.

The currents come from a scratch copy of the model's quiescent deck (not committed) with a 0 V
source in the VIN of every block and of every capitals section of `golds_cmp` and
`golds_phase`, schematic, `ngspice -b`, 0.05 ns maximum step, averaged over 1.5 to 2 us. A
0.2 ns step moved single sections by up to 0.1 uA, so that step was used for EVAL widths only.

## One-gate edge XNOR

The four NAND2 gates of the edge XOR and the first EVAL buffer were replaced by one OAI22,
EVALB = not((ck or d4) and (cn or d5)), with d5 a new inverter of d4, and the requests' EVAL
devices XR2 and XR8 went from w=3 to w=1. At tt the quiescent total fell from 26.27 to
25.29 uA (`golds_phase` 8.57 to 7.60 uA). The phase bench passed every row at tt, slow and
fast and over 30 mismatch samples, and `decision_earliest` read 1.082, 1.212 and 1.179 ns.

The fall-edge pulse then starts at the rise of cn, one gate before ck falls, so the EVAL
widths at tt were 3.89 and 4.65 ns (3.88 and 4.18 ns before). With the planted fault applied
they were 1.59 and 1.30 ns, against 1.6 and 0.9 ns for the current cell, and the phase bench
passed at every corner, so the fault was no longer caught. Starting the fall-edge pulse from
an inverter of ck in place of cn gave 1.60 and 1.05 ns under the fault, which still passed.
The XNOR must therefore come with a fault that still breaks the phase sequence.

## Smaller request devices alone

XR2 and XR8 at w=1 (w=3 now) with the rest of the cell as it stands saved 0.37 uA at tt
(26.27 to 25.90 uA) and kept the planted fault caught at tt, slow and fast. The phase bench
passed every row at all three corners and over 30 samples. The decisions bench at slow gave no
figure: after the eighth trip step DLOW fell at 1.555077 us, 77 ps past the bench's window of
55 ns from the step. The current cell makes that change just inside the window.
