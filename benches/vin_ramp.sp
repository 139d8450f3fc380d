GOLDS start-up on a VIN ramp with EN tied to VIN, 1 mA
.include $ROOT/benches/golds_ctrl_rtl.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_ramp=10u t_stop=16u

* SOURCES
* The clock swings to VIN, as from a driver on the same supply, so that it never lifts an
* input above the rail while VIN ramps.
VVIN vin 0 pwl(0 0 {t_ramp} {vdd})
VREFS refs 0 {vref}
RREF refs vref 1k
VCLKU clku 0 pulse(0 1 0 1n 1n 24n 50n)
BCLK clks 0 v=v(vin)*v(clku)
RCLK clks clk 50
REN vin en 1k

* CONVERTER
XDUT vin 0 vout en clk vref golds_top_rtl

* LOAD
* 1.2 kohm is 1 mA at 1.2 V and draws nothing before the output rises
VLOAD vout vl 0
RLOAD vl 0 1.2k

.options klu reltol=2e-3
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) v(vin) i(vvin) i(vload) v(xdut.xcore.cb) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)
save v(xdut.xcore.rdy) v(xdut.xcore.hold) v(xdut.xcore.force) v(xdut.xcore.rstn)
run
rusage tranpoints trantime
write vin_ramp.raw
.endc
.end
