# Load staircase

`make staircase` runs the whole converter at tt (3.3 V, 27 C) through the load staircase in
`benches/staircase.sp`: 3, 2.5, 2, 1.5, 1, 0.75, 0.5, 0.3 and 0.25 mA for 4 us each, 0.1 mA for
6 us and 0.05 mA for 8 us, with 10 ns edges, starting from enable at 3 mA. The controller runs as
its transistor netlist, so its current from VOUT counts. At each load the figures are taken from
the last change of code to the end of the load. Efficiency is output over input energy between
fires of one phase at equal VOUT, and ripple is peak to peak. A load whose code changed less than
1.2 us before its end would be marked as not settled; none was.

The run is too long for CI and is recorded here. The table is printed by the bench's post,
`python3 -m golds.staircase staircase`, from a run on the working copy of commit 1ccb3be (the
extracted golds_stage, the schematic of every other block). It took 2,915 CPU s for 50 us
(58 CPU s per simulated us).

| Load (mA) | Code | Efficiency (%) | Mean VOUT (V) | Ripple (mV) | Settled from (us) |
|---|---|---|---|---|---|
| 3 | 5 | 65.2 | 1.2027 | 75.3 | 1.10 |
| 2.5 | 5 | 64.9 | 1.2058 | 67.9 | 4.01 |
| 2 | 4 | 60.5 | 1.1986 | 53.1 | 9.18 |
| 1.5 | 3 | 57.9 | 1.1978 | 28.8 | 13.98 |
| 1 | 3 | 56.5 | 1.2009 | 26.2 | 16.01 |
| 0.75 | 2 | 53.1 | 1.2007 | 20.8 | 20.38 |
| 0.5 | 2 | 51.9 | 1.2020 | 19.0 | 24.01 |
| 0.3 | 1 | 45.9 | 1.2017 | 13.6 | 28.38 |
| 0.25 | 1 | 44.9 | 1.2021 | 14.2 | 32.01 |
| 0.1 | PSM | 33.9 | 1.2027 | 10.0 | 36.38 |
| 0.05 | PSM | 25.9 | 1.2026 | 10.4 | 42.01 |

Every load inside a band holds that band's code. The loads on a band edge hold one of the two
codes beside it: 2 and 1.5 mA the lower one, 1, 0.5 and 0.25 mA the upper one, which is the code
they came down from. The controller steps on fire rate, so where an edge falls depends on each
code's capacity against the controller's table. 3 and 2.5 mA run at code 5, where a packet
gives 68 to 75 mV of ripple. Every mean output lies within 6 mV of 1.2 V.

The model's curve at tt is in the datasheet's efficiency plot beside these points.
