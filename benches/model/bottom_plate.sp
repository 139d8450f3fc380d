GOLDS model, bottom-plate charge per swing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_core.sp

* SWINGS
* CT moves with CB at half VIN above it, so that the flying capacitor itself takes no charge
VVIN vin 0 {vdd}
VVOUT vout 0 1.2
VCB cbs 0 pulse(0 1.2 20n 1n 1n 49n 100n)
RCB cbs cb 1
VCT cts 0 pulse({vdd/2} {vdd/2+1.2} 20n 1n 1n 49n 100n)
RCT cts ct 1

* SWITCHES OFF, SEGMENTS ON
VP1 p1s 0 0
RP1 p1s p1 1k
VP2 p2s 0 0
RP2 p2s p2 1k
VENA enas 0 {vdd}
RENA enas ena 1k
VSEG segs 0 {vdd}
RSEG segs seg 1k
VFORCE forces 0 0
RFORCE forces force 1k

XDUT vin 0 ct cb vout p1 p2 ena seg seg seg seg seg force golds_stage
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w={cfly_w} l={cfly_l}
CBP cb 0 {cbp}

.tran 0.05n 220n 0 0.1n
.control
set num_threads=1
run
meas tran qrise integ i(vcb) from=110n to=160n
meas tran qfall integ i(vcb) from=160n to=210n
let c_bp = (qfall - qrise) / 2.4
echo "c_bp_f = $&c_bp"
.endc
.end
