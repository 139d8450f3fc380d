# PSM efficiency at fast: where the input current goes

The psm bench at fast (ff, 3.6 V, 85 C, 0.1 mA) gave 27.2% in the clean-clone run of `.ci/run`
(schematic, transistor netlist of the controller), against the limit of 30%: 122 uA from VIN
for 120 uW out. 30% at 3.6 V allows 111 uA, so about 11 uA must go.

## Split by block

A copy of the psm deck (not committed) gave every block of `golds_core` its own 0 V source from
VIN and ran the controller's RTL through d_cosim, at fast, through `signoff sim`. That copy also
set `xtrtol`, and Icarus's shim reported time reversals (doc/failures/xtrtol.md), so the code
sequence is not to be trusted in detail; the controller still entered PSM at 3.98 us. Averages
over the whole two-fire cycle from 4.33 to 5.93 us, in uA from VIN:

| Part | Current | Budget (architecture, fast PSM) |
|---|---|---|
| power stage (VIN minus the blocks below): IOUT/2 plus bottom plate, top plate and losses | 61.7 | 50 + 3 + 1 |
| golds_cmp x2: preamps and StrongARMs | 28.3 | 16 |
| golds_phase: clock gate, EVAL pulse, phase logic and buffers | 20.5 | 8 |
| golds_start | 2.1 | |
| golds_drv x24 | 1.9 | |
| golds_bias | 1.6 | 2 |
| golds_dnls x4 | 1.0 | 1 |
| golds_upls x5 | 0.0 | |
| total | 117.1 | 89 |

That run read 28.6% over its own window, against 27.2% in the CI run, which used the
controller's transistor netlist and a longer window.

A deck of the bias block and both comparators alone (the trip bench's circuit with the ramp held,
fast, sample 1) drew 31.1 uA with EVAL running at 40 million decisions a second and 13.3 uA
with EVAL held low, so the StrongARMs and their gating take about 18 uA and the preamps with
the bias about 13 uA.

## Where the 11 uA can come from

- The StrongARMs switch about 62 fF each per decision at 3.6 V. Their devices (input pair
  w=4 l=1, latch w=2) are larger than the offset needs behind a preamp gain estimated at about 20 (weak-inversion gm times 400 kohm), which was not simulated.
- The clock path switches about 140 fF per decision, four times its budget. The EVAL width
  chain of long devices and MOS capacitors has slow edges and so draws crowbar current.
- Larger PSM packets would pay the per-fire bottom-plate and gate charge less often; the PSM
  ripple at fast is 14.3 mV against 50 mV.

None of these has been tried yet. The row stays in `signoff/pending` until it is met.
