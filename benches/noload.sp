GOLDS input current with no load
.include $ROOT/cells/golds_top.sp
.include $ROOT/cells/golds_core.sp
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_start.sp
* A pulse of about 100 pC, some 23 mV on Cout, once PSM has been entered at 4.2 us makes the
* stage fire at once with its smallest packets, and the fires after t_quiet come at the no-load
* rate.
.param t_en=0.1u t_load=1.2u t_drain=2u t_pulse=4.4u t_meas=4.4u
.param t_quiet=5.4u t_check=9u t_every=0.4u t_stop=20u
.param fires=4 fire_lead=10n fire_window=100n
.csparam t_quiet={t_quiet}
.csparam t_check={t_check}
.csparam t_every={t_every}
.csparam t_stop={t_stop}
.csparam fires={fires}
* a fire counts once its window and one clock period after it are in the data, as the post needs
.csparam fire_tail={fire_window+50n}
.csparam phase_level={vdd/2}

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
* 1 mA drains the start-up excess, then after PSM entry 3 mA for 35 ns takes VOUT below the
* trip
VLOAD vout vl 0
ILOAD vl 0 pwl(0 0 {t_load} 0 {t_load+10n} 1m {t_drain} 1m {t_drain+10n} 0 {t_pulse} 0 {t_pulse+10n} 3m
+ {t_pulse+40n} 3m {t_pulse+50n} 0)

* KLU: the same waveforms as Sparse 1.3, and faster on this many devices. Bypass skips the
* quiet devices of the controller's netlist and saves about 30%; the input current over a span
* without fires moved by 0.7% with it (doc/cpu.md).
.options klu bypass=1
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vout) i(vvin) i(vload) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.low) v(xdut.psm) v(xdut.code0) v(xdut.code1) v(xdut.code2)
save v(xdut.xcore.xstart.lf) v(xdut.xcore.xstart.lfb) v(xdut.xcore.xstart.lset) v(xdut.xcore.xstart.lrst)

* RUN UNTIL FOUR FIRES AFTER THE BURST
* The post takes its span between fires of one phase after t_quiet, and the VIN charge per unit
* delivered from the fires after t_quiet, each over fire_window after the fire against the same
* window before it. The run pauses at t_check and then every t_every, and ends at the first
* pause with that many fires whose windows are complete.
stop when time > $&t_check
run
let fired = 0
while fired = 0
  delete all
  let n = length(time)
  let after = (time[1,n-1] ge t_quiet) * (time[1,n-1] le (time[n-1] - fire_tail))
  let count = 0
  foreach node xdut.xcore.p1 xdut.xcore.p2
    let rises = (v($node)[1,n-1] gt phase_level) * (v($node)[0,n-2] le phase_level) * after
    let count = count + mean(rises) * (n - 1)
  end
  if count ge fires
    let fired = 1
  end
  if fired = 0
    let t_check = t_check + t_every
    if t_check lt t_stop
      stop when time > $&t_check
      resume
    else
      resume
      let fired = 2
    end
  end
end
let n = length(time)
let sim_us = 1e6 * time[n-1]
print sim_us
rusage tranpoints trantime
write noload.raw
.endc
.end
