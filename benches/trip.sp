GOLDS comparator trip points

* RAMP
* The first pass sweeps the whole range at 4 mV a decision, down to 0.88 x VREF. The second pass
* repeats the sweep at 1 mV a decision, inside 24 mV windows around each trip
* that the first pass found, down and then up so that preamp lag cancels.
* 1 mV is 0.08% of VREF, a 25th of the narrowest limit band (3 to 5%). Up and down trips
* differed by up to 10 mV in clean runs. In a run of the divider fault VLO sat 60 mV high
* 0.5 us after enable and was still settling at 1.6 us, so the ramps wait 1 us.
.param vtop=1.228 vbottom=1.060
.param va={vtop} vb={vbottom} vc={vtop} vd={vbottom}
.param tsettle=1u tramp=1.05u tgap=0.25u

vvin vin 0 {vdd}
ven ens 0 pwl(0 0 50n 0 51n {vdd})
ren ens en 1k
vref refs 0 {vref}
rref refs vref 1k
veval evals 0 pulse(0 {vdd} 1n 1n 1n 3.5n 25n)
reval evals eval 1k
vramp ramps 0 pwl(0 {va} {tsettle} {va} {tsettle+tramp} {vb} {tsettle+2*tramp} {va}
+ {tsettle+2*tramp+10n} {vc} {tsettle+2*tramp+tgap} {vc} {tsettle+3*tramp+tgap} {vd}
+ {tsettle+4*tramp+tgap} {vc})
rramp ramps vout 1k

* DEVICES UNDER TEST
xbias vin 0 en pbias rdy golds_bias
xdiv vref vlo 0 golds_vdiv
xreg vin 0 vref vout pbias eval hold fire golds_cmp
xlow vin 0 vlo vout pbias eval hold low golds_cmp

* HOLD UNTIL READY
xhp hold rdy vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn hold rdy 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DECISION LOADS
* an inverter and a shifter input on each, about 30 fF with wiring
xlfp lf1 fire vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfn lf1 fire 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlfs lf2 fire 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
clfw fire 0 5f
xllp ll1 low vin vin sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlln ll1 low 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlls ll2 low 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
cllw low 0 5f

* KLU: the same trip points as Sparse 1.3, 1.3 times faster (doc/cpu.md)
.options klu
.control
set num_threads=1
let period = 25n
let eval0 = 1.5n
set failed = 0

* COARSE PASS
let tstop = 1u + 2*1.05u
tran 2n $&tstop
rusage tranpoints trantime
set coarse_stop = $&tstop
meas tran vsup avg v(vin) from=10n to=40n
meas tran vreal avg v(refs) from=10n to=40n
let vhalf = vsup/2
let trdy = 1
meas tran trdy when v(rdy)=$&vhalf rise=1
if trdy > 1u
  echo "Error: RDY rose after the ramp started"
  set failed = 1
end

* each trip is the midpoint of the two decisions around the flip
let turn = 1u + 1.05u
let found = 0
foreach node fire low
  let tdown = -1
  let tup = -1
  meas tran tdown when v($node)=$&vhalf rise=1 from=1u to=$&turn
  meas tran tup when v($node)=$&vhalf fall=1 from=$&turn to=$&tstop
  if tdown < 0
    echo "Error: $node did not flip on the coarse falling ramp"
    set failed = 1
  end
  if tup < 0
    echo "Error: $node did not flip on the coarse rising ramp"
    set failed = 1
  end
  let kdown = floor((tdown - eval0)/period)
  let kup = floor((tup - eval0)/period)
  let t1 = eval0 + kdown*period
  let t0 = t1 - period
  meas tran v1 find v(ramps) at=$&t1
  meas tran v0 find v(ramps) at=$&t0
  let coarse = (v0 + v1)/2
  let t1 = eval0 + kup*period
  let t0 = t1 - period
  meas tran v1 find v(ramps) at=$&t1
  meas tran v0 find v(ramps) at=$&t0
  let coarse = (coarse + (v0 + v1)/2)/2
  if found = 0
    let regcoarse = coarse
  else
    let lowcoarse = coarse
  end
  let found = found + 1
end

* FINE PASS
set half = $&vhalf
set reference = $&vreal
let reghigh = regcoarse + 12m
let reglow = regcoarse - 12m
let lowhigh = lowcoarse + 12m
let lowlow = lowcoarse - 12m
alterparam va = $&reghigh
alterparam vb = $&reglow
alterparam vc = $&lowhigh
alterparam vd = $&lowlow
alterparam tramp = 0.6u
reset
let tstop = 1u + 4*0.6u + 0.25u
tran 2n $&tstop
rusage tranpoints trantime
let simulated = $coarse_stop + tstop
let vhalf = $half
let vreal = $reference

let delay = 0
let found = 0
foreach node fire low
  if found = 0
    let tfrom = 1u
  else
    let tfrom = 1u + 2*0.6u + 0.25u
  end
  let turn = tfrom + 0.6u
  let tto = turn + 0.6u
  let tdown = -1
  let tup = -1
  meas tran tdown when v($node)=$&vhalf rise=1 from=$&tfrom to=$&turn
  meas tran tup when v($node)=$&vhalf fall=1 from=$&turn to=$&tto
  if tdown < 0
    echo "Error: $node did not flip on the fine falling ramp"
    set failed = 1
  end
  if tup < 0
    echo "Error: $node did not flip on the fine rising ramp"
    set failed = 1
  end
  let kdown = floor((tdown - eval0)/period)
  let kup = floor((tup - eval0)/period)
  let t1 = eval0 + kdown*period
  let t0 = t1 - period
  let delay = max(delay, tdown - t1)
  meas tran v1 find v(ramps) at=$&t1
  meas tran v0 find v(ramps) at=$&t0
  let tripdown = (v0 + v1)/2
  let t1 = eval0 + kup*period
  let t0 = t1 - period
  let delay = max(delay, tup - t1)
  meas tran v1 find v(ramps) at=$&t1
  meas tran v0 find v(ramps) at=$&t0
  let tripup = (v0 + v1)/2
  if found = 0
    let regtrip = (tripdown + tripup)/2
    let reghyst = tripup - tripdown
  else
    let lowtrip = (tripdown + tripup)/2
    let lowhyst = tripup - tripdown
  end
  let found = found + 1
end

* FIGURES
let reg_offset_mv = 1000*(regtrip - vreal)
let low_below_pct = 100*(regtrip - lowtrip)/vreal
let reg_hyst_mv = 1000*reghyst
let low_hyst_mv = 1000*lowhyst
let flip_delay_ns = 1e9*delay
let sim_us = 1e6*simulated
if $failed = 0
  print reg_offset_mv low_below_pct reg_hyst_mv low_hyst_mv flip_delay_ns sim_us
else
  echo "Error: a trip point was not found, so no figure is printed"
end
.endc
