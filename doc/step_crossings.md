# Load step over supply, temperature and the low trip

The step rows hold over VIN 3.0 to 3.6 V and -20 to 85 C, and CI runs the step bench at tt, at
the slow and fast corners and at 3.6 V and -20 C with tt and ff devices. `make step-crossings`
runs the same bench at the other crossings of process, VIN and temperature, with the low trip at
both ends of its spread over mismatch, and with steps that PSM nearly carries. Every figure is
from the schematic with the extracted stage and the controller's RTL through d_cosim.

PSM is left for six segments either on the low decision or on a run of 15 fires, and after
either, windows of 16 decisions step code 5 down. How long PSM lasts after the step therefore no
longer depends on how much of the step the kept-on segment carries: where the kept-on segment
carries most of it, the run ends PSM 0.45 us after the step, and elsewhere the low decision
comes first, 0.18 to 0.45 us after it.

## Results

One run of `make step-crossings` at commit 4735e79. The low trip's ends come from copies of the
project whose `golds_vdiv` top unit is drawn for a divider ratio of 0.953 or 0.966
(`tests/cases/low_trip_deep.patch` and `tests/cases/low_trip_shallow.patch`), the ends of the
3.4 to 4.7% spread of the `low_threshold` row over 30 mismatch samples. At 3.0 V and 85 C PSM
begins late, so the step there comes at 8 us.

| Devices | VIN | Temperature | Low trip | Load | PSM left after the step | Recovery (us) | Undershoot (mV) | Code settled (us), final code |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 V | -20 C | nominal | 1.8 mA | low decision, 0.23 us | 0.24 | 61.7 | 0.23, 5 |
| tt | 3.6 V | -20 C | nominal | 1.8 mA | run of fires, 0.45 us | 0.92 | 47.2 | 0.93, 2 |
| tt | 3.0 V | 85 C | nominal | 1.8 mA | not measured: code 1 at 0.1 mA when the load steps | | | |
| tt | 3.6 V | 85 C | nominal | 1.8 mA | low decision, 0.33 us | 0.68 | 63.7 | 2.40, 3 |
| ss | 3.0 V | -20 C | nominal | 1.8 mA | low decision, 0.20 us | 0.22 | 65.6 | 0.20, 5 |
| ss | 3.6 V | -20 C | nominal | 1.8 mA | low decision, 0.45 us | 0.82 | 61.6 | 2.50, 3 |
| ss | 3.0 V | 85 C | nominal | 1.8 mA | not measured: code 1 at 0.1 mA when the load steps | | | |
| ss | 3.6 V | 85 C | nominal | 1.8 mA | low decision, 0.25 us | 0.79 | 63.8 | 2.33, 3 |
| ff | 3.0 V | -20 C | nominal | 1.8 mA | low decision, 0.23 us | 0.24 | 63.6 | 2.73, 5 |
| ff | 3.6 V | -20 C | nominal | 1.8 mA | run of fires, 0.45 us | 0.95 | 34.4 | 0.93, 2 |
| ff | 3.0 V | 85 C | nominal | 1.8 mA, step at 8 us | low decision, 0.20 us | 0.22 | 64.2 | 0.20, 5 |
| ff | 3.6 V | 85 C | nominal | 1.8 mA | low decision, 0.33 us | 0.73 | 61.7 | 2.40, 3 |
| ss | 3.0 V | -20 C | 3.4% | 1.8 mA | low decision, 0.18 us | 0.19 | 56.5 | 0.18, 5 |
| ss | 3.0 V | -20 C | 4.7% | 1.8 mA | low decision, 0.23 us | 0.25 | 72.3 | 0.23, 5 |
| ff | 3.6 V | -20 C | 3.4% | 1.8 mA | run of fires, 0.45 us | 0.95 | 34.4 | 0.93, 2 |
| ff | 3.6 V | -20 C | 4.7% | 1.8 mA | run of fires, 0.45 us | 0.95 | 34.4 | 0.93, 2 |
| tt | 3.3 V | 27 C | nominal | 0.8 mA | run of fires, 0.40 us | 0 | 12.1 | 0.85, 2 |
| ff | 3.6 V | 85 C | nominal | 1.0 mA | run of fires, 0.78 us | 1.05 | 18.5 | 2.83, 2 |

The run of fires and the low decision are told apart by whether the low comparator fired before
code 5 appeared. The low trip's ends move the undershoot where the low decision ends PSM (56.5
to 72.3 mV at ss, 3.0 V and -20 C) and nothing where the run does.

## Findings

- The worst recovery of the 1.8 mA step is 0.95 us (ff, 3.6 V, -20 C), against 2 us, where the
  kept-on segment carries most of the step and the run of 15 fires ends PSM. The worst of all
  runs is 1.05 us, a 1 mA step at ff, 3.6 V and 85 C, which the kept-on segment nearly carries,
  so the run comes later.
- The steps to 0.8 mA at tt and 1 mA at fast leave PSM once, and the code settles. The cycle
  between PSM and code 5 that design review case 31 describes did not appear.
- At 3.0 V and 85 C, 0.1 mA does not hold PSM with ss or tt devices: the kept-on segment fires
  often enough there that a window reaches UP_0, so the step from PSM cannot be formed at those
  two crossings. This follows from the band edges, which hold the tt capacity table at every
  corner (`review_10_hysteresis_plant` in `signoff/pending`), not from the exits.
