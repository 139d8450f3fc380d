GOLDS bias start-up
.include $ROOT/cells/golds_bias.sp
.include $ROOT/cells/golds_vdiv.sp
.include $ROOT/cells/golds_cmp.sp
.param t_en=0.3u t_off=3u t_on=4u t_down=6.5u
.param t_zero1=7.5u t_up1=9.5u t_top1=19.5u t_down1=23u
.param t_zero2=24u t_up2=26u t_top2=36u t_stop=39.5u

* SOURCES
* The first enable starts from a cold core, the second from a core just clamped off, where
* the kick must fire again. Then VIN falls to 0 and ramps up twice with EN tied high, so
* that the second ramp finds whatever the first one left on the start-up nodes.
* A 10 us ramp stands for a supply brought up through a soft-start or an RC filter. It is slow
* enough for the start-up node to creep up with VIN before the core runs, which is the case the
* kick must survive. Each ramp figure counts from the end of its ramp.
VVIN vin 0 pwl(0 {vdd} {t_down} {vdd} {t_zero1} 0 {t_up1} 0 {t_top1} {vdd} {t_down1} {vdd}
+ {t_zero2} 0 {t_up2} 0 {t_top2} {vdd})
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd} {t_off} {vdd} {t_off+2n} 0 {t_on} 0 {t_on+2n} {vdd}
+ {t_down} {vdd} {t_zero1} 0 {t_up1} 0 {t_top1} {vdd} {t_down1} {vdd} {t_zero2} 0 {t_up2} 0
+ {t_top2} {vdd})
REN ens en 1k
VREFS refs 0 {vref}
RREF refs vref 1k
VEVAL evals 0 pulse(0 {vdd} 1n 1n 1n 3.5n 25n)
REVAL evals eval 1k
VOUTS vout 0 {vref}

* DEVICE UNDER TEST
XBIAS vin 0 en pbias rdy golds_bias

* BIAS LOADS
* both comparators as in the core, and one bias unit into a sense source
XDIV vref vlo 0 golds_vdiv
XREG vin 0 vref vout pbias eval hold fire golds_cmp
XLOW vin 0 vlo vout pbias eval hold low golds_cmp
XHP hold rdy vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHN hold rdy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUNIT sense pbias vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The sense source falls and rises with VIN, because a fixed 1.5 V would forward-bias the unit's
* drain junction while VIN is low.
VSENSE sense 0 pwl(0 1.5 {t_down} 1.5 {t_zero1} 0 {t_up1} 0 {t_top1} 1.5 {t_down1} 1.5 {t_zero2} 0
+ {t_up2} 0 {t_top2} 1.5)

* KLU: the same waveforms as Sparse 1.3, and faster on this many devices (doc/cpu.md)
.options klu
.tran 2n {t_stop} 0 5n
.control
set num_threads=1
save i(vsense) v(en) v(rdy) v(pbias) v(vin) v(xbias.sense) v(xbias.kick) v(xbias.ready)
run
rusage tranpoints trantime
write bias.raw
.endc
.end
