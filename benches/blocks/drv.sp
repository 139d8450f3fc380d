GOLDS NMOS switch driver into the code-5 switch
.include $ROOT/cells/golds_drv.sp
.param t_seg=100n t_force=150n t_stop=200n

* SUPPLIES
VVIN vin 0 {vdd}
VSW sw 0 {vref}

* PHASE FROM golds_phase, 20 ns on every 50 ns
VPH phs 0 pulse(0 {vdd} 5n 1n 1n 19n 50n)
RPH phs ph 1k

* SEGMENT AND FORCE
* SEG alone for two periods, FORCE alone for one, then neither
VSEG segs 0 pwl(0 {vdd} {t_seg} {vdd} {t_seg+1n} 0)
RSEG segs seg 1k
VFORCE forces 0 pwl(0 0 {t_seg} 0 {t_seg+1n} {vdd} {t_force} {vdd} {t_force+1n} 0)
RFORCE forces force 1k

* DEVICE UNDER TEST
XDRV vin 0 ph seg force out golds_drv wn=4.04

* LOAD
* S3 of segment 5 with drain and source on VOUT, as it sits when it conducts
VGATE out gate 0
XS3 sw gate sw 0 sky130_fd_pr__nfet_g5v0d10v5 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58
CW gate 0 20f

.tran 0.02n {t_stop} 0 0.1n
.control
set num_threads=1
save v(vin) v(ph) v(gate) i(vvin) i(vgate)
run
rusage tranpoints trantime
set failed = 0
set okall = 1

meas tran vsup avg v(vin) from=1n to=4n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup

* second period, SEG high
let tph_r = -1
let tph_f = -1
let ton = -1
let toff = -1
let t10 = -1
let t90 = -1
let f90 = -1
let f10 = -1
meas tran tph_r when v(ph)=$&half rise=1 from=50n to=100n
meas tran tph_f when v(ph)=$&half fall=1 from=50n to=100n
meas tran ton when v(gate)=$&half rise=1 from=50n to=100n
meas tran toff when v(gate)=$&half fall=1 from=50n to=100n
meas tran t10 when v(gate)=$&low rise=1 from=50n to=100n
meas tran t90 when v(gate)=$&high rise=1 from=50n to=100n
meas tran f90 when v(gate)=$&high fall=1 from=50n to=100n
meas tran f10 when v(gate)=$&low fall=1 from=50n to=100n
if tph_r < 0 or tph_f < 0
  echo "Error: the phase edges were not found"
  set failed = 1
end
if ton < 0 or toff < 0 or t10 < 0 or t90 < 0 or f90 < 0 or f10 < 0
  echo "Error: the gate did not reach both rails"
  set okall = 0
  let ton = 0
  let toff = 0
  let t90 = 0
  let f10 = 0
end

* charge from VIN over a whole period against the gate charge
meas tran qvin integ i(vvin) from=52n to=102n
meas tran qgate integ i(vgate) from=52n to=70n
let qvin_pc = -1e12*qvin
let qgate_pc = 1e12*qgate
let excess_pct = 100*(qvin_pc - qgate_pc)/qgate_pc
if excess_pct > 100
  set okall = 0
end

* gating, FORCE alone switches and neither holds the switch off
meas tran forced max v(gate) from=102n to=150n
meas tran idle max v(gate) from=152n to=200n
if forced < high or idle > low
  set okall = 0
end

let delay_on_ns = 1e9*(ton - tph_r)
let delay_off_ns = 1e9*(toff - tph_f)
let rise_ns = 1e9*(t90 - t10)
let fall_ns = 1e9*(f10 - f90)
let forced_v = forced
let idle_v = idle
if $failed = 0
  print delay_on_ns delay_off_ns rise_ns fall_ns qgate_pc qvin_pc excess_pct forced_v idle_v
  echo "drive_ok = $okall"
else
  echo "Error: the bench did not run its checks, so no pass figure is printed"
end
.endc
.end
