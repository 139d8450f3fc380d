GOLDS phase generator, non-overlap and toggle
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_dff.sp
.include $ROOT/cells/golds_stage.sp
.include $ROOT/cells/golds_dnls.sp
.param t_en=30n t_stop=450n

* SUPPLIES
VVIN vin 0 {vdd}
VVOUT vout 0 {vref}

* CLOCK AND ENABLE
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VENA enas 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
RENA enas ena 1k

* FIRE FROM THE REGULATION COMPARATOR
* A decision changes about 2 ns after its edge, inside EVAL. FIRE stays low until the first
* edge after enable, as HOLD keeps it in golds_core, because golds_phase itself does not gate
* its requests with ENA. Then it fires on every edge but three, two skips in a row at 200 and
* 225 ns and one at 300 ns.
VFIRE fires 0 pwl(0 0 52n 0 53n {vdd} 202n {vdd} 203n 0 252n 0 253n {vdd} 302n {vdd} 303n 0 327n 0 328n {vdd})
RFIRE fires fire 1k

* DEVICE UNDER TEST
XPH vin 0 clk ena fire eval evalb p1 p2 golds_phase

* EVAL LOADS
* clock inverters of both comparators, the DCLK shifter, and the two flops of golds_start on EVALB
XEP1 ev1 eval vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN1 ev1 eval 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEP2 ev2 eval vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 ev2 eval 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDCLK vin 0 vout eval dclk golds_dnls
XRDY vin 0 0 evalb ena q1 golds_dff
XSTUP vin 0 0 evalb ena q2 golds_dff

* PHASE LOADS
* golds_stage with every segment enabled, Cfly between CT and CB and VOUT held, so that every
* gate carries its switch's charge as it does in the converter
VSEG segs 0 {vdd}
RSEG segs seg 1k
VFORCE force 0 0
XSTAGE vin 0 ct cb vout p1 p2 seg seg seg seg seg seg force golds_stage
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w=500 l=500

.options klu
.tran 0.05n {t_stop} 0 0.2n
.control
set num_threads=1
save v(vin) v(clk) v(fire) v(eval) v(p1) v(p2) v(xstage.g1_0) v(xstage.g2_0) v(xstage.g3_0) v(xstage.g4_0) v(xstage.g1_5) v(xstage.g2_5) v(xstage.g3_5) v(xstage.g4_5)
run
rusage tranpoints trantime
set failed = 0
set okall = 1

meas tran vsup avg v(vin) from=5n to=20n
let half = 0.5*vsup
let high = 0.9*vsup
let low = 0.1*vsup

* EVAL WIDTH, after a rising and after a falling CLK edge
let e0 = -1
let e1 = -1
let e2 = -1
let e3 = -1
meas tran e0 when v(eval)=$&half rise=1 from=99n
meas tran e1 when v(eval)=$&half fall=1 from=99n
meas tran e2 when v(eval)=$&half rise=1 from=124n
meas tran e3 when v(eval)=$&half fall=1 from=124n
if e0 < 0 or e1 < 0 or e2 < 0 or e3 < 0
  echo "Error: no EVAL pulse after the edges at 100 and 125 ns"
  set failed = 1
end
let eval_rise_ns = 1e9*(e1 - e0)
let eval_fall_ns = 1e9*(e3 - e2)

* NON-OVERLAP, PHASE OUTPUTS AND SWITCH GATES
* Each phase output counts as off below 10% of VIN. A switch counts as on once its gate is
* 10% of VIN away from its off rail, and as off only within 10% of that rail.
let gap12 = 1
let gap21 = 1
let dead12 = 1
let dead21 = 1
let k = 1
while k <= 3
  let tp1 = -1
  let tp2 = -1
  meas tran tp1 when v(p1)=$&low fall=$&k from=35n
  meas tran tp2 when v(p2)=$&low rise=1 from=$&tp1
  let off = -1
  let on = -1
  if tp1 > 0 and tp2 > 0
    let gap12 = min(gap12, tp2 - tp1)
    let off = tp1
    let start = tp1 - 5n
    foreach seg 0 5
      let ta = -1
      let tb = -1
      meas tran ta when v(xstage.g1_$seg)=$&high rise=1 from=$&start
      meas tran tb when v(xstage.g2_$seg)=$&low fall=1 from=$&start
      let off = max(off, max(ta, tb))
    end
    let on = 1
    foreach seg 0 5
      let ta = 1
      let tb = 1
      meas tran ta when v(xstage.g3_$seg)=$&low rise=1 from=$&start
      meas tran tb when v(xstage.g4_$seg)=$&low rise=1 from=$&start
      let on = min(on, min(ta, tb))
    end
    let dead12 = min(dead12, on - off)
  else
    echo "Error: phase 1 to phase 2 transition $&k not found"
    set failed = 1
  end
  let tp2 = -1
  let tp1 = -1
  meas tran tp2 when v(p2)=$&low fall=$&k from=35n
  meas tran tp1 when v(p1)=$&low rise=1 from=$&tp2
  if tp2 > 0 and tp1 > 0
    let gap21 = min(gap21, tp1 - tp2)
    let off = tp2
    let start = tp2 - 5n
    foreach seg 0 5
      let ta = -1
      let tb = -1
      meas tran ta when v(xstage.g3_$seg)=$&low fall=1 from=$&start
      meas tran tb when v(xstage.g4_$seg)=$&low fall=1 from=$&start
      let off = max(off, max(ta, tb))
    end
    let on = 1
    foreach seg 0 5
      let ta = 1
      let tb = 1
      meas tran ta when v(xstage.g1_$seg)=$&high fall=1 from=$&start
      meas tran tb when v(xstage.g2_$seg)=$&low rise=1 from=$&start
      let on = min(on, min(ta, tb))
    end
    let dead21 = min(dead21, on - off)
  else
    echo "Error: phase 2 to phase 1 transition $&k not found"
    set failed = 1
  end
  let k = k + 1
end
if gap12 <= 0 or gap21 <= 0 or dead12 <= 0 or dead21 <= 0
  set okall = 0
end

* TOGGLE
* Phase 1 comes first after enable, then the phases alternate through the skips. The
* searches past the last fire and the last decision are expected to fail.
let fires1 = 0
let fires2 = 0
let alternate = 1
let k = 1
while k <= 12
  let rise1 = -1
  let rise2 = -1
  let next1 = -1
  let next = k + 1
  meas tran rise1 when v(p1)=$&half rise=$&k from=35n
  meas tran rise2 when v(p2)=$&half rise=$&k from=35n
  meas tran next1 when v(p1)=$&half rise=$&next from=35n
  if rise1 > 0
    let fires1 = fires1 + 1
  end
  if rise2 > 0
    let fires2 = fires2 + 1
  end
  if rise1 > 0 and rise2 > 0 and rise2 < rise1
    let alternate = 0
  end
  if rise2 > 0 and next1 > 0 and next1 < rise2
    let alternate = 0
  end
  if next1 > 0 and rise2 < 0
    let alternate = 0
  end
  let k = k + 1
end
let decisions = 0
let k = 1
while k <= 20
  let edge = -1
  meas tran edge when v(eval)=$&half rise=$&k from=35n to=440n
  if edge > 0
    let decisions = decisions + 1
  end
  let k = k + 1
end
* three skipped decisions, and the last phase may still be running at the end
let missing = decisions - 3 - fires1 - fires2
if alternate = 0 or missing < 0 or missing > 1
  set okall = 0
end

let nonoverlap12_ns = 1e9*gap12
let nonoverlap21_ns = 1e9*gap21
let dead12_ns = 1e9*dead12
let dead21_ns = 1e9*dead21
let fires = fires1 + fires2
if $failed = 0
  print eval_rise_ns eval_fall_ns nonoverlap12_ns nonoverlap21_ns dead12_ns dead21_ns decisions fires alternate
  echo "phase_ok = $okall"
else
  echo "Error: the bench did not run its checks, so no pass figure is printed"
end
.endc
.end
