# Load step over supply, temperature and the low trip

The step rows hold over VIN 3.0 to 3.6 V and -20 to 85 C, and CI runs the step bench at tt, at
the slow and fast corners and at 3.6 V and -20 C with tt and ff devices. `make step-crossings`
runs the same bench at the other crossings of process, VIN and temperature, with the low trip at
both ends of its spread over mismatch, and with steps that PSM nearly carries. Every figure is
from the schematic with the extracted stage and the controller's RTL through d_cosim.

PSM is left for six segments either on the low decision or on a run of six fires, and after
either, windows of 16 decisions step code 5 down. How long PSM lasts after the step therefore no
longer depends on how much of the step the kept-on segment carries: the run of fires comes
within 0.18 to 0.23 us wherever the low decision does not come first.

## Results

One run of `make step-crossings` on a working copy whose cells are those of commit 5b575b0, with
the controller's RTL in an earlier form of the same sequence (the quarter's count taken four per
fire) that gives the same codes on every case of both Icarus benches. The target then ran the twelve crossings in one invocation and the two smaller
steps without fixing their supply and temperature, so those two also ran at 3.6 V and -20 C
(last two rows). The three crossings at 3.0 V and 85 C failed the post's PSM check with the step
at 5.5 us and were rerun with it at 8 us, as the target now does; those runs were measured by
the post after its fix to read the run's own timing.

| Devices | VIN | Temperature | Low trip | Load | PSM left | Recovery (us) | Undershoot (mV) | Code settled (us), final code |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 V | -20 C | nominal | 1.8 mA | low decision | 0.24 | 61.7 | 0.20, 5 |
| tt | 3.6 V | -20 C | nominal | 1.8 mA | run of fires | 0.78 | 33.8 | 0.70, 2 |
| tt | 3.0 V | 85 C | nominal | 1.8 mA | not measured: PSM left on a window end at 7.80 us, before the step at 8 us | | | |
| tt | 3.6 V | 85 C | nominal | 1.8 mA | run of fires | 0.62 | 51.4 | 2.33, 3 |
| ss | 3.0 V | -20 C | nominal | 1.8 mA | low decision | 0.22 | 65.6 | 0.20, 5 |
| ss | 3.6 V | -20 C | nominal | 1.8 mA | run of fires | 0.65 | 43.7 | 2.30, 3 |
| ss | 3.0 V | 85 C | nominal | 1.8 mA | not measured: code 1 at 0.1 mA from 4.08 us, no PSM before the step at 8 us | | | |
| ss | 3.6 V | 85 C | nominal | 1.8 mA | low decision | 0.79 | 63.7 | 2.33, 3 |
| ff | 3.0 V | -20 C | nominal | 1.8 mA | run of fires | 0.21 | 56.1 | 2.70, 5 |
| ff | 3.6 V | -20 C | nominal | 1.8 mA | run of fires | 0.74 | 25.7 | 0.70, 2 |
| ff | 3.0 V | 85 C | nominal | 1.8 mA, step at 8 us | low decision | 0.22 | 64.2 | 0.20, 5 |
| ff | 3.6 V | 85 C | nominal | 1.8 mA | run of fires | 0.72 | 46.3 | 0.68, 3 |
| ss | 3.0 V | -20 C | 3.4% | 1.8 mA | low decision | 0.19 | 56.5 | 0.18, 5 |
| ss | 3.0 V | -20 C | 4.7% | 1.8 mA | low decision | 0.25 | 72.3 | 0.20, 5 |
| ff | 3.6 V | -20 C | 3.4% | 1.8 mA | run of fires | 0.74 | 25.7 | 0.70, 2 |
| ff | 3.6 V | -20 C | 4.7% | 1.8 mA | run of fires | 0.74 | 25.7 | 0.70, 2 |
| tt | 3.3 V | 27 C | nominal | 0.8 mA | run of fires | 0.56 | 12.8 | 0.63, 2 |
| ff | 3.6 V | 85 C | nominal | 1.0 mA | run of fires | 0.48 | 18.0 | 2.25, 2 |
| tt | 3.6 V | -20 C | nominal | 0.8 mA | windows, VOUT inside the band | 0 | 17.4 | 1.75, 1 |
| ff | 3.6 V | -20 C | nominal | 1.0 mA | windows, VOUT inside the band | 0 | 15.3 | 1.63, 2 |

The low trip's ends come from copies of the project whose `golds_vdiv` top unit is drawn for a
divider ratio of 0.953 or 0.966 (`tests/cases/low_trip_deep.patch` and
`tests/cases/low_trip_shallow.patch`), the ends of the 3.4 to 4.7% spread of the `low_threshold`
row over 30 mismatch samples. They move the undershoot where the low decision ends PSM and
nothing where the run does.

## Findings

- The worst recovery is 0.79 us (ss, 3.6 V, 85 C), against 2 us. Where code 5 is left on the
  first window of 16 decisions, recovery is about 0.2 us of PSM plus that window.
- The steps to 0.8 mA at tt and 1 mA at fast leave PSM once, and the code settles. The cycle
  between PSM and code 5 that design review case 31 describes did not appear.
- At 3.0 V and 85 C, 0.1 mA does not hold PSM with ss or tt devices: the kept-on segment fires
  often enough there that a window reaches UP_0. The step from PSM cannot be formed at those
  two crossings. This follows from the band edges, which hold the tt capacity table at every
  corner (`review_10_hysteresis_plant` in `signoff/pending`), not from the run exit.
