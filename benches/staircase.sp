GOLDS load staircase from 3 to 0.05 mA
.include $ROOT/cells/golds_top.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
* Each load holds 4 us (two windows to step and settle, then whole cycles), 0.1 mA 6 us and
* 0.05 mA 8 us, because PSM fires come up to 0.5 us apart there.
.param t_en=0.1u t_load=0.6u t_stop=50u

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
REN ens en 1k

* CONVERTER
* the controller's transistor netlist, so that its current from VOUT counts at the light loads
XDUT vin 0 vout en clk vref golds_top

* LOAD STAIRCASE
* 10 ns edges every 4 us to 0.1 mA at 36 us, then 0.05 mA from 42 us
VLOAD vout vl 0
ILOAD vl 0 pwl(0 0 {t_load} 0 {t_load+10n} 3m
+ 4u 3m 4.01u 2.5m 8u 2.5m 8.01u 2m 12u 2m 12.01u 1.5m 16u 1.5m 16.01u 1m
+ 20u 1m 20.01u 0.75m 24u 0.75m 24.01u 0.5m 28u 0.5m 28.01u 0.3m 32u 0.3m 32.01u 0.25m
+ 36u 0.25m 36.01u 0.1m 42u 0.1m 42.01u 0.05m)

.options klu bypass=1
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)
run
rusage tranpoints trantime
write staircase.raw
.endc
.end
