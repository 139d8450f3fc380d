GOLDS start-up, hold, forces and rst_n
.include $ROOT/cells/golds_start.sp
.include $ROOT/cells/golds_dff.sp
.include $ROOT/cells/golds_bias.sp
.include $ROOT/cells/golds_vdiv.sp
.include $ROOT/cells/golds_cmp.sp
.include $ROOT/cells/golds_stage.sp
.include $ROOT/cells/golds_upls.sp
.include $ROOT/cells/golds_dnls.sp
.param t_en=50n t_top=1u t_dip=1.35u t_six=1.7u t_stop=2.1u
.csparam t_dip={t_dip}
.csparam t_six={t_six}
.csparam t_stop={t_stop}

* SUPPLIES AND REFERENCE
* VOUT rises at about the rate of the forced stage at 1 mA, crosses the low trip near
* 0.97 us, and dips 50 mV below it at 1.35 us for a low decision after start-up.
VVIN vin 0 {vdd}
VVOUT vout 0 pwl(0 0 0.2u 0 {t_top} {vref} {t_dip} {vref} {t_dip+10n} {vref-0.1} {t_dip+0.1u} {vref-0.1}
+ {t_dip+0.11u} {vref})
VREFS refs 0 {vref}
RREF refs vref 1k

* ENABLE
VEN ens 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
REN ens en 1k

* EVAL FROM golds_phase, both edges of the 20 MHz clock
VEVAL evals 0 pulse(0 {vdd} 1n 1n 1n 3.5n 25n)
REVAL evals eval 1k
VEVALB evalbs 0 pulse({vdd} 0 1n 1n 1n 3.5n 25n)
REVALB evalbs evalb 1k

* SHIFTED CODE FROM golds_upls
* code 2 after enable, all six segments from t_six
VSEGA segas 0 pwl(0 0 0.1u 0 0.101u {vdd})
RSEG1 segas seg1 1k
RSEG2 segas seg2 1k
VSEGB segbs 0 pwl(0 0 {t_six} 0 {t_six+1n} {vdd})
RSEG3 segbs seg3 1k
RSEG4 segbs seg4 1k
RSEG5 segbs seg5 1k

* DEVICE UNDER TEST
XSTART vin 0 en rdy low evalb seg1 seg2 seg3 seg4 seg5 ena hold force lowq rstn pbias vref
+ golds_start

* BIAS AND COMPARATORS
XBIAS vin 0 ena pbias rdy golds_bias
XVDIV vref vlo 0 golds_vdiv
XREG vin 0 vref vout pbias eval hold fire golds_cmp
XLOW vin 0 vlo vout pbias eval hold low golds_cmp

* ENA LOADS
* clock gate and toggle flop of golds_phase, the five up-shifters
XCGP cn clk vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCGN cx ena 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCGE cn ena vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
VCLK clk 0 0
XTOG vin 0 0 0 ena tog golds_dff
VCODE code 0 0
XUP1 vin 0 vout ena code up1 golds_upls
XUP2 vin 0 vout ena code up2 golds_upls
XUP3 vin 0 vout ena code up3 golds_upls
XUP4 vin 0 vout ena code up4 golds_upls
XUP5 vin 0 vout ena code up5 golds_upls

* RSTN AND LOWQ LOADS
XDRST vin 0 vout rstn drst golds_dnls
XDLOW vin 0 vout lowq dlow golds_dnls

* STAGE ON ENA AND FORCE
* phases held low, so the switches stay off and only the driver inputs load the block
VPH ph 0 0
XSTAGE vin 0 ct cb vout ph ph ena seg1 seg2 seg3 seg4 seg5 force golds_stage
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w=500 l=500

.options klu
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vin) v(vref) v(vlo) v(vout) v(en) v(ena) v(rdy) v(hold) v(low) v(force) v(lowq) v(rstn) v(evalb)
run
rusage tranpoints trantime
set failed = 0
set okall = 1

meas tran vsup avg v(vin) from=5n to=40n
meas tran vreal avg v(vref) from=5n to=40n
let half = 0.5*vsup
let margin = 0.1*vsup
let trip = 0.96*vreal
let decision = 25n

* OFF WHILE EN IS LOW
meas tran off_max max v(force) from=0 to=45n
meas tran hold_min min v(hold) from=0 to=45n
meas tran rstn_max max v(rstn) from=0 to=45n
if off_max > margin or hold_min < vsup - margin or rstn_max > margin
  set okall = 0
end

* HOLD UNTIL RDY, FORCE ON ENABLE
let ten = -1
let tena = -1
let tforce = -1
let trdy = -1
let thold = -1
meas tran ten when v(en)=$&half rise=1
meas tran tena when v(ena)=$&half rise=1
meas tran tforce when v(force)=$&half rise=1
meas tran trdy when v(rdy)=$&half rise=1
meas tran thold when v(hold)=$&half fall=1
if ten < 0 or tena < 0
  echo "Error: enable did not reach ENA"
  set failed = 1
end
if tforce < 0 or trdy < 0 or thold < 0
  echo "Error: no force, no RDY or no hold release"
  set okall = 0
  let tforce = 1
  let trdy = 1
  let thold = 0
end
if thold < trdy or thold - trdy > 2*decision or tforce - tena > decision
  set okall = 0
end

* START-UP DECISION, RST_N AND FORCE RELEASE
* Timed from the first decision above the low trip, at the fall of LOW. VLO is pumped up by
* the low comparator's kickback while VOUT is far below it and settles through the divider,
* so the crossing of 0.96 VREF is printed beside it and not judged.
let tcross = -1
let tdecide = -1
let trst = -1
let trelease = -1
meas tran tcross when v(vout)=$&trip rise=1
meas tran tdecide when v(low)=$&half fall=1 from=$&thold
meas tran trst when v(rstn)=$&half rise=1
meas tran trelease when v(force)=$&half fall=1
if tcross < 0
  echo "Error: VOUT did not cross the low trip"
  set failed = 1
end
if tdecide < 0 or trst < 0 or trelease < 0
  echo "Error: no decision above the low trip, rst_n did not rise or the force stayed on"
  set okall = 0
  let tdecide = 0
  let trst = 0
  let trelease = 1
end
meas tran vlo_rst find v(vlo) at=$&trst
if trst < tdecide or trst - tdecide > decision or trelease - trst > decision
  set okall = 0
end

* HELD LOW FORCE
* set by the dip at t_dip, released only after all six segments from t_six
let tlow = -1
let tlowq = -1
let tforce2 = -1
let trelease2 = -1
meas tran tlow when v(vout)=$&trip fall=1
meas tran tlowq when v(lowq)=$&half rise=1 from=$&t_dip
meas tran tforce2 when v(force)=$&half rise=1 from=$&t_dip
meas tran trelease2 when v(force)=$&half fall=1 from=$&t_dip
meas tran rstn_low min v(rstn) from=$&t_dip to=$&t_stop
if tlow < 0
  echo "Error: VOUT did not dip below the low trip"
  set failed = 1
end
if tlowq < 0 or tforce2 < 0 or trelease2 < 0
  echo "Error: the low force was not set or not released"
  set okall = 0
  let tforce2 = 1
  let trelease2 = 0
end
if tforce2 - tlow > 2*decision or trelease2 < t_six or trelease2 - t_six > 2*decision or rstn_low < vsup - margin
  set okall = 0
end

let rdy_us = 1e6*(trdy - ten)
let hold_after_rdy_ns = 1e9*(thold - trdy)
let force_on_ns = 1e9*(tforce - tena)
let rstn_after_trip_ns = 1e9*(trst - tcross)
let rstn_after_low_ns = 1e9*(trst - tdecide)
let vlo_at_rstn_v = vlo_rst
let release_after_rstn_ns = 1e9*(trelease - trst)
let low_force_ns = 1e9*(tforce2 - tlow)
let low_release_ns = 1e9*(trelease2 - t_six)
if $failed = 0
  print rdy_us hold_after_rdy_ns force_on_ns rstn_after_low_ns rstn_after_trip_ns vlo_at_rstn_v release_after_rstn_ns low_force_ns low_release_ns
  echo "sequence_ok = $okall"
else
  echo "Error: the bench did not run its checks, so no pass figure is printed"
end
.endc
.end
