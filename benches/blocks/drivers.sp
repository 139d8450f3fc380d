GOLDS switch drivers inside golds_stage, segment 5 and the kept-on segment
.include $ROOT/cells/golds_stage.sp
.param t_stop=250n

* SUPPLIES
VVIN vin 0 {vdd}
VVOUT vout 0 {vref}

* PHASES FROM golds_phase
* 19 ns each, 5 ns apart, every 50 ns, as the non-overlap generator gives them
VP1 p1s 0 pulse(0 {vdd} 5n 1n 1n 19n 50n)
RP1 p1s p1 1k
VP2 p2s 0 pulse(0 {vdd} 30n 1n 1n 19n 50n)
RP2 p2s p2 1k

* ENABLES
* SEGH5 alone for two periods, FORCE alone for one, then neither, then ENA low as well
VSEG segs 0 pwl(0 {vdd} 102n {vdd} 103n 0)
RSEG segs seg5 1k
VFORCE forces 0 pwl(0 0 102n 0 103n {vdd} 152n {vdd} 153n 0)
RFORCE forces force 1k
VENA enas 0 pwl(0 {vdd} 202n {vdd} 203n 0)
RENA enas ena 1k

* DEVICE UNDER TEST
* segments 1 to 4 off, Cfly across CT and CB and VOUT held, so that each gate carries its
* switch's charge as in the converter
XSTAGE vin 0 ct cb vout p1 p2 ena 0 0 0 0 seg5 force golds_stage
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w=500 l=500

.options klu
.tran 0.05n {t_stop} 0 0.2n
.control
set num_threads=1
save v(vin) v(p1) v(p2) v(xstage.g1_5) v(xstage.g3_5) v(xstage.g1_0) v(xstage.g3_0)
run
rusage tranpoints trantime
set failed = 0
set okall = 1

meas tran vsup avg v(vin) from=5n to=20n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup

* SEGMENT 5 WITH SEGH5, SECOND PERIOD
let p2_r = -1
let p2_f = -1
let p1_r = -1
let p1_f = -1
let s3_on = -1
let s3_off = -1
let s1_on = -1
let s1_off = -1
meas tran p1_r when v(p1)=$&half rise=1 from=50n to=75n
meas tran p1_f when v(p1)=$&half fall=1 from=50n to=80n
meas tran p2_r when v(p2)=$&half rise=1 from=75n to=100n
meas tran p2_f when v(p2)=$&half fall=1 from=75n to=102n
if p1_r < 0 or p1_f < 0 or p2_r < 0 or p2_f < 0
  echo "Error: the phase edges were not found"
  set failed = 1
end
meas tran s3_on when v(xstage.g3_5)=$&half rise=1 from=75n to=100n
meas tran s3_off when v(xstage.g3_5)=$&half fall=1 from=95n to=105n
meas tran s1_on when v(xstage.g1_5)=$&half fall=1 from=50n to=75n
meas tran s1_off when v(xstage.g1_5)=$&half rise=1 from=70n to=80n
if s3_on < 0 or s3_off < 0 or s1_on < 0 or s1_off < 0
  echo "Error: a segment-5 gate did not switch with SEGH5"
  set okall = 0
  let s3_on = p2_r
  let s3_off = p2_f
  let s1_on = p1_r
  let s1_off = p1_f
end
meas tran s3_top max v(xstage.g3_5) from=85n to=98n
meas tran s1_bottom min v(xstage.g1_5) from=60n to=73n
if s3_top < high or s1_bottom > low
  echo "Error: a segment-5 gate stopped short of its rail"
  set okall = 0
end

* FORCE ALONE, THEN NEITHER
meas tran s3_forced max v(xstage.g3_5) from=103n to=152n
meas tran s1_forced min v(xstage.g1_5) from=103n to=152n
meas tran s3_idle max v(xstage.g3_5) from=155n to=250n
meas tran s1_idle min v(xstage.g1_5) from=155n to=250n
if s3_forced < high or s1_forced > low
  echo "Error: FORCE alone did not switch segment 5"
  set okall = 0
end
if s3_idle > low or s1_idle < high
  echo "Error: segment 5 switched with SEGH5 and FORCE low"
  set okall = 0
end

* KEPT-ON SEGMENT WITH ENA, THEN ENA LOW
meas tran k3_on max v(xstage.g3_0) from=75n to=100n
meas tran k1_on min v(xstage.g1_0) from=50n to=75n
meas tran k3_off max v(xstage.g3_0) from=205n to=250n
meas tran k1_off min v(xstage.g1_0) from=205n to=250n
if k3_on < high or k1_on > low
  echo "Error: the kept-on segment did not switch with ENA high"
  set okall = 0
end
if k3_off > low or k1_off < high
  echo "Error: the kept-on segment switched with ENA low"
  set okall = 0
end

let s3_on_ns = 1e9*(s3_on - p2_r)
let s3_off_ns = 1e9*(s3_off - p2_f)
let s1_on_ns = 1e9*(s1_on - p1_r)
let s1_off_ns = 1e9*(s1_off - p1_f)
if $failed = 0
  print s3_on_ns s3_off_ns s1_on_ns s1_off_ns
  echo "drive_ok = $okall"
else
  echo "Error: the bench did not run its checks, so no pass figure is printed"
end
.endc
.end
