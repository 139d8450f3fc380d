# A larger kept-on segment that broke step recovery

PSM efficiency at fast read 28.73% against 30% with the routed controller (clean-clone run of
`.ci/run` at commit 58821c7). Each fire pays the bottom plate, the CT node and the phase buffers
whatever its size, so a larger PSM packet spreads that cost over more charge. Commit 1a61530 grew
the kept-on segment from 32 to 44 um of S1 (S2 and S3 29 um, S4 14.5 um) and shrank segment 1
from 16 to 4 um, so that codes 1 to 5 kept their width, and raised CAP_PSM from 810 to 1130 uA
from the packet run (`doc/packets.md`: 34 pC a PSM fire at tt in place of 24).

## What it gave

Runs of `signoff sim signoff/golds.toml BENCH --corner CORNER` at commit 0c62630, schematic with
the extracted stage, the routed controller and its kit-cell junctions:

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| psm.eff_pct | 35.14% | 34.82% | 30.32% | at least 30% |
| psm.ripple_mv | 15.2 | 7.3 | 18.8 | at most 50 |
| step.recover_us | 1.98 | not run | 2.51 | at most 2 |
| step.undershoot_mv | 61.1 | 65.3 | 59.2 | at most 180 |

PSM efficiency was met at every corner, but step recovery at fast missed its locked limit, which
had read 1.77 us with the 32 um segment (clean-clone run at commit 16d4c50).

## Cause

The converter leaves PSM on the low comparator alone, so after the 0.1 to 1.8 mA step VOUT sags
in PSM until it is 4% low. The 44 um segment fires on every decision and carries most of the
1.8 mA by itself: at fast the sag from the step at 5.50 us to the low decision took 0.88 us
(VOUT fell to 1.147 V at 6.38 us). Then code 5 holds for one 64-decision window, and at fast a
code-5 fire of phase 1 and the phase-2 fire on the next decision lift VOUT by about 93 mV
(1.181 to 1.274 V at 6.83 us), because each fire follows the decision taken one edge before.
VOUT leaves the 3% band on each such pair until the window closes at 8.03 us and the code falls
to 3, so recovery is the sag plus one window: 0.88 + 1.63 = 2.51 us. The sag lasts about
Cout x 40 mV over the part of the 1.8 mA that the kept-on segment leaves uncarried, about 0.18 mA
here; with the 32 um segment more is left uncarried, and recovery read 1.77 us.

By that estimate a kept-on segment that meets the recovery limit at fast must leave at least
about 0.4 mA of the step uncarried, near 37 um of S1, and PSM efficiency at fast there would lie
between that of 32 um (28.73% at commit 58821c7, before the kit-cell junctions) and the 30.32% of
44 um, below 30% if it scales with the width. That width was not run. Only
a change of the controller's sequence after a low (a first window shorter than 64 decisions,
design review cases 20 and 21) or of the code-5 packet breaks that trade, and each is a change
of the architecture that needs its own review.

## Fix

The kept-on segment, segment 1 and CAP_PSM are back at the values before commit 1a61530
(32 um, 16 um and 810 uA), so step recovery is met again; PSM efficiency at fast stays in
`signoff/pending` with its figure from the final clean-clone run.
