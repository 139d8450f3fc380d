# No-load run with a single phase-1 fire

In the clean-clone run of `.ci/run` that followed the KLU change, the noload post stopped with
"marker has 1 rising edges in [3.5e-06, 8e-06], two are needed", so `noload.iin_ua` had no
figure. The run before it, on the same circuit, had found two phase-1 fires in that window and
read 38.8 uA.

Cause: with no load the converter fires only to make up what VOUT's own circuits draw. In the
failed run VOUT fell 4.7 mV in 4.5 us between fires, about 4.7 uA on 4.5 nF, so a fire of about
20 pC comes every 4.3 us and a phase-1 fire every 8.5 us, because the phases alternate. A window
of 4.5 us holds two phase-1 fires only when they happen to fall at its ends; the earlier run was
lucky, and the solver change moved the fires.

Fix: the run measures from 2.1 us, just after the 1 mA drain ends, to 15.5 us, which holds two
phase-1 fires even when the first comes a whole fire interval after the drain.
