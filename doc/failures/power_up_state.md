# Start-up states that EN tied to VIN never cleared

With EN tied to VIN, ENA rises with VIN, so the two flops of `golds_start` (the hold flop and
the start-up flop) and its held low force latch saw no reset at power-up; ENA was their only
clear. A whole-converter run at tt (the wake deck by hand, VIN and EN high from the start, the
start-up flop set by `.ic` and the hold flop clear) held VOUT at 0.0003 V for 8 us: HOLD stayed high, nothing fired,
and the flop clock is gated off once the start-up flop is set, so the hold flop never sampled
RDY again.

## Bench

`benches/blocks/start_power.sp` runs `golds_start` with the bias, divider, both comparators and
its loads, EN tied to VIN through 1 kohm, EVAL, EVALB and the shifted code scaled to VIN, and
VOUT from a source that rises from 0 V 0.2 us after VIN is up. Each run must show the force on
when HOLD falls, HOLD falling within two decisions after RDY, rst_n low until the first low
comparator decision above its trip and rising within a decision of it, and the force released
within a decision of rst_n. `state` 0 to 7 sets the hold flop, the start-up flop and the held
low force latch by `.ic`, with VIN steady and the bias's ready node at 0 V, as a power-up leaves
it; `state` 8 ramps VIN from 0 V over 10 us.

On the cell as it was, the two states run at tt failed: state 2 (start-up flop set, hold flop
clear) and state 4 (low force latch set). the first never released HOLD, and in the second the force never dropped,
because the latch clears only on ENA or when the unforced code reads all six.

## Fix

Both flops and the low force latch are now cleared by ENA and RDY together (a NAND and an
inverter, `frn` in `cells/golds_start.sp`). RDY starts low after every VIN ramp, because the
bias's ready node sits on a 49 um2 MIM capacitor that the kick clears. All eight states then
passed at tt (`signoff sim signoff/blocks.toml start_power --corner tt --at state=0,...,7`),
each releasing HOLD 16.6 ns after RDY and rst_n 3.9 ns after the first decision above the trip.

## Still open: the 10 us VIN ramp

On the ramp (state 8) the bench fails at tt, slow and fast. At tt the bias reports RDY when VIN
is 1.52 V (4.61 us into the ramp). HOLD is released, but the low comparator has not yet
resolved a decision, and its output, held at "not low" while HOLD was high, lets the start-up
latch set at 4.66 us with VOUT at 0 V. rst_n rises there. The first resolved decision, "low",
follows at 4.83 us and sets the held low force, which turns every segment on again, so the
converter still starts, but through the low force and with rst_n already high while VOUT is
near 0 V. RDY must wait for a VIN at which the comparators decide, or the start-up latch must
set only on a resolved decision above the trip. Neither is built; the ramp row
`start_power_ramp` is listed in `signoff/pending`.

The whole converter on the same kind of ramp (`benches/vin_ramp.sp`: VIN from 0 to 3.0 V in
10 us at slow, EN tied to VIN, the clock swinging to VIN, 1 mA, RTL controller) starts through
that path. rst_n rose while VIN was near 1.7 V and VOUT at 0 V, the held low force set at
5.51 us and cleared at 9.03 us, and VOUT entered the 3% band for good at 9.01 us, with VIN at
2.70 V, before VIN was up, so `vin_ramp.wake_us` read 0 against 4 us (`signoff sim
signoff/golds.toml vin_ramp --corner slow` on these cells). The RTL controller does not model
its own supply, so this run cannot show what a controller on transistors does when rst_n is
already high as VOUT rises.
