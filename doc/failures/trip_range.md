# Trip bench blind to a badly placed low trip

The first trip bench swept its coarse ramp from 1.228 V down to 1.124 V. The planted divider
fault (`tests/faults/vdiv_ratio.patch`) moves the low trip to about 1.108 V, so in the
clean-clone CI run every one of its 90 runs stopped with "low did not flip on the coarse falling
ramp". signoff counts a run that gives no figure as no catch, so the fault was reported as
missed although the circuit was clearly broken.

Fix: the coarse ramp now runs down to 1.060 V (0.88 x VREF) at 3 mV a decision, which places a
low trip up to 12% below VREF and still leaves the fine pass its 10 mV window. The trip bench at
tt gave the same spread as before over 30 samples (low trip 3.82 to 4.61% below the regulation
trip).
