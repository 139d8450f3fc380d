# Real-number model

`model/golds_model.sv` steps the 2:1 stage and both comparators once per decision, on each rising
edge of its `clk` (T_DEC = 25 ns, so a full 20 MHz cycle is two fires). It runs in Icarus with
`-g2012`. We keep one term per loss, so that a fit can set each term from its own block runs.

## Equations

With n segments on, the model takes these steps on every decision, in this order:

- Both decisions are taken on VOUT before the packet: fire is VOUT < VREF and low is
  VOUT < 0.96 VREF.
- n is 1 plus the number of ones in `seg`, so 1 in PSM and k + 1 at code k. A low decision forces
  n = 6 for that fire and for every decision until `seg` reads 11111.
- The output impedance is R_out(n) = sqrt(R_SSL^2 + R_FSL(n)^2). R_SSL has the form
  1/(4 Cfly f_sw) but is taken as a fitted value, so Cfly enters only through it.
- A fire moves q_fire(n) = (VIN/2 - VOUT) T_DEC / R_out(n), the charge that continuous firing at
  that impedance moves in one decision. VIN gives q_fire/2 of it (ideal 2:1).
- Every full cycle takes C_BP VOUT from the output, so a fire adds (q_fire - C_BP VOUT/2) / C_OUT to
  VOUT.
- Each fire draws Q_GATE(n) from VIN for gate drive.
- VOUT then falls by (I_LOAD + I_CTRL) T_DEC / C_OUT, because the controller runs from VOUT.
- VIN gives I_Q_VIN T_DEC of quiescent charge on every decision.

Over a measured span of t, efficiency is VOUT_mean I_LOAD t / (VIN Q_in), where Q_in is the sum of
q_fire/2 + Q_GATE(n) over the fires plus I_Q_VIN t. VOUT_mean is the mean of VOUT before each
packet. The span is not aligned to fires, so Cout can hold up to one packet more or less at its
end, and a figure carries an error of up to about 1/fires of its value.

## Ports and parameters

| Port | Direction | Type | Function |
|---|---|---|---|
| `clk` | input | logic | decision strobe, one rising edge per decision |
| `seg` | input | logic [5:1] | thermometer code from `golds_ctrl` |
| `load` | input | real | I_LOAD in A |
| `fire` | output | logic | regulation decision of the last edge |
| `low` | output | logic | low decision of the last edge |
| `vout` | output | real | VOUT after the last decision in V |

`fire` and `low` change just after the edge that takes them, so `golds_ctrl` samples each
decision on the following edge, as it does in the converter. A packet uses the `seg` that stood
before its edge. In the converter the phase starts after the controller's edge, so there a new
code already carries the packet of the closing decision, one packet earlier than in the model. The bench reads the figures through
the tasks `restart(v)` and `clear()`, the functions `efficiency()` and `vout_mean()` and the
counts `fires` and `decisions`.

Every parameter is a plusarg in SI units, and none has a default. A missing, non-numeric or
wrongly signed value stops the run with `$fatal` and names the plusarg.

| Plusarg | Term | Must be |
|---|---|---|
| `+vin=` | VIN | above zero |
| `+vref=` | VREF | above zero and below VIN/2 |
| `+cfly=` | Cfly | above zero |
| `+cout=` | C_OUT | above zero |
| `+r_ssl=` | R_SSL | zero or above |
| `+r_fsl1=` to `+r_fsl6=` | R_FSL(n) for n segments on | above zero |
| `+c_bp=` | C_BP | zero or above |
| `+q_gate1=` to `+q_gate6=` | Q_GATE(n) per fire for n segments on | zero or above |
| `+i_q_vin=` | I_Q_VIN | zero or above |
| `+i_ctrl=` | I_CTRL | zero or above |

## Load sweep

`make model-sim` builds `build/model/golds_sweep.vvp`, which is run as
`vvp -n build/model/golds_sweep.vvp PLUSARGS`. Two copies of the model see the same load. One
takes `seg` from `golds_ctrl` and the other holds 11111, so it never enters PSM. For each load
both restart at VREF with the controller in reset, settle for 24 windows of 64 decisions and are
measured over the next 64 windows (4096 decisions). Each load and mode prints one line, and the
run ends with `model done`.

```
model load_ua=750 mode=segmented eff_pct=61.28 vout_v=1.2008 code=2 fires=1749 decisions=4096
```

The code is the controller's at the end of the span (0 in PSM) and is printed as 5 for `allon`.

The figures below come from the model with the plant of the controller bench
(`tests/cases/golds_plant_tt.args`), which is typed in from figures of the design and is not a
fit. They were made by one run of the sweep in Icarus 13.0 on the working copy of commit 58841c5,
in 1.4 CPU s.

| Load | Segmented efficiency | Code | All six on | Fires, segmented | Fires, all six on |
|---|---|---|---|---|---|
| 0.05 mA | 30.90% | PSM | 33.33% | 262 | 35 |
| 0.1 mA | 40.99% | PSM | 45.02% | 515 | 69 |
| 0.25 mA | 52.98% | 1 | 56.98% | 850 | 171 |
| 0.3 mA | 54.50% | 1 | 58.68% | 1019 | 205 |
| 0.5 mA | 59.43% | 2 | 62.50% | 1170 | 341 |
| 0.75 mA | 61.28% | 2 | 64.56% | 1749 | 512 |
| 1 mA | 63.40% | 3 | 65.71% | 1680 | 682 |
| 1.5 mA | 65.07% | 4 | 66.65% | 1974 | 1018 |
| 1.8 mA | 65.35% | 4 | 66.83% | 2362 | 1214 |
| 2 mA | 67.09% | 5 | 67.13% | 1355 | 1354 |
| 2.5 mA | 67.17% | 5 | 67.17% | 1676 | 1676 |
| 3 mA | 67.49% | 5 | 67.49% | 2025 | 2025 |

With this plant, segmentation costs efficiency at every load below 2 mA (4.2 points at 0.3 mA).
Smaller packets mean more fires for the same charge, and every fire pays the bottom plate, while
gate charge per coulomb hardly changes with width. Fitted figures come from the model bench.

## Controller bench

`tests/rtl/golds_ctrl_model_tb.sv` closes `golds_ctrl` around the model, which feeds it the fire
and low decisions. The plant is `tests/cases/golds_plant_tt.args`, whose comments give the source
of each value. Its R_FSL(n) are set so that the net capacity of each code at VOUT = VREF equals the
controller's CAP table, because the controller estimates the load from the fire count and that
table. `make logic` runs it after the Icarus reset test. It prints one `FAIL` line for every
failed check and then `failures = N`.

The band code of a load is PSM below 0.25 mA, then codes 1 to 5 from the edges at 0.25, 0.5, 1,
1.5 and 2 mA. Either neighbour code is accepted within 5% of an edge.

| Check | Stimulus | Passes when |
|---|---|---|
| Reset against a low | VOUT from 0 V with an 8 mA load, above the capacity of code 5, so that low is held; `rst_n` low for six decisions | low is held, seg reads 00011 in reset and for two edges after release, then 11111 on the third |
| Staircase | 3, 2.5, 2, 1.8, 1.5, 1, 0.75, 0.5, 0.3, 0.25, 0.1 and 0.05 mA and back up, each held 12 windows | the code is the band code at each of the last 4 window ends |
| PSM entry | the staircase at 0.1 and 0.05 mA | `psm` is high and seg reads 00000 |
| Steps from PSM | 0.1 to 1, 1.8 and 3 mA from PSM | at 1 mA one exit, on a run of 15 fires; at 1.8 and 3 mA seg reads 11111 within 20 decisions of the step, at 3 mA on the low decision with six segments forced; one forced exit, the last code change within 10 us of the step and the band code after it |
| Load pulse in PSM | 3 mA for 40 ns (120 pC) at 0.1 mA | no forced exit, PSM two window ends later |
| Steps that PSM nearly carries | 0.1 mA to each load from 0.5 to 1.2 mA in 0.05 mA steps | at most one forced exit, the last code change within 10 us and the band code after it |
| Band edge hold | each edge held 40 windows, reached from 80% and from 120% of it | the code changes at most once in the last 32 windows and stays a neighbour code |
| Window length | every window of the run | a window that no forced exit restarted holds exactly 64 decisions |

One run of `make logic` on the working copy of the controller with its run exit and quarter
windows gave 1,332 passed checks and `failures = 0`, after `reset_unknowns = 0` from the reset
test.

The fault `ctrl_window_63` (`tests/faults/ctrl_window_63.patch`) restarts the decision count at 1
after each full window's end. With it applied to a copy of the same working copy, the model bench
printed `failures = 1183`, all from the window length check. The codes still settle in band,
because a 63-decision window moves each count estimate by only 1.6%.

## Plant sensitivity

The bands and the hysteresis hold only while the plant's capacity per code follows the CAP table.
We ran the bench once (working copy of commit 58841c5) with R_FSL(n) scaled as 6/n from 44 ohm, which
makes every code 1.5 to 3 times stronger than the table. The staircase then settled one to three
codes low, the 1.8 mA step never reached the low trip, and a load at 0.5 mA cycled between PSM and
code 1 on 30 of 32 window ends. The fitted plant of each corner should therefore be checked
against the CAP table before the bench's result is read as a property of the controller.
