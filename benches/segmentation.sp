GOLDS segmented against all six segments held on, at one load
.include $ROOT/benches/golds_ctrl_rtl.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_load=0.6u t_meas=3.5u t_stop=6u
.param iload=0.75m allon=0

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
REN ens en 1k

* CONVERTER
XCORE vin 0 vout en clk vref dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 golds_core
XCTRL vout 0 dclk drst dfire dlow cseg1 cseg2 cseg3 cseg4 cseg5 psm code0 code1 code2 wend golds_ctrl_rtl

* SEGMENT INPUTS
* From the controller, or held at VOUT for all six on. The start-up force still acts until
* the controller leaves reset, as in the product.
.param rctrl={allon ? 1e12 : 1} rhold={allon ? 1 : 1e12}
RC1 cseg1 seg1 {rctrl}
RC2 cseg2 seg2 {rctrl}
RC3 cseg3 seg3 {rctrl}
RC4 cseg4 seg4 {rctrl}
RC5 cseg5 seg5 {rctrl}
RH1 vout seg1 {rhold}
RH2 vout seg2 {rhold}
RH3 vout seg3 {rhold}
RH4 vout seg4 {rhold}
RH5 vout seg5 {rhold}

* LOAD
VLOAD vout vl 0
ILOAD vl 0 pwl(0 0 {t_load} 0 {t_load+10n} {iload})

* as in the regulation deck, whose controller also runs through d_cosim
.options klu reltol=2e-3
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xcore.p1) v(xcore.p2) v(xcore.low) v(psm) v(code0) v(code1) v(code2) v(seg1) v(seg5)
save v(xcore.xstart.lf) v(xcore.xstart.lfb) v(xcore.xstart.lset) v(xcore.xstart.lrst)
run
rusage tranpoints trantime
write segmentation.raw
.endc
.end
