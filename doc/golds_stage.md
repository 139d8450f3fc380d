# Switch stage layout

`golds_stage` is one leaf cell holding the 24 power switches (S1 to S4 of six segments) and their
24 tapered drivers, without the level shifters. Its schematic is `cells/golds_stage.sp`, written
with numeric sizes so that netgen can read it, and `golds_core` instantiates it once. The layout is
drawn by `layout/golds_stage.py` with klayout.db alone (`make stage` writes
`build/golds_stage.gds`). The script reads every device size from the schematic, so a new S3 or
S4 width is one edit in `cells/golds_stage.sp` followed by `make stage`.

![golds_stage](golds_stage.png)

The picture is drawn by `layout/golds_stage_png.py` (`make stage-png`) from the GDS, with the
implant and marker layers hidden.

## Floorplan

The segments sit side by side, segment 0 on the left, in seven bands that run the whole width.
Each driver band lies against the gate bars of the switches it drives, and CT and CB join their
two switch bands directly, so these swinging rails never cover a driver channel. From top to
bottom:

| Band | Contents | met3 over it |
|---|---|---|
| top drivers | drivers of S1 | none |
| S1 | PMOS switches in their own well with an n-tap ring | VIN (upper half), CT (lower half) |
| S3 | NMOS switches inside a grounded p-tap ring | CT, VOUT |
| middle drivers | drivers of S2 and S3 | VOUT straps, one per segment and one at each end |
| S2 | NMOS switches inside a p+ ring and an n-well ring | VOUT, CB |
| S4 | NMOS switches inside a p+ ring and an n-well ring | CB, GND |
| bottom drivers | drivers of S4 | none |

- Every switch is fingered (PMOS fingers up to 14 um, NMOS up to 10.5 um) and centred on the gate
  wire of its own driver, with its gate bar and a met1 strap on the side that faces the driver.
- The source and drain strips rise through stacked via1 and via2 into the rail over their own
  half of the band, so a switch needs no wiring of its own between segments.
- Each driver is one row of devices (PMOS group in its own well, then the NMOS group, with body
  tap strips under the gate bars) and a channel of met2 tracks above it. Every pin is a vertical
  met1 strip up to the track of its net, so no two wires can cross on one layer. The driver
  output leaves at the right end of the row on a met1 wire to the switch.
- P1, P2, FORCE, ENA and SEGH1 to SEGH5 run as tracks through the three driver bands and are
  joined by met4 verticals at the left edge. The VIN and GND spines on met4 beside them feed the
  driver bands, the rings and the two outer rails.
- S2 and S4 have their drains on CB, which swings below ground in phase 2. Each is surrounded by
  a grounded p+ ring and then an n-well ring on VIN that collects injected electrons.
- One hvi shape covers the whole cell, hvntm is drawn around every NMOS diffusion, and npc covers
  every poly contact.

## Ports

All ports are labelled in the top cell.

| Port | Layer | Place |
|---|---|---|
| VIN, CT, VOUT, CB, GND | met3 | right end of each rail |
| P1, P2, FORCE, ENA, SEGH1 to SEGH5 | met4 | verticals at the left edge |

## Results

We ran `signoff run signoff/golds_stage.toml` on the working copy: zero DRC errors in the KLayout
deck and in Magic's full rules, and an LVS match. The extracted netlist holds 392 transistors
against 324 in the schematic, because the wide switches and the last driver stages are fingered.
The extraction is capacitance only (4.84 pF of wiring, signoff's `golds_stage.wiring_fF`) and the
cell covers 59,790 um2 (432 by 137 um).

The `stage_res` bench holds VIN at the corner's supply and VOUT at 1.2 V, drives the inputs
through 1 kohm, and pushes 0.5 mA through each conducting switch in the direction of operation,
first in phase 1 and then in phase 2. Loop 1 is R1 + R2 and loop 2 is R3 + R4. The row is the
code-5 mean, R_switch = (R1 + R2 + R3 + R4) / 4, at most 39 ohm (R_FSL = 2 R_switch). Figures from
the extracted layout, working copy:

| Code | Loop 1 tt (ohm) | Loop 2 tt (ohm) | Loop 1 slow (ohm) | Loop 2 slow (ohm) | Loop 1 fast (ohm) | Loop 2 fast (ohm) |
|---|---|---|---|---|---|---|
| 0 | 408.8 | 393.8 | 475.8 | 448.7 | 399.5 | 397.6 |
| 1 | 267.7 | 258.3 | 305.1 | 288.1 | 263.0 | 262.0 |
| 2 | 183.6 | 177.2 | 207.0 | 195.5 | 181.0 | 180.3 |
| 3 | 131.6 | 127.1 | 147.5 | 139.4 | 130.0 | 129.6 |
| 4 | 94.3 | 91.2 | 105.2 | 99.6 | 93.2 | 93.0 |
| 5 | 42.6 | 41.1 | 47.3 | 44.7 | 42.2 | 42.0 |
| R_switch, code 5 | 20.9 | | 23.0 | | 21.1 | |

Metal resistance is not extracted, so these figures hold the devices alone.

## Effect on the whole converter

`signoff sim signoff/golds.toml eff_1m8 --corner tt`, working copy, all runs on a machine shared
with other simulations (ngspice's transient analysis time):

| Stage netlist | eff_pct | iin_ma | Time points | CPU (s) |
|---|---|---|---|---|
| schematic of `golds_stage`, CCT and CVO still in `golds_core` | 62.7 | 1.043 | 17,319 | 552 |
| extracted, first floorplan (CT and CB rails over the driver bands) | 58.8 | 1.112 | 18,455 | 512 |
| extracted, floorplan above | 59.5 | 1.098 | 18,262 | 475 |

The schematic run is 0.6 points above the last CI figure (62.1%), because the 24 estimated gate
loads of 20 fF cannot sit on nets inside a leaf cell and were dropped with the old driver
instances. A scratch deck of the stage alone (not committed), driven at code 3 with ideal
phases, took the same input charge from the extracted netlist as from the schematic once the
extracted capacitors were removed, so the loss is wiring capacitance. In the first floorplan
about half of it was on CT and CB (0.87 and 0.86 pF), mostly where these rails covered the driver
channels. The floorplan above brings them to 0.27 pF each and won back 0.7 points. The rest is
the wiring of the 24 driver channels (1.1 pF over all internal driver nets, 8 to 30 fF a net)
and the input tracks (P1 0.34 pF, P2 0.32 pF), which shorter tracks or drivers drawn with shared
gates would reduce.

The row still holds at tt (limit 52%). The slow and fast corners, the PSM rows and the other
benches have not been run on the extracted stage.
