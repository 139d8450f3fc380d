GOLDS down-shifter, output held low while VOUT rises
.include $ROOT/cells/golds_dnls.sp
.param t_ramp0=50n t_ramp1=350n t_pulse=420n w_pulse=4n t_rise=500n t_fall=600n t_stop=700n

* SUPPLIES
* VOUT rises over 0.3 us, about the charge time of Cout at start-up
VVIN vin 0 {vdd}
VVOUT vout 0 pwl(0 0 {t_ramp0} 0 {t_ramp1} {vref})

* INPUT, VIN LEVEL
* an EVAL-wide pulse, then a long one
VIN ins 0 pwl(0 0 {t_pulse} 0 {t_pulse+1n} {vdd} {t_pulse+w_pulse} {vdd} {t_pulse+w_pulse+1n} 0
+ {t_rise} 0 {t_rise+1n} {vdd} {t_fall} {vdd} {t_fall+1n} 0)
RIN ins in 1k

* DEVICE UNDER TEST
XDN vin 0 vout in out golds_dnls

* LOAD
* one sky130_fd_sc_hd inv_1 input of the controller and its wire
XLP lo out vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN lo out 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
CW out 0 5f

.tran 0.05n {t_stop} 0 0.2n
.control
set num_threads=1
save v(vin) v(vout) v(in) v(out)
run
rusage tranpoints trantime
set failed = 0
set okall = 1

meas tran vsup avg v(vin) from=10n to=40n
meas tran vrail avg v(vout) from=380n to=410n
let half_in = 0.5*vsup
let half = 0.5*vrail
let high = 0.9*vrail
let low = 0.1*vrail

* held low while VOUT rises
* A controller input reads low below 30% of its supply. Below 0.3 V the controller's cells
* do not work yet, so the ratio is taken above that.
let ramp = -1
meas tran ramp max v(out) from=0 to=410n
let rising = (time lt 410n) * (v(vout) gt 0.3)
let ratio = vecmax(rising * v(out) / (v(vout) + 1m))

* EVAL-wide pulse
let tp0 = -1
let tp1 = -1
let tq0 = -1
let tq1 = -1
let peak = -1
meas tran tp0 when v(in)=$&half_in rise=1 from=410n to=490n
meas tran tp1 when v(in)=$&half_in fall=1 from=410n to=490n
meas tran tq0 when v(out)=$&half rise=1 from=410n to=490n
meas tran tq1 when v(out)=$&half fall=1 from=410n to=490n
meas tran peak max v(out) from=410n to=490n

* long pulse
let tin_r = -1
let tin_f = -1
let trise = -1
let tfall = -1
meas tran tin_r when v(in)=$&half_in rise=1 from=490n
meas tran tin_f when v(in)=$&half_in fall=1 from=590n
meas tran trise when v(out)=$&half rise=1 from=490n
meas tran tfall when v(out)=$&half fall=1 from=590n
meas tran vhigh find v(out) at=595n
meas tran vlow find v(out) at=695n

if ramp < 0 or tp0 < 0 or tp1 < 0 or tin_r < 0 or tin_f < 0
  echo "Error: an input edge or the ramp was not found"
  set failed = 1
end
if tq0 < 0 or tq1 < 0 or trise < 0 or tfall < 0
  echo "Error: OUT did not follow IN"
  set okall = 0
  let tq0 = 0
  let tq1 = 0
  let trise = 1
  let tfall = 1
end
if ratio > 0.3 or peak < high or vhigh < high or vlow > low
  set okall = 0
end

let ramp_max_v = ramp
let ramp_pct = 100*ratio
let rise_ns = 1e9*(trise - tin_r)
let fall_ns = 1e9*(tfall - tin_f)
let pulse_in_ns = 1e9*(tp1 - tp0)
let pulse_out_ns = 1e9*(tq1 - tq0)
let pulse_peak_v = peak
let high_v = vhigh
let low_v = vlow
if $failed = 0
  print ramp_max_v ramp_pct rise_ns fall_ns pulse_in_ns pulse_out_ns pulse_peak_v high_v low_v
  echo "levels_ok = $okall"
else
  echo "Error: the bench did not run its checks, so no pass figure is printed"
end
.endc
.end
