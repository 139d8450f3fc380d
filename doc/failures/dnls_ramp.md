# Down-shifter output rising with VOUT at ff and 85 C

The block bench of `golds_dnls` ramps VOUT from 0 to 1.2 V in 0.3 us with IN low, and the
output must stay below 30% of VOUT wherever VOUT is above 0.3 V. At fast (ff, 3.6 V, 85 C) and
at the ff crossing (3.0 V, 85 C) OUT reached 0.32 V at VOUT 0.59 V, 54% of VOUT, before the latch
resolved near 0.65 V. At tt the peak was 24% and at slow 21%.

Cause: with IN low only the thin PMOS load pulls latch node `a` up, against the leakage of the
thick NMOS on that node, which is large at 85 C. Until VOUT is well above the PMOS threshold,
`a` sat at about half of VOUT, and the output inverter passed about half of VOUT to OUT.

Fix: a long thick NMOS (w=0.42, l=8) from OUT to ground, gated by the VIN-side `inb`, holds OUT
low whenever IN is low, whatever VOUT is. The peak is now at most 1.1% of VOUT at every corner
and crossing.

We also tried l=2. It held OUT lower still and cost less VIN charge, but it shortened the fall
of OUT to less than half. In the eff_1m8 run at slow the controller then stepped down from code
4 to code 3 at 4.36 us and back up at 5.96 us, so the post script found no settled span. We take
this to be the controller's hold margin on DFIRE and DLOW against DCLK, which rests on the slow
fall of this shifter. l=8 keeps the fall close to what it was and was kept.

| Figure | Corner | Before | l=8 (kept) | l=2 |
|---|---|---|---|---|
| peak OUT during the ramp, share of VOUT | fast | 53.9% | 0.88% | 0.22% |
| IN rise to OUT rise | tt | 0.11 ns | 0.43 ns | 0.21 ns |
| IN rise to OUT rise | slow | 0.30 ns | 0.71 ns | 0.39 ns |
| IN fall to OUT fall | tt | 1.52 ns | 1.67 ns | 0.82 ns |
| IN fall to OUT fall | slow | 2.85 ns | 2.38 ns | 1.15 ns |
| 4 ns EVAL pulse at the output | tt | 5.41 ns | 5.23 ns | 4.61 ns |
| 4 ns EVAL pulse at the output | slow | 6.55 ns | 5.67 ns | 4.75 ns |
| PSM efficiency at 0.1 mA (whole converter) | fast | 27.98% | 27.56% | 27.81% |
| eff_1m8 at slow (whole converter) | slow | 63.0%, code 4 | 62.97%, code 4 | no settled code |

The extra gate charge on `inb`, paid from VIN on every edge of DCLK, costs 0.42 points of PSM
efficiency at fast, a row that already misses.

Single whole-converter runs with l=8 (`signoff sim signoff/golds.toml BENCH --corner X`,
schematic, with the cells of commit 67a3e4d, which equal those of c2c9aa1) stayed close to the clean-clone
run of commit 6e5b2e5, whose figures are in parentheses:

| Bench | Corner | Figure | With l=8 |
|---|---|---|---|
| wake | slow | wake-up time | 0.91 us (0.91 us) |
| wake | fast | wake-up time | 0.74 us (0.74 us) |
| eff_1m8 | slow | efficiency at 1.8 mA, code at the end | 62.97%, code 4 (63.0%) |
| step | slow | undershoot, recovery | 63.8 mV, 0.22 us (62.9 mV, 0.22 us) |
| step | tt | undershoot, recovery, code settled | 60.9 mV, 1.88 us, 1.95 us (63.1 mV, 1.87 us, 1.95 us) |
| psm | fast | efficiency, ripple | 27.56%, 14.1 mV (28.0%, 13.8 mV) |
| eff_1m8 | tt | efficiency at 1.8 mA, code at the end | 62.06%, code 4 (62.1%) |
| noload | tt | input current | 44.3 uA over a 5.80 us span (41.0 uA over 8.95 us) |

The no-load figure rose by 3.3 uA against a limit of 40 uA that was already missed. Part of that
may come from the shorter span between fires, and no run without the device over the same span
was made, so the share of the hold-down device is not known.

Block figures come from the dnls bench through `signoff/blocks.toml`, schematic, at commit
c58811c before the fix, 67a3e4d with l=8 and 60d980c with l=2. The eff_1m8 run with l=2 is at
commit 60d980c. The psm runs before the fix and with l=2 come from copies of the tree with the
cells of commits c58811c and 60d980c.
