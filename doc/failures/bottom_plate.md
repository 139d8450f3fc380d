# Bottom plate below ground

While charge flows in phase 2, S4 and S3 form a divider across the flying capacitor, so CB sits
at about -(Vfly - VOUT) x R4/(R3 + R4). Below about -0.3 V the n+ drains on CB start to conduct
to the substrate, and S2 turns on with its gate at 0 V. The wake and step benches print the lowest
CB over the whole run (`cb_min_v`) and over the spans where the output has come up
(`cb_min_settled_v`).

All figures below are from the schematic, on copies of the decks that signoff writes for the
working copy of commit 20e57f6 (3:2:2:1 widths), run by hand with ngspice.

| Run | Lowest CB | Where |
|---|---|---|
| wake, tt | -0.77 V | forced start-up, VOUT 0.18 V |
| wake, tt | -0.52 V | second enable, VOUT 0.97 V |
| wake, tt | -0.24 V | code 2 at 1 mA |
| step, tt | -0.81 V | forced start-up |
| step, tt | -0.34 V | code 5 just after the step |
| step, tt | -0.29 V | code 5 at 1.8 mA |
| regulation at 3 mA, fast | -0.73 V | forced start-up |
| regulation at 3 mA, fast | -0.43 V | code 5 at 3 mA |

The divider ratio read from the same runs is 0.48 at tt and 0.50 at fast. In the start-up, VOUT
is low, so S3 has no body effect and is stronger still, and the drop is clamped by the junctions.

## Attempts

1. S4 2.5 times wider in every segment, drivers scaled. At code 5 the ratio fell to 0.24 at tt
   and 0.26 at fast, and CB stayed above -0.24 V once the output was up (-0.13 V at tt in the
   step run, -0.21 V at fast and 3 mA). The start-up still reached -0.49 V at tt and -0.53 V at
   fast. The lower phase-2 resistance made the code-4 and code-5 packets larger: eff_1m8 at fast
   fell from 60.8% to 56.2% and step recovery at fast read 1.93 us against the 2 us limit. Not
   kept.
2. As 1, with S3 of segments 1 to 5 left out of the start-up force (the low force still reaches
   them). The start-up stayed above -0.17 V at tt and -0.10 V at slow, but the first wake-up took
   1.71 us at tt and 2.56 us at slow (0.95 and 0.91 us before), and step recovery at fast read
   1.98 us. It also changes the start-up sequence and adds a port to the stage, so it would need
   a design review first. Not kept.
3. S3 two thirds and S4 twice the old widths, so that the phase-2 loop resistance stays about
   the same (a DC run of the bank at 1 mA gave 47.7 against 45.5 ohm at slow and 40.3 against
   43.0 ohm at fast), with the start-up force as in 2. CB stayed above -0.21 V at fast and 3 mA,
   but the wake-up at slow had not entered the 3% band 4.4 us after enable, because S3 of
   segment 0 alone is too weak to charge the output, and the step at fast overshot to 1.27 V at
   code 5. Not kept.

The bank keeps its 3:2:2:1 widths. The row stays in `signoff/pending` with the printed figures.
A fix needs either smaller code-5 packets at the same time (so that a stronger S4 costs no
efficiency) or a start-up that limits the flying capacitor's voltage rather than the switches.
