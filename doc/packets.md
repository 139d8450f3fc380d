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

From one run of `make packets` at tt on the working copy of commit 53760ed (schematic, with
`golds_stage` as its schematic, so without the stage's wiring, at the default reltol), 201 CPU s.

| Code | Load | Fires per us | Charge from VIN per phase-1 fire | Net VOUT rise per fire, mean | max |
|---|---|---|---|---|---|
| 5 | 2.5 mA | 13.0 | 190 pC | 26.3 mV | 27.8 mV |
| 4 | 1.75 mA | 20.0 | 95 pC | 9.8 mV | 11.6 mV |
| 3 | 1.25 mA | 20.0 | 69 pC | 7.0 mV | 8.5 mV |
| 2 | 0.75 mA | 16.0 | 51 pC | 6.0 mV | 7.4 mV |
| 1 | 0.4 mA | 13.0 | 37 pC | 4.7 mV | 6.0 mV |
| PSM | 0.1 mA | 6.0 | 24 pC | 3.8 mV | 5.0 mV |

Every code keeps its net rise below 40 mV. Code 5 moves about twice the charge of code 4, because
segment 5 holds half of the bank's width. At 1.8 mA its packet of about 190 pC gives about 32 mV
of net rise, which is why VOUT touches the top of the 3% band after a low decision until the
window closes (`step_recovery_margin` in `signoff/pending`). The fire counts are over one
microsecond, so they carry a count of one either way.

An earlier run on the cells of commit 20e57f6 gave 197, 97, 73, 53, 37 and 27 pC. A run on the
present cells at `reltol=2e-3` gave no table, because the held low force latch of `golds_start`
flipped in one time step and forced six segments at every lower code
(`doc/failures/latch_step.md`). The deck now runs at the default reltol.
