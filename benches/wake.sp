GOLDS wake-up at 1 mA
.include $ROOT/benches/golds_ctrl_rtl.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_meas=4u t_stop=6u

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
REN ens en 1k

* CONVERTER
XDUT vin 0 vout en clk vref golds_top_rtl

* LOAD
* 1.2 kohm is 1 mA at 1.2 V and draws nothing before the output rises
VLOAD vout vl 0
RLOAD vl 0 1.2k

.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xdut.xcore.p1) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(en)
run
write wake.raw
.endc
.end
