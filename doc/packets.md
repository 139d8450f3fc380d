# Packet size per code

Each fire moves one packet of charge from the flying capacitor into Cout. Its size sets the
ripple, the net rise of VOUT per fire and the capacity of each code, and so the controller's band
edges and the step recovery. `benches/packets.sp` runs `golds_core` without its controller: the
segment inputs step the code from 5 down to PSM, each held for 1.6 us at a load inside its band at
tt, so that every code skips and each fire stands alone. `python3 -m golds.packets` reads the raw
file and takes the last microsecond of each code.

- Charge from VIN is integrated over the 25 ns after each phase-1 fire, less the quiescent charge
  of a half period without a fire. In phase 1 that charge flows through Cfly into VOUT, so it is
  the packet.
- The net rise is VOUT 25 ns after a fire of either phase minus VOUT at the fire, so the load's
  drain over that half period is included.

## Results at tt

From one run of the deck at tt (schematic with estimated wire loads, 3:2:2:1 bank), on the
working copy of commit 20e57f6, 158 CPU s.

| Code | Load | Fires per us | Charge from VIN per phase-1 fire | Net VOUT rise per fire, mean | max |
|---|---|---|---|---|---|
| 5 | 2.5 mA | 12.0 | 197 pC | 27.9 mV | 30.7 mV |
| 4 | 1.75 mA | 18.0 | 97 pC | 10.1 mV | 12.5 mV |
| 3 | 1.25 mA | 19.0 | 73 pC | 7.6 mV | 9.4 mV |
| 2 | 0.75 mA | 16.0 | 53 pC | 6.1 mV | 7.5 mV |
| 1 | 0.4 mA | 12.0 | 37 pC | 4.7 mV | 6.1 mV |
| PSM | 0.1 mA | 5.0 | 27 pC | 3.7 mV | 5.1 mV |

Every code keeps its net rise below 40 mV. Code 5 moves about twice the charge of code 4, because
segment 5 holds half of the bank's width. At 1.8 mA its packet of about 197 pC gives about 34 mV
of net rise, which is why VOUT touches the top of the 3% band after a low decision until the
window closes (`step_recovery_margin` in `signoff/pending`).

A second run on the cells after the quiescent-current changes (`make packets`, working copy of
commit e3f763b) did not give a table. The held low force of `golds_start` set at 4.83 us with no
low decision and no set or reset input, and forced all six segments from then on, so codes 3 to
PSM carried six segments. The cause is not found yet. It is listed as `low_force_latch` in
`signoff/pending`.
