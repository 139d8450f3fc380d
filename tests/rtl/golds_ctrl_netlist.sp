golds_ctrl netlist at 1.2 V and 40 MHz

.option scale=1e-6
.include ctrl_models.spice
.include ctrl_netlist.spice

* SUPPLY
Vdd vdd 0 1.2

* DECISION STROBE AND RESET
* Edges of 0.2 ns through 500 ohm stand in for the down-shifter outputs.
* Rising edges fall at 12.5 ns + k x 25 ns, so decision k is sampled there.
Vclk clk_src 0 PULSE(0 1.2 12.5n 0.2n 0.2n 12.3n 25n)
Rclk clk_src clk 500
Vrst rst_src 0 PWL(0 0 103n 0 103.2n 1.2)
Rrst rst_src rst_n 500

* DECISIONS
* Levels change on falling edges (multiples of 25 ns). The synchroniser
* releases after edge 5, so the first window is decisions 6 to 69.
*   window 1, decisions 6-69: 64 fires at code 2, up to 4
*   window 2, 70-133: 5 fires at code 4, down to PSM
*   PSM from 134: 15 fires in a row, run exit to code 5 on decision 149, fires to 150
*   quarter 152-167: 3 fires at code 5, down to 3
*   window 168-231: 48 fires at code 3, up to 4
*   low at 239 with fires to 242, quarter 244-259 with 6 fires holds code 5, quarter
*   260-275 with 2 fires, down to 2
* The RTL reaches the same codes on this stimulus in tests/rtl/golds_ctrl_netlist_tb.sv.
Vfire fire_src 0 PWL(0 0
+ 150n 0 150.2n 1.2 1875n 1.2 1875.2n 0
+ 3350n 0 3350.2n 1.2 3775n 1.2 3775.2n 0
+ 3850n 0 3850.2n 1.2 3925n 1.2 3925.2n 0
+ 4200n 0 4200.2n 1.2 5400n 1.2 5400.2n 0
+ 5975n 0 5975.2n 1.2 6075n 1.2 6075.2n 0
+ 6125n 0 6125.2n 1.2 6275n 1.2 6275.2n 0
+ 6550n 0 6550.2n 1.2 6600n 1.2 6600.2n 0)
Rfire fire_src fire 500
Vlow low_src 0 PWL(0 0 5975n 0 5975.2n 1.2 6000n 1.2 6000.2n 0)
Rlow low_src low 500

* DEVICE UNDER TEST
Xctrl vdd 0 clk rst_n fire low seg1 seg2 seg3 seg4 seg5 psm code0 code1 code2 wend golds_ctrl

* UP-SHIFTER INPUT LOADS
* One thick-oxide pull-down gate per enable, as in golds_upls.
Xload1 0 seg1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2 0 seg2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload3 0 seg3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload4 0 seg4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload5 0 seg5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(seg1) v(seg2) v(seg3) v(seg4) v(seg5) v(psm) v(code0) v(code1) v(code2) v(wend) i(Vdd)
tran 50p 7u

* CODE AFTER EACH WINDOW
* A code is read 15 ns after the closing edge of its window or quarter, or of the run exit or
* low, 10 ns ahead of the next edge:
* the flow holds every output to that instant (set_output_delay of 10 ns in a 25 ns period),
* and the routed netlist at tt takes about 6 ns from the edge to a settled code.
let code = (v(code0) + 2 * v(code1) + 4 * v(code2)) / 1.2
meas tran code_reset find code at=140n
meas tran code_w1 find code at=1752.5n
meas tran code_w2 find code at=3352.5n
meas tran code_run find code at=3752.5n
meas tran code_q1 find code at=4202.5n
meas tran code_w4 find code at=5802.5n
meas tran code_low find code at=6002.5n
meas tran code_q2 find code at=6902.5n
meas tran psm_w2 find v(psm) at=3352.5n
meas tran idd_ua avg i(Vdd) from=1762.5n to=3312.5n

let expected = vector(8)
let expected[0] = 2
let expected[1] = 4
let expected[2] = 0
let expected[3] = 5
let expected[4] = 3
let expected[5] = 4
let expected[6] = 5
let expected[7] = 2
let found = vector(8)
let found[0] = code_reset
let found[1] = code_w1
let found[2] = code_w2
let found[3] = code_run
let found[4] = code_q1
let found[5] = code_w4
let found[6] = code_low
let found[7] = code_q2

* A measure that fails keeps its old value, so every one is checked for a result.
let failures = 0
if length(code_reset) = 0 | length(code_q2) = 0 | length(idd_ua) = 0
  let failures = failures + 100
end
let k = 0
while k < 8
  if abs(found[k] - expected[k]) > 0.1
    let failures = failures + 1
  end
  let k = k + 1
end
if psm_w2 < 1.0
  let failures = failures + 1
end

let supply_ua = -1e6 * idd_ua
echo "ctrl_codes = $&code_reset $&code_w1 $&code_w2 $&code_run $&code_q1 $&code_w4 $&code_low $&code_q2"
echo "ctrl_failures = $&failures"
echo "ctrl_idd_ua = $&supply_ua"
echo "sim_us = 7"
rusage everything
.endc

.end
