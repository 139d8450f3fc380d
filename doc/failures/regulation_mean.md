# Regulation mean with too few fires

The regulation bench first averaged VOUT between phase-1 fires at equal VOUT. In the
clean-clone CI run at slow and 0.05 mA the converter fired phase 1 once between 4 and 6 us,
so the post script stopped with "two are needed" and the row gave no figure, although VOUT
stayed between 1.198 and 1.215 V.

Fix: the regulation bench takes the plain time average of VOUT from 4 to 6 us. The ripple at
these loads is a few mV against a band of 72 mV, so the whole-cycle average is not needed
there. Rerun on that run's raw file, the post script gives 1.206 V. The benches that measure
input current keep the whole-cycle average.
