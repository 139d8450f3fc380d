# No-load run with a single phase-1 fire

In the clean-clone run of `.ci/run` that followed the KLU change, the noload post stopped with
"marker has 1 rising edges in [3.5e-06, 8e-06], two are needed", so `noload.iin_ua` had no
figure. The run before it, on the same circuit, had found two phase-1 fires in that window and
read 38.8 uA.

Cause: with no load the converter fires only to make up what VOUT's own circuits draw. In the
failed run VOUT fell 4.7 mV in 4.5 us between fires, about 4.7 uA on 4.5 nF, so a fire of about
20 pC comes every 4.3 us and a phase-1 fire every 8.5 us, because the phases alternate. A window
of 4.5 us holds two phase-1 fires only when they happen to fall at its ends; the earlier run was
lucky, and the solver change moved the fires.

Fix: the drain now ends with 3 mA for 35 ns, about 100 pC or 23 mV on Cout, half the way to the
low trip, so the stage fires at once and refills Cout by the end of the burst. The post takes
its span between two fires of the same phase, of either phase, so it needs two fire intervals
after the burst.

With these changes the no-load run at tt (`signoff sim signoff/golds.toml noload --corner tt`,
schematic, the deck run to 12.5 us) fired at 6.28 and 10.46 us in phase 1 and at 7.48 and
11.93 us in phase 2, after the controller had reached PSM at 4.18 us. The span from 7.48 to
11.93 us, with VOUT 0.77 mV apart at its ends, gave 44.4 uA, and the plain average from 8 to
12.5 us gave 44.35 uA. That misses the limit of 40 uA. The clean-clone run of `.ci/run` at commit 0432ff8, with the 15.5 us deck before the pulse, read
41.7 uA over an 8.0 us span. The earlier 38.8 uA came from the
circuit before the controller clock fix (doc/failures/dclk_pulse.md) and from another span;
which of the two makes the difference was not checked. The row is listed in `signoff/pending`. To save CI time the run now measures from 2.2 us, after the last fire of
the burst, to 11.5 us, after the phase-1 pair; on the same raw file that window gives the span
from 6.28 to 10.46 us, 1.2 mV apart, and 44.8 uA. Where both phases fire twice, the span whose
ends are closest in VOUT is taken.

Later the controller's clocks were gated and it drew about 5 uA from VOUT instead of 8, so a fire
came only about every 5 us. In a 10.5 us copy of the deck with the burst at the end of the drain
(bypass, tt), VOUT stood 17 mV above the trip after the burst at code 2 and no phase fired twice
after 2.2 us, so the post found no span. Fix: the burst now comes at 4.4 us, after PSM entry, so
the stage refills Cout with its smallest packets, and the run is 17.5 us, long enough for two
fires of one phase after it. The clean-clone run of `.ci/run` at 6e5b2e5 read 41.0 uA over a span
of 8.95 us with VOUT 1.4 mV apart at the ends.

To save CI time the deck now pauses every 0.4 us from 9 us and ends once two fires have come
after 5.4 us, the end of the burst. The second of them has the phase of the burst's last fire,
and the span between the two is the one that the 17.5 us run had chosen. The 17.5 us stop
remains as the limit if the fires do not come.
