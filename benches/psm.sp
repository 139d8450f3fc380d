GOLDS pulse-skipping at 0.1 mA
.include $ROOT/cells/golds_top.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_load=1.2u t_drain=2.5u t_meas=4u t_stop=7u

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
REN ens en 1k

* CONVERTER
XDUT vin 0 vout en clk vref golds_top

* LOAD
* 1 mA drains the start-up excess, then the controller must find PSM
VLOAD vout vl 0
ILOAD vl 0 pwl(0 0 {t_load} 0 {t_load+10n} 1m {t_drain} 1m {t_drain+10n} 0.1m)

* KLU: the same waveforms as Sparse 1.3, and faster on this many devices (doc/cpu.md). No
* bypass here, because the PSM figure could not be shown to stay within a tenth of its margin.
.options klu
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xdut.xcore.p1) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2)
save i(vclk) v(clks) i(vrefs) v(refs)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)
run
rusage tranpoints trantime
write psm.raw
.endc
.end
