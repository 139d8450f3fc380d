# Start-up states that EN tied to VIN never cleared

With EN tied to VIN, ENA rises with VIN, so the two flops of `golds_start` (the hold flop and
the start-up flop) and its held low force latch saw no reset at power-up; ENA was their only
clear. A whole-converter run at tt (the wake deck by hand, VIN and EN high from the start, the
start-up flop set by `.ic` and the hold flop clear) held VOUT at 0.0003 V for 8 us. HOLD stayed
high and nothing fired, because the flop clock is gated off once the start-up flop is set, so
the hold flop never sampled RDY again.

## Bench

`benches/blocks/start_power.sp` runs `golds_start` with the bias, divider, both comparators and
its loads, EN tied to VIN through 1 kohm, EVAL, EVALB and the shifted code scaled to VIN, and
VOUT from a source that rises from 0 V 0.2 us after VIN is up. Each run must show the force on
when HOLD falls, HOLD falling after RDY and within two decisions of RDY or, on the ramp, of
VIN reaching its full value, rst_n low until the first low
comparator decision above its trip and rising within a decision of it, and the force released
within a decision of rst_n. `state` 0 to 7 sets the hold flop, the start-up flop and the held
low force latch by `.ic`, with VIN steady and the bias's ready node at 0 V, as a power-up leaves
it; `state` 8 ramps VIN from 0 V over 10 us.

On the cell as it was, the two states run at tt failed: state 2 (start-up flop set, hold flop
clear) and state 4 (low force latch set). The first never released HOLD, and in the second the
force never dropped, because the latch clears only on ENA or when the unforced code reads all
six.

## Fix

Both flops and the low force latch are now cleared by ENA and RDY together (a NAND and an
inverter, `frn` in `cells/golds_start.sp`). RDY starts low after every VIN ramp, because the
bias's ready node sits on a 49 um2 MIM capacitor that the kick clears. All eight states then
passed at tt (`signoff sim signoff/blocks.toml start_power --corner tt --at state=0,...,7`),
each releasing HOLD 16.6 ns after RDY and rst_n 3.9 ns after the first decision above the trip.

## The 10 us VIN ramp

With that reset alone, the ramp (state 8) failed at tt, slow and fast. At tt the bias reported
RDY when VIN was 1.52 V (4.61 us into the ramp). HOLD was released, but the low comparator had
not yet resolved a decision, and its output, held at "not low" while HOLD was high, let the
start-up latch set at 4.66 us with VOUT at 0 V. rst_n rose there. The first resolved decision,
"low", followed at 4.83 us and set the held low force, which turned every segment on again, so
the converter still started, but through the low force and with rst_n already high while VOUT
was near 0 V.

The whole converter on the same kind of ramp (`benches/vin_ramp.sp`: VIN from 0 to 3.0 V in
10 us at slow, EN tied to VIN, the clock swinging to VIN, 1 mA, RTL controller) started through
that path. rst_n rose while VIN was near 1.7 V and VOUT at 0 V, the held low force set at
5.51 us and cleared at 9.03 us, and VOUT entered the 3% band for good at 9.01 us, with VIN at
2.70 V, so `vin_ramp.wake_us` read 0 against 4 us. The RTL controller does not model its own
supply, so that run could not show what a controller on transistors does when rst_n is already
high as VOUT rises.

HOLD now also waits for VIN headroom. A bias unit feeds a copy of the preamp's input device
(w=2 l=4, well on its source, gate at VREF) into about 2.3 Mohm of `res_xhigh_po`, and a ratioed
stage turns the drop across it into a logic level; the hold flop samples RDY and that level,
or RDY alone once HOLD has fallen, so the release cannot be taken back while the start-up
latch waits. The copy is a smaller device than the preamp pair and needs more gate drive, so
it is meant to conduct only above the VIN at which the preamps work. It takes one bias unit and the
ratioed stage's current until the start-up latch sets, and nothing after it. `golds_start`
gained the PBIAS and VREF ports for it.

With both changes every one of the nine cases met its sequence at tt, slow and fast
(`signoff sim signoff/blocks.toml start_power --corner tt,slow,fast --at state=0,...,8`). On the
ramp HOLD fell at 2.49, 2.64 and 2.35 V of VIN at tt, slow and fast, rst_n stayed low until
VOUT crossed the low trip, and it rose 3.8 to 3.9 ns after the first decision above the trip.
The cell as it was failed states 2 and 4 and the ramp at all three corners with the same bench
(the nine runs made on it).

The whole-converter ramp at slow now starts through the forced start alone: HOLD fell at 8.81 us
with VIN at 2.64 V, rst_n rose and the force dropped at 9.56 us with VOUT at 1.199 V, the held
low force never set, and VOUT stayed inside the 3% band from 9.49 us, before VIN was up, so
`vin_ramp.wake_us` read 0 against 4 us and the input current peaked at 26.8 mA
(`signoff sim signoff/golds.toml vin_ramp --corner slow`). The wake bench read 0.90, 0.87 and
0.75 us at tt, slow and fast, and 0.90 us at tt with the reset alone.
