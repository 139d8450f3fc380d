# What segmentation buys

The controller picks how many of the six segments conduct from the rate of fires. We compared
that with all six segments held on, on transistors, at three loads. `make segmentation` runs
`benches/segmentation.sp` at tt (3.3 V, 27 C) six times: once with the five SEG inputs of
golds_core driven by the controller, once with them held at VOUT by the bench. The start-up force
still acts until the controller leaves reset, as in the product. The product has no all-on
mode; only the bench holds the inputs.

The controller runs as RTL through d_cosim, as in the regulation deck, so its own current from
VOUT is not in these figures. Efficiency is output over input energy between fires of one phase
at equal VOUT, from 3.5 to 6 us after the code has settled, and the ripple is peak to peak over
the same span.

## Results

From `make segmentation` on the working copy of commit 1ccb3be, the extracted golds_stage and
the schematic of every other block, about 200 CPU s per run:

| Load | Segments | Code | Efficiency | Mean VOUT | Ripple |
|---|---|---|---|---|---|
| 0.3 mA | controller | 1 | 47.4% | 1.202 V | 11.5 mV |
| 0.3 mA | all six | | 56.4% | 1.215 V | 40.2 mV |
| 0.75 mA | controller | 2 | 53.6% | 1.201 V | 19.5 mV |
| 0.75 mA | all six | | 63.0% | 1.222 V | 70.5 mV |
| 1.8 mA | controller | 4 | 60.5% | 1.199 V | 36.7 mV |
| 1.8 mA | all six | | 65.0% | 1.214 V | 70.0 mV |

Segmentation costs 9.0 points at 0.3 mA, 9.4 at 0.75 mA and 4.5 at 1.8 mA. It buys a packet
that fits the load. The ripple is three to four times smaller at the light loads and half at
1.8 mA, and the mean output stays within 2 mV of 1.2 V where all six on let it sit 14 to 22 mV
high. Part of the all-on efficiency is that higher output, since the output power is taken at
the output's own voltage.

## Why it costs efficiency

Under pulse skipping the load sets the charge that must be moved, not the number of fires. A
narrow code moves a small packet, so it fires more often, and every fire pays the bottom-plate
charge of CB and the gate charge of its switches. The gate charge per coulomb delivered hardly
depends on width, because both scale together, but the bottom-plate charge is fixed per fire
and the quiescent current of the comparators and the phase path is the same in both cases.
The switch resistance itself does not enter the efficiency, because the stage draws half the
charge it delivers whatever the packet size. It only sets how much charge a fire moves. The
higher mean output with all six on is worth about 1.2 points by itself (2 VOUT/VIN is 72.7% at
1.2 V and 73.9% at 1.22 V).

The model in `doc/model.md` carries these as per-fire terms, and its `gain_0m3_pts` figure
reads this comparison at every corner. The specification's stretch row asks for a gain of at
least 5 points at 0.3 mA, which this design does not reach. The row is printed and gates
nothing.
