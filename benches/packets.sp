GOLDS packet size per code
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_hold=1.6u t_first=1.5u t_stop={t_first+6*t_hold}

* SOURCES
VVIN vin 0 {vdd}
VREFS refs 0 {vref}
RREF refs vref 1k
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
REN ens en 1k

* CODE AND LOAD STAIRCASE
* Codes 5 down to PSM, each at a load inside its band at tt, so that every code skips and
* each fire stands alone. The segment inputs come from the output, as the controller's do.
.param t1={t_first} t2={t_first+t_hold} t3={t_first+2*t_hold} t4={t_first+3*t_hold} t5={t_first+4*t_hold} t6={t_first+5*t_hold}
BSEG1 seg1s 0 v={v(vout)*(time<t6 ? 1 : 0)}
BSEG2 seg2s 0 v={v(vout)*(time<t5 ? 1 : 0)}
BSEG3 seg3s 0 v={v(vout)*(time<t4 ? 1 : 0)}
BSEG4 seg4s 0 v={v(vout)*(time<t3 ? 1 : 0)}
BSEG5 seg5s 0 v={v(vout)*(time<t2 ? 1 : 0)}
RSEG1 seg1s seg1 1k
RSEG2 seg2s seg2 1k
RSEG3 seg3s seg3 1k
RSEG4 seg4s seg4 1k
RSEG5 seg5s seg5 1k
CSEG1 seg1 0 5f
CSEG2 seg2 0 5f
CSEG3 seg3 0 5f
CSEG4 seg4 0 5f
CSEG5 seg5 0 5f
VLOAD vout vl 0
ILOAD vl 0 pwl(0 0 {t1} 0 {t1+10n} 2.5m {t2} 2.5m {t2+10n} 1.75m {t3} 1.75m {t3+10n} 1.25m
+ {t4} 1.25m {t4+10n} 0.75m {t5} 0.75m {t5+10n} 0.4m {t6} 0.4m {t6+10n} 0.1m)

* CONVERTER WITHOUT ITS CONTROLLER
* the reset and decision outputs carry the controller's input load
XCORE vin 0 vout en clk vref dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 golds_core
CDCLK dclk 0 5f
CDRST drst 0 5f
CDFIRE dfire 0 5f
CDLOW dlow 0 5f

* default reltol: at 2e-3 the held low force latch of golds_start flipped in one 0.8 ns step
* with every input steady (doc/packets.md)
.options klu
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xcore.p1) v(xcore.p2) v(xcore.low) v(xcore.force) v(xcore.segh1) v(xcore.segh5) v(xcore.lowq) v(seg1) v(seg5) v(xcore.cb)
save v(xcore.xstart.lf) v(xcore.xstart.lfb) v(xcore.xstart.lset) v(xcore.xstart.lrst)
run
rusage tranpoints trantime
write packets.raw
.endc
.end
