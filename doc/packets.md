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

The cells now hold the kept-on segment of 32 um of S1 and segment 1 of 16 um. One run of
`make packets` at tt on the cells of commit e012bb6, which are the same, gave 190, 95, 69, 51,
37 and 24 pC from VIN per phase-1 fire for codes 5 to 1 and PSM.

Commit 1a61530 tried a kept-on segment of 44 um and segment 1 of 4 um, and was taken back
because it broke step recovery at fast (`doc/failures/kept_on_segment.md`). Its run (schematic,
with `golds_stage` as its schematic, so without the stage's wiring, at the default reltol, about
200 CPU s) is kept here as the record of that trial:

| Code | Load | Fires per us | Charge from VIN per phase-1 fire | Net VOUT rise per fire, mean | max |
|---|---|---|---|---|---|
| 5 | 2.5 mA | 13.0 | 189 pC | 26.2 mV | 27.7 mV |
| 4 | 1.75 mA | 19.0 | 96 pC | 10.0 mV | 11.4 mV |
| 3 | 1.25 mA | 20.0 | 70 pC | 7.3 mV | 8.7 mV |
| 2 | 0.75 mA | 16.0 | 52 pC | 6.1 mV | 7.4 mV |
| 1 | 0.4 mA | 14.0 | 36 pC | 4.6 mV | 5.8 mV |
| PSM | 0.1 mA | 4.0 | 34 pC | 5.7 mV | 6.8 mV |

Codes 1 to 5 kept their packets within 3% of the 32 um cells, and the PSM packet grew by 39%.
CAP_PSM in `rtl/golds_ctrl.sv` would grow by the same ratio, from 810 to 1130 uA; it is 810.

In that run every code kept its net rise below 40 mV. Code 5 moves about twice the charge of code 4, because
segment 5 holds half of the bank's width. At 1.8 mA its packet of about 190 pC gives about 32 mV
of net rise, which is why VOUT touches the top of the 3% band after a low decision until the
window closes (`step_recovery_margin` in `signoff/pending`). The fire counts are over one
microsecond, so they carry a count of one either way.

An earlier run on the cells of commit 20e57f6 gave 197, 97, 73, 53, 37 and 27 pC. A run on the
cells of commit 53760ed at `reltol=2e-3` gave no table, because the held low force latch of `golds_start`
flipped in one time step and forced six segments at every lower code
(`doc/failures/latch_step.md`). The deck now runs at the default reltol.
