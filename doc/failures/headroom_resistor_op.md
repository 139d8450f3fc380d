# A false operating point in the headroom detector

The step bench at ff, 3.6 V and -20 C (low resistors, low MIM) never started the converter.
VOUT stayed at 28 mV from enable, p1 never rose, HOLD stayed high, the input drew a steady
3.4 mA, and the 1 mA drain then pulled VOUT to -0.75 V, so the post stopped with VOUT outside
the band at the end of the data (`signoff sim signoff/golds.toml step --corner fast --at vdd=3.6
--at temp=-20`, schematic with the extracted stage, at commit 368182e with the rows of that
crossing added). tt at the same supply and temperature started normally.

## Cause

The operating point put vgd, the node of the VIN-headroom detector in `golds_start` that the
bias unit lifts across its 2.3 Mohm `res_xhigh_po` load, at -3,778 V. The kit's body resistance
for that device carries a voltage coefficient that turns it negative beyond about 2 kV across
a 310 um resistor, and nothing else on vgd conducts at negative voltages (it drives a gate and
the drain of a PMOS whose well sits above it), so the solver found a second solution there.
With vgd far below ground the ratioed stage reads "no headroom" for good, the hold flop never
releases HOLD, and no comparator decides. The corners in CI (tt, ss at -20 C and ff at 85 C)
had not landed on it.

## Attempts

- `res_high_po` of l = 2300 for the same 2.3 Mohm. The step deck at ff, 3.6 V and -20 C then
  started, but the resistor's own capacitance is seven times larger, and the `start_power` bench
  at slow released HOLD 124 ns after RDY from the four states with the start-up flop set, where
  the sequence allows two decisions (`signoff sim signoff/blocks.toml start_power --corner
  tt,slow,fast --samples 0`, 23 of 27 cases met).

## Fix

The `res_xhigh_po` load stays, and a thick-oxide NMOS drain (w = 0.42, gate and source at
ground) on vgd gives the node the junction to the substrate that a drawn resistor head would
also have. The operating point of the same deck then put vgd at 3.6 uV, HOLD fell and VOUT
rose to 1.28 V within 0.6 us of enable (a 1.6 us copy of the deck run by hand). The junction adds
about 1 fF to vgd and no current above ground.
