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
and crossing. The device is long so that it fights the rising edge only while `inb` falls. The
rise delay grew from 0.11 to 0.43 ns at tt and from 0.30 to 0.71 ns at slow, and the 4 ns EVAL
pulse now comes out 5.2 ns wide at tt (5.4 ns before) and 5.7 ns at slow (6.6 ns before), so
DCLK keeps its long low time. A shorter device held OUT lower still but narrowed the pulse
further, and a longer one loaded `inb` enough to slow the rise more.

Figures: the dnls bench through `signoff/blocks.toml`, schematic, at commit c58811c before the
fix and at commit 67a3e4d with it.

With the fix, single whole-converter runs through `signoff/golds.toml` (schematic, commit
67a3e4d) stayed close to the clean-clone run of commit 6e5b2e5, whose figures are in
parentheses:

| Bench | Corner | Figure | With the fix |
|---|---|---|---|
| wake | slow | wake-up time | 0.91 us (0.91 us) |
| wake | fast | wake-up time | 0.74 us (0.74 us) |
| eff_1m8 | slow | efficiency at 1.8 mA, code at the end | 62.97%, code 4 (63.0%) |
| step | slow | undershoot, recovery | 63.8 mV, 0.22 us (62.9 mV, 0.22 us) |
