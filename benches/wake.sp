GOLDS wake-up at 1 mA
.include $ROOT/benches/golds_ctrl_rtl.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_meas=3u t_off=4.5125u t_on=5.5u t_meas2=8u t_stop=9.5u

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
* The second enable follows a power-down taken in the middle of a half period,
* when the decision latches can still hold a fire.
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_off} {vdd} {t_off+2n} 0 {t_on} 0 {t_on+2n} {vdd})
REN ens en 1k

* CONVERTER
XDUT vin 0 vout en clk vref golds_top_rtl

* LOAD
* 1.2 kohm is 1 mA at 1.2 V and draws nothing before the output rises
VLOAD vout vl 0
RLOAD vl 0 1.2k

* KLU: the same waveforms as Sparse 1.3, and faster on this many devices. reltol 2e-3 moved
* VOUT by at most 0.4 mV over 3 us of the step deck and saves a fifth of the time. trtol stays
* at 1 beside the XSPICE bridges, because xtrtol 7 stopped Icarus on time reversals (doc/cpu.md).
.options klu reltol=2e-3
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xdut.xcore.cb) v(xdut.xcore.p1) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(en)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)
run
rusage tranpoints trantime
write wake.raw
.endc
.end
