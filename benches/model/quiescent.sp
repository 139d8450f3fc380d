GOLDS model, quiescent VIN current with EVAL running and no fires
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_meas=2u t_stop=3u

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
REN ens en 1k

* OUTPUT HELD ABOVE THE REFERENCE
* 20 mV above VREF, so that every decision is a skip and the stage never fires
VVOUT vouts 0 {vref+0.02}
RVOUT vouts vout 1

* CONTROLLER SIDE AT CODE 0
VSEG segs 0 0
RSEG segs seg 1k
CSEG seg 0 5f
XCORE vin 0 vout en clk vref dclk drst dfire dlow seg seg seg seg seg golds_core
CDCLK dclk 0 5f
CDRST drst 0 5f
CDFIRE dfire 0 5f
CDLOW dlow 0 5f

.options klu
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
run
meas tran qin integ i(vvin) from=2u to=3u
meas tran qvout integ i(vvout) from=2u to=3u
meas tran p1_max max v(xcore.p1) from=2u to=3u
meas tran p2_max max v(xcore.p2) from=2u to=3u
meas tran eval_max max v(xcore.eval) from=2u to=3u
let i_q_vin = -qin / 1u
let i_q_vout = -qvout / 1u
echo "i_q_vin_a = $&i_q_vin"
echo "i_q_vout_a = $&i_q_vout"
echo "p1_max_v = $&p1_max"
echo "p2_max_v = $&p2_max"
echo "eval_max_v = $&eval_max"
.endc
.end
