# Regulation decisions two clock edges late

At 1.8 mA the step bench (tt, schematic, `signoff sim signoff/golds.toml step --corner tt`)
showed VOUT swinging from 1.160 to 1.231 V at code 4 and from 1.16 to 1.29 V at code 5.
`step.recover_us` read 3.86 us against the limit of 2 us, because the minimum of each swing
crossed the lower edge of the 3% band long after the code had settled.

Cause: the preamp of `golds_cmp` had a tail of two bias units and 800 kohm loads. Its output pole
sat near 40 ns, so at 0.6 mV/ns, the slope of VOUT at 1.8 mA on 3 nF, the regulation comparator
fired only at 1.168 V and stopped at 1.232 V (a ramp run of the comparator pair with the bias and
divider at tt). Each decision thus acted about two edges late, and the stage
kept firing or skipping for two periods after VOUT had crossed VREF.

Fix: four bias units in the tail and 400 kohm loads. The gain and the output common mode stay
as they were, and the pole moves to about 10 ns. On the same ramp the comparator fired at
1.183 V and stopped at 1.217 V, one decision of lag, for 3.4 uA more from VIN over both
comparators.
