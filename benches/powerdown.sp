GOLDS power-down input current
.include $ROOT/cells/golds_top.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_meas=1u t_stop=2u

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VEN ens 0 0
REN ens en 1k

* CONVERTER
XDUT vin 0 vout en clk vref golds_top

* LOAD
VLOAD vout vl 0
RLOAD vl 0 1.2k

* KLU: the same waveforms as Sparse 1.3, and faster on this many devices (doc/cpu.md)
.options klu
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)
run
rusage tranpoints trantime
write powerdown.raw
.endc
.end
