GOLDS phase generator, non-overlap and toggle
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_dff.sp
.include $ROOT/cells/golds_drv.sp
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
* the 24 drivers of golds_core, every segment enabled, each into its own switch
VSEG segs 0 {vdd}
RSEG segs seg 1k
VFORCE force 0 0
XDRV1_0 vin 0 p1 seg force g1_0 golds_drvp wn=0.8
XDRV2_0 vin 0 p1 seg force g2_0 golds_drv wn=0.81
XDRV3_0 vin 0 p2 seg force g3_0 golds_drv wn=0.81
XDRV4_0 vin 0 p2 seg force g4_0 golds_drv wn=0.42
XDRV1_1 vin 0 p1 seg force g1_1 golds_drvp wn=0.42
XDRV2_1 vin 0 p1 seg force g2_1 golds_drv wn=0.42
XDRV3_1 vin 0 p2 seg force g3_1 golds_drv wn=0.42
XDRV4_1 vin 0 p2 seg force g4_1 golds_drv wn=0.42
XDRV1_2 vin 0 p1 seg force g1_2 golds_drvp wn=0.53
XDRV2_2 vin 0 p1 seg force g2_2 golds_drv wn=0.54
XDRV3_2 vin 0 p2 seg force g3_2 golds_drv wn=0.54
XDRV4_2 vin 0 p2 seg force g4_2 golds_drv wn=0.42
XDRV1_3 vin 0 p1 seg force g1_3 golds_drvp wn=0.66
XDRV2_3 vin 0 p1 seg force g2_3 golds_drv wn=0.67
XDRV3_3 vin 0 p2 seg force g3_3 golds_drv wn=0.67
XDRV4_3 vin 0 p2 seg force g4_3 golds_drv wn=0.42
XDRV1_4 vin 0 p1 seg force g1_4 golds_drvp wn=0.93
XDRV2_4 vin 0 p1 seg force g2_4 golds_drv wn=0.94
XDRV3_4 vin 0 p2 seg force g3_4 golds_drv wn=0.94
XDRV4_4 vin 0 p2 seg force g4_4 golds_drv wn=0.47
XDRV1_5 vin 0 p1 seg force g1_5 golds_drvp wn=3.95
XDRV2_5 vin 0 p1 seg force g2_5 golds_drv wn=4.04
XDRV3_5 vin 0 p2 seg force g3_5 golds_drv wn=4.04
XDRV4_5 vin 0 p2 seg force g4_5 golds_drv wn=2.04

* SWITCH GATES
* The switches of golds_bank, each with drain and source on the rail it sits at when on,
* so that every gate carries its whole channel charge.
XS1_0 vin g1_0 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XS2_0 vout g2_0 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS3_0 vout g3_0 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS4_0 0 g4_0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
XS1_1 vin g1_1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XS2_1 vout g2_1 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
XS3_1 vout g3_1 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=10.5 l=0.5 ad=3.045 as=3.045 pd=21.58 ps=21.58
XS4_1 0 g4_1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18
XS1_2 vin g1_2 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=21 l=0.5 ad=6.09 as=6.09 pd=42.58 ps=42.58
XS2_2 vout g2_2 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS3_2 vout g3_2 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=14 l=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XS4_2 0 g4_2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XS1_3 vin g1_3 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=26.5 l=0.5 ad=7.685 as=7.685 pd=53.58 ps=53.58
XS2_3 vout g2_3 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XS3_3 vout g3_3 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=17.5 l=0.5 ad=5.075 as=5.075 pd=35.58 ps=35.58
XS4_3 0 g4_3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8.8 l=0.5 ad=2.552 as=2.552 pd=18.18 ps=18.18
XS1_4 vin g1_4 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=37 l=0.5 ad=10.73 as=10.73 pd=74.58 ps=74.58
XS2_4 vout g2_4 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=24.5 l=0.5 ad=7.105 as=7.105 pd=49.58 ps=49.58
XS3_4 vout g3_4 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=24.5 l=0.5 ad=7.105 as=7.105 pd=49.58 ps=49.58
XS4_4 0 g4_4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12.3 l=0.5 ad=3.567 as=3.567 pd=25.18 ps=25.18
XS1_5 vin g1_5 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=158 l=0.5 ad=45.82 as=45.82 pd=316.58 ps=316.58
XS2_5 vout g2_5 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58
XS3_5 vout g3_5 vout 0 sky130_fd_pr__nfet_g5v0d10v5 w=105 l=0.5 ad=30.45 as=30.45 pd=210.58 ps=210.58
XS4_5 0 g4_5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=53 l=0.5 ad=15.37 as=15.37 pd=106.58 ps=106.58

.options klu
.tran 0.05n {t_stop} 0 0.2n
.control
set num_threads=1
save v(vin) v(clk) v(fire) v(eval) v(p1) v(p2) v(g1_0) v(g2_0) v(g3_0) v(g4_0) v(g1_5) v(g2_5) v(g3_5) v(g4_5)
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
      meas tran ta when v(g1_$seg)=$&high rise=1 from=$&start
      meas tran tb when v(g2_$seg)=$&low fall=1 from=$&start
      let off = max(off, max(ta, tb))
    end
    let on = 1
    foreach seg 0 5
      let ta = 1
      let tb = 1
      meas tran ta when v(g3_$seg)=$&low rise=1 from=$&start
      meas tran tb when v(g4_$seg)=$&low rise=1 from=$&start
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
      meas tran ta when v(g3_$seg)=$&low fall=1 from=$&start
      meas tran tb when v(g4_$seg)=$&low fall=1 from=$&start
      let off = max(off, max(ta, tb))
    end
    let on = 1
    foreach seg 0 5
      let ta = 1
      let tb = 1
      meas tran ta when v(g1_$seg)=$&high fall=1 from=$&start
      meas tran tb when v(g2_$seg)=$&low rise=1 from=$&start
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
