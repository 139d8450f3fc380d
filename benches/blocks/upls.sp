GOLDS up-shifter, VOUT 1.0 V and 1.2 V
.include $ROOT/cells/golds_upls.sp
.include $ROOT/cells/golds_stage.sp
.param t_en=60n t_fall1=120n t_rise=200n t_fall=280n t_stop=360n edge=0.3n

* SUPPLIES
VVIN vin 0 {vdd}
VOUT10 vout10 0 1.0
VOUT12 vout12 0 1.2

* ENABLE FROM golds_start
VENA enas 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
RENA enas ena 1k

* SEGMENT ENABLES FROM THE CONTROLLER
* IN is high before ENA, so the first edge on OUT comes from the enable
VIN10 ins10 0 pwl(0 0 20n 0 {20n+edge} 1.0 {t_fall1} 1.0 {t_fall1+edge} 0 {t_rise} 0 {t_rise+edge} 1.0
+ {t_fall} 1.0 {t_fall+edge} 0)
RIN10 ins10 in10 2k
VIN12 ins12 0 pwl(0 0 20n 0 {20n+edge} 1.2 {t_fall1} 1.2 {t_fall1+edge} 0 {t_rise} 0 {t_rise+edge} 1.2
+ {t_fall} 1.2 {t_fall+edge} 0)
RIN12 ins12 in12 2k

* DEVICES UNDER TEST
XUP10 vin 0 vout10 ena in10 out10 golds_upls
XUP12 vin 0 vout12 ena in12 out12 golds_upls

* LOADS
* the stage's four code-5 drivers and the all-six gate of golds_start on each output; the
* phases are held low, so the switches stay off
VPH ph 0 0
VFORCE force 0 0
XST10 vin 0 vin 0 vout10 ph ph 0 0 0 0 0 out10 force golds_stage
XAP_10 vin out10 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN_10 0 out10 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW10 out10 0 10f
XST12 vin 0 vin 0 vout12 ph ph 0 0 0 0 0 out12 force golds_stage
XAP_12 vin out12 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN_12 0 out12 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
CW12 out12 0 10f

.tran 0.05n {t_stop} 0 0.2n
.control
set num_threads=1
save v(vin) v(ena) v(in10) v(in12) v(out10) v(out12)
run
rusage tranpoints trantime
set failed = 0
set okall = 1

meas tran vsup avg v(vin) from=10n to=50n
let high = 0.9*vsup
let low = 0.1*vsup
let half = 0.5*vsup
* one decision period
let budget = 25n

foreach level 10 12
  let vin_half = 0.05*$level
  let off = -1
  meas tran off max v(out$level) from=0 to=59n
  let ten = -1
  let trise = -1
  let tfall = -1
  let tr90 = -1
  let tf10 = -1
  let tin_r = -1
  let tin_f = -1
  meas tran ten when v(out$level)=$&high rise=1 from=60n to=120n
  meas tran tin_r when v(in$level)=$&vin_half rise=1 from=190n
  meas tran tin_f when v(in$level)=$&vin_half fall=1 from=270n
  meas tran trise when v(out$level)=$&half rise=1 from=190n
  meas tran tr90 when v(out$level)=$&high rise=1 from=190n
  meas tran tfall when v(out$level)=$&half fall=1 from=270n
  meas tran tf10 when v(out$level)=$&low fall=1 from=270n
  meas tran vhigh find v(out$level) at=270n
  meas tran vlow find v(out$level) at=355n
  if tin_r < 0 or tin_f < 0
    echo "Error: the input edges of the $level shifter were not found"
    set failed = 1
  end
  if ten < 0 or trise < 0 or tr90 < 0 or tfall < 0 or tf10 < 0
    echo "Error: OUT of the $level shifter did not reach a rail"
    set okall = 0
    let trise = 1
    let tfall = 1
    let tr90 = 1
    let tf10 = 1
  end
  let rise_ns = 1e9*(trise - tin_r)
  let fall_ns = 1e9*(tfall - tin_f)
  let settle_ns = 1e9*max(tr90 - tin_r, tf10 - tin_f)
  let off_v = off
  let high_v = vhigh
  let low_v = vlow
  if off > low or vhigh < high or vlow > low or settle_ns > 1e9*budget
    set okall = 0
  end
  echo "rise_ns_$level = $&rise_ns"
  echo "fall_ns_$level = $&fall_ns"
  echo "settle_ns_$level = $&settle_ns"
  echo "high_v_$level = $&high_v"
  echo "low_v_$level = $&low_v"
  echo "off_v_$level = $&off_v"
end

if $failed = 0
  echo "switch_ok = $okall"
else
  echo "Error: the bench did not run its checks, so no pass figure is printed"
end
.endc
.end
