GOLDS load step 0.1 to 1.8 mA
.include $ROOT/benches/golds_ctrl_rtl.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_load=1.2u t_drain=2.5u t_step=5.5u t_stop=9.45u i_step=1.8m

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
* 1 mA drains the start-up excess, PSM at 0.1 mA, then the step with a 10 ns edge
* PSM begins 4.0 to 4.3 us after enable at the three corners, so the step comes at 5.5 us,
* after at least 1 us of PSM
VLOAD vout vl 0
ILOAD vl 0 pwl(0 0 {t_load} 0 {t_load+10n} 1m {t_drain} 1m {t_drain+10n} 0.1m {t_step} 0.1m {t_step+10n} {i_step})

* KLU: the same waveforms as Sparse 1.3, and faster on this many devices. reltol 2e-3 moved
* VOUT by at most 0.4 mV over 3 us of the step deck and saves a fifth of the time. trtol stays
* at 1 beside the XSPICE bridges, because xtrtol 7 stopped Icarus on time reversals (doc/cpu.md).
.options klu reltol=2e-3
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xdut.xcore.cb) v(xdut.xcore.p1) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.wend)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)
run
rusage tranpoints trantime
write step.raw
.endc
.end
