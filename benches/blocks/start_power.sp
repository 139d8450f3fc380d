GOLDS start-up from the states a power-up can leave, EN tied to VIN
.include $ROOT/cells/golds_start.sp
.include $ROOT/cells/golds_dff.sp
.include $ROOT/cells/golds_bias.sp
.include $ROOT/cells/golds_vdiv.sp
.include $ROOT/cells/golds_cmp.sp
.include $ROOT/cells/golds_upls.sp
.include $ROOT/cells/golds_dnls.sp

* CASE
* state 0 to 7 sets the hold flop (bit 0), the start-up flop (bit 1) and the held low force
* latch (bit 2) with VIN steady and the bias's ready node discharged; state 8 ramps VIN from
* 0 V over t_ramp with every node at 0 V. The rows set state.
.param t_ramp=10u
.param ramped={state > 7.5 ? 1 : 0}
.param t_up={ramped > 0.5 ? t_ramp : 10n}
.param v_start={ramped > 0.5 ? 0 : vdd}
.param q_hold={ramped > 0.5 ? 0 : vdd*(state - 2*floor(state/2))}
.param q_start={ramped > 0.5 ? 0 : vdd*(floor(state/2) - 2*floor(state/4))}
.param q_low={ramped > 0.5 ? 0 : vdd*floor(state/4)}
.param t_stop={t_up + 4u}
.csparam t_up={t_up}
.csparam t_stop={t_stop}
.csparam vsup={vdd}
.csparam vreal={vref}

* SUPPLIES AND REFERENCE
* VOUT stands in for the forced stage: it starts 0.2 us after VIN is up and crosses the low
* trip near 0.97 us later.
VVIN vin 0 pwl(0 {v_start} {t_up} {vdd})
VVOUT vout 0 pwl(0 0 {t_up+0.2u} 0 {t_up+1u} {vref})
VREFS refs 0 {vref}
RREF refs vref 1k
REN vin en 1k

* EVAL, EVALB AND THE SHIFTED CODE, ALL FROM VIN
VEVALU evalu 0 pulse(0 1 1n 1n 1n 3.5n 25n)
BEVAL evals 0 v=v(vin)*v(evalu)
REVAL evals eval 1k
BEVALB evalbs 0 v=v(vin)*(1-v(evalu))
REVALB evalbs evalb 1k
BSEG segs 0 v=v(vin)
RSEG1 segs seg1 1k
RSEG2 segs seg2 1k
RSEG3 0 seg3 1k
RSEG4 0 seg4 1k
RSEG5 0 seg5 1k

* DEVICE UNDER TEST
XSTART vin 0 en rdy low evalb seg1 seg2 seg3 seg4 seg5 ena hold force lowq rstn pbias vref
+ golds_start

* BIAS AND COMPARATORS
XBIAS vin 0 ena pbias rdy golds_bias
XVDIV vref vlo 0 golds_vdiv
XREG vin 0 vref vout pbias eval hold fire golds_cmp
XLOW vin 0 vlo vout pbias eval hold low golds_cmp

* ENA AND RSTN LOADS
XTOG vin 0 0 0 ena tog golds_dff
VCODE code 0 0
XUP1 vin 0 vout ena code up1 golds_upls
XUP2 vin 0 vout ena code up2 golds_upls
XUP3 vin 0 vout ena code up3 golds_upls
XUP4 vin 0 vout ena code up4 golds_upls
XUP5 vin 0 vout ena code up5 golds_upls
XDRST vin 0 vout rstn drst golds_dnls
XDLOW vin 0 vout lowq dlow golds_dnls

* POWER-UP STATE
.ic v(xstart.q1)={q_hold} v(xstart.xrdy.s)={vdd-q_hold} v(xstart.xrdy.sf)={vdd-q_hold}
+ v(xstart.stup)={q_start} v(xstart.xstup.s)={vdd-q_start} v(xstart.xstup.sf)={vdd-q_start}
+ v(xstart.lf)={q_low} v(xstart.lfb)={vdd-q_low} v(xbias.ready)=0

.options klu
.tran 1n {t_stop} 0 2n
.control
set num_threads=1
save v(vin) v(vout) v(vlo) v(rdy) v(hold) v(low) v(force) v(rstn) v(ena)
run
rusage tranpoints trantime
set failed = 0
set okall = 1

let half = 0.5*vsup
let margin = 0.1*vsup
let trip = 0.96*vreal
let decision = 25n

* FORCED START, HOLD UNTIL RDY
* Levels are taken against VIN as it ramps, and not below 1 V of VIN.
let level = 0.5*v(vin) + 10*(v(vin) lt 1)
let rdy_rel = v(rdy) - level
let hold_rel = v(hold) - level
let force_rel = v(force) - v(vin)
let trdy = -1
let thold = -1
meas tran trdy when rdy_rel=0 rise=1
meas tran thold when hold_rel=0 fall=1
if trdy < 0 or thold < 0
  echo "Error: no RDY or no hold release"
  set okall = 0
  let trdy = 0
  let thold = 0
end
meas tran force_at_hold find force_rel at=$&thold
meas tran vin_hold find v(vin) at=$&thold
let t_ready = trdy
if t_up > trdy
  let t_ready = t_up
end
if thold < trdy or thold - t_ready > 2*decision or force_at_hold < -margin
  set okall = 0
end

* RST_N AFTER THE FIRST DECISION ABOVE THE LOW TRIP, FORCE RELEASED WITH IT
let tcross = -1
let tdecide = -1
let trst = -1
let trelease = -1
meas tran tcross when v(vout)=$&trip rise=1
meas tran tdecide when v(low)=$&half fall=1 from=$&thold
meas tran trst when v(rstn)=$&half rise=1 from=$&t_up
meas tran trelease when v(force)=$&half fall=1 from=$&thold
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
let t_early = 25n
let rstn_rel = v(rstn) - 0.1*v(vin) - 10*(v(vin) lt 1)
meas tran rstn_early max rstn_rel from=$&t_early to=$&tdecide
if trst < tdecide or trst - tdecide > decision or trelease - trst > decision or rstn_early > 0
  set okall = 0
end

let rdy_us = 1e6*(trdy - t_up)
let hold_after_rdy_ns = 1e9*(thold - trdy)
let vin_at_hold_v = vin_hold
let rstn_after_low_ns = 1e9*(trst - tdecide)
let release_after_rstn_ns = 1e9*(trelease - trst)
if $failed = 0
  print rdy_us hold_after_rdy_ns vin_at_hold_v rstn_after_low_ns release_after_rstn_ns
  echo "sequence_ok = $okall"
  let sim_us = 1e6*t_stop
  echo "sim_us = $&sim_us"
else
  echo "Error: the bench did not run its checks, so no pass figure is printed"
end
.endc
.end
