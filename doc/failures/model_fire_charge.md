# Model efficiency above the transistors at 0.75 mA

The first tt run of the model bench (commit 84ca0e1) missed model_agreement by 1.6 points. The
model gave 58.32% at 750 uA and the transistor run 53.76% at 0.75 mA, both at code 2. In that
run Q_GATE(n) was the driver charge of `drivers.sp` alone (1.76 pC at three segments).

Cause: the transistor run drew about 40 uA more from VIN than the model, or about 2.2 pC per
fire at the 18 million fires per second that code 2 needs for 0.75 mA. Two charges that every
fire costs were missing. With CT and CB held by sources the drivers run cannot see the CT node's
own capacitance, which swings by about 2 V on every fire, and no block run counted the stage's
phase inputs, which golds_phase's buffers charge from VIN. The stage run with a fire on every
decision showed both: its VIN charge per fire was about 0.9 pC above q_fire/2 plus the driver
charge at every code, and its phase sources gave 1.2 pC per fire.

Fix: Q_GATE(n) is now all the VIN charge per fire beyond q_fire/2 in `stage_fire.sp`, plus the
phase input charge of the same run. The next tt run (commit 4fb057a) gave 53.84% from the model
against 53.76% from the transistors.
