# Bias left off by a VIN ramp with EN high

The bias bench ramps VIN from 0 to its full value in 10 us twice with EN following VIN. Before
this fix the slow run (`signoff sim signoff/golds.toml bias --corner slow`, schematic, working
copy) reached the unit current only 2.96 us after the end of each ramp, against the 1 us limit.
The kick never fired in either ramp, and the tt run only passed because its core started from
leakage just before the ramp ended.

Cause: with EN tied to VIN, enb stays low throughout the ramp and xsnr never clears sense. Sense
begins each ramp at about 0.55 V, where the drain junction of xsnp left it when VIN fell, and
rises by about a quarter of the ramp through its capacitance to VIN and the leakage of the off
core mirrored in xsnp. It reached 1.37 V as VIN reached 3.0 V. The kick NOR, sized w=0.42 l=1 on
both sides, read that level as a running core and held the kick off.

A leakage path alone did not help. An off NMOS of w=4 from sense to ground still left sense at
1.14 V at tt when VIN passed 2.15 V, because its leakage at 27 C is far below the current that
the ramp couples into the node.

Fix:

- The sense input of the kick NOR is skewed, with the PMOS pair at w=0.84 l=0.5 and xkn1 at
  w=0.42 l=8. Sense must now come close to VIN before the kick stops, which the creep during a
  ramp does not reach. In the slow run the kick fires with VIN near 1.9 V and the core runs well
  before the ramp ends.
- The ready node is discharged by xrdk while the kick runs, so RDY does not count from the
  charge that the last ramp left on its capacitor.

After the fix the bias bench gave these results (schematic, working copy, one run per corner):

| Corner | First enable | Second enable | First ramp | Second ramp | RDY after enable |
|---|---|---|---|---|---|
| tt | 0.431 us | 0.438 us | 0 | 0 | 0.364 us |
| slow | 0.489 us | 0.498 us | 0 | 0 | 0.434 us |
| fast | 0.335 us | 0.334 us | 0 | 0 | 0.255 us |

The ramp figures count from the end of each ramp, and zero means that the unit current was
already within 10% of its final value there. The enable figures were 0.15 to 0.23 us before the
fix, because the kick now lasts until sense is near VIN and the current overshoots a little
before it settles.

Note that below about 1.4 V of VIN at slow RDY follows VIN, because the ready node keeps a
junction drop from the last ramp until the kick clears it. No logic on VIN works at that supply,
but whether the hold flop in `golds_start` can capture such a level was not simulated.
