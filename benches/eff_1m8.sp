GOLDS efficiency at 1.8 mA
.include $ROOT/cells/golds_top.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
.param t_en=0.1u t_load=0.6u t_meas=3.5u t_after=0.4u t_check=4.8u t_every=0.3u t_stop=9u
.csparam t_meas={t_meas}
.csparam t_after={t_after}
.csparam t_check={t_check}
.csparam t_every={t_every}
.csparam t_stop={t_stop}
.csparam code_level={vref/2}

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
* 1.8 mA from 0.6 us, so that the first window counts the whole load
VLOAD vout vl 0
ILOAD vl 0 pwl(0 0 {t_load} 0 {t_load+10n} 1.8m)

* KLU: the same waveforms as Sparse 1.3, and faster on this many devices. Bypass skips the
* quiet devices of the controller's netlist and saves about 30% (doc/cpu.md).
.options klu bypass=1
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xdut.xcore.p1) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.wend) i(vclk) i(vrefs)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)
.include $ROOT/benches/held_code.spi
rusage tranpoints trantime
write eff_1m8.raw
.endc
.end
