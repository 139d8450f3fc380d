GOLDS model, controller current from VOUT
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param t_stop=1.8u

* SUPPLIES
* the up-shifters take their VOUT side from a source of their own, so VVOUT feeds the controller alone
VVOUT vout 0 1.2
VVIN vin 0 {vdd}
VSHIFT shift 0 1.2

* DECISIONS
* a clock on every decision, reset for the first 100 ns, and a fire on every second decision
VDCLK dclks 0 pulse(0 1.2 0 1n 1n 8n 25n)
RDCLK dclks dclk 1k
VDRST drsts 0 pwl(0 0 100n 0 102n 1.2)
RDRST drsts drst 1k
VDFIRE dfires 0 pulse(0 1.2 12n 1n 1n 24n 50n)
RDFIRE dfires dfire 1k
VDLOW dlows 0 0
RDLOW dlows dlow 1k

XCTRL vout 0 dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 psm code0 code1 code2 wend golds_ctrl

* UP-SHIFTERS AS IN THE CORE
VENA enas 0 {vdd}
RENA enas ena 1k
XUP1 vin 0 shift ena seg1 segh1 golds_upls
XUP2 vin 0 shift ena seg2 segh2 golds_upls
XUP3 vin 0 shift ena seg3 segh3 golds_upls
XUP4 vin 0 shift ena seg4 segh4 golds_upls
XUP5 vin 0 shift ena seg5 segh5 golds_upls
CSEGH1 segh1 0 20f
CSEGH2 segh2 0 20f
CSEGH3 segh3 0 20f
CSEGH4 segh4 0 20f
CSEGH5 segh5 0 20f

* WINDOW
* Reset ends on the edge at 150 ns, so the first window counts the edges from 175 ns and its
* closing edge, which loads the new code, is at 1,750 ns. The span holds those 64 edges and no
* other, so the window-end update is counted once.
.options klu bypass=1
.tran 0.5n {t_stop} 0 1n
.control
set num_threads=1
run
meas tran qctrl integ i(vvout) from=0.16u to=1.76u
let i_ctrl = -qctrl / 1.6u
echo "i_ctrl_a = $&i_ctrl"
.endc
.end
