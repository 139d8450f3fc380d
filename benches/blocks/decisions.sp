GOLDS decision shifters, earliest change at the controller after DCLK
.include $ROOT/cells/golds_phase.sp
.include $ROOT/cells/golds_dff.sp
.include $ROOT/cells/golds_bias.sp
.include $ROOT/cells/golds_cmp.sp
.include $ROOT/cells/golds_dnls.sp
.include $ROOT/build/golds_ctrl_inputs.sp
.param t_en=20n t_on=0.8u t_step=100n t_stop=1.65u
.csparam t_on={t_on}
.csparam t_step={t_step}

* SUPPLIES
VVIN vin 0 {vdd}
VVOUT vout 0 {vref}

* CLOCK AND ENABLE
VCLK clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
RCLK clks clk 50
VENA enas 0 pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
RENA enas ena 1k
VHOLD holds 0 0
RHOLD holds hold 1k

* COMPARATOR INPUTS
* Both trip inputs step across VOUT by 0.1 to 0.4 V, 5 ns after a clock edge and four decisions
* apart. How fast a decision resolves depends on how far the preamp has swung, and not
* monotonically, so the earliest change is taken over the whole set. 0.4 V saturates the
* preamp. The low comparator takes the steps directly instead of through golds_vdiv, whose
* string would settle for hundreds of ns on the input pair.
VTRIP trips 0 pwl(0 {vref-0.1} {t_on+5n} {vref-0.1} {t_on+6n} {vref+0.1}
+ {t_on+t_step+5n} {vref+0.1} {t_on+t_step+6n} {vref-0.2}
+ {t_on+2*t_step+5n} {vref-0.2} {t_on+2*t_step+6n} {vref+0.2}
+ {t_on+3*t_step+5n} {vref+0.2} {t_on+3*t_step+6n} {vref-0.3}
+ {t_on+4*t_step+5n} {vref-0.3} {t_on+4*t_step+6n} {vref+0.3}
+ {t_on+5*t_step+5n} {vref+0.3} {t_on+5*t_step+6n} {vref-0.4}
+ {t_on+6*t_step+5n} {vref-0.4} {t_on+6*t_step+6n} {vref+0.4}
+ {t_on+7*t_step+5n} {vref+0.4} {t_on+7*t_step+6n} {vref-0.4})
RREG trips vreg 1k
RLOW trips vlo 1k

* EVAL, BIAS AND COMPARATORS
* P1 and P2 are left unloaded, because their buffers do not share a node with EVAL.
XPH vin 0 clk ena fire eval evalb p1 p2 golds_phase
XBIAS vin 0 ena pbias rdy golds_bias
XREG vin 0 vreg vout pbias eval hold fire golds_cmp
XLOW vin 0 vlo vout pbias eval hold low golds_cmp

* EVALB LOAD, the flop clock gate of golds_start
XEBP gk evalb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEBN gk evalb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SHIFTERS
* In golds_core the DLOW shifter is fed from the held low force of golds_start, three gates
* behind the comparator and on a weaker inverter. Feeding it from the comparator gives an
* earlier change than the converter can make.
VRST rsts 0 {vdd}
RRST rsts rstn 1k
XDCLK vin 0 vout eval dclk golds_dnls
XDFIRE vin 0 vout fire dfire golds_dnls
XDLOW vin 0 vout low dlow golds_dnls
XDRST vin 0 vout rstn drst golds_dnls

* CONTROLLER INPUTS
* The routed controller's cells on clk, rst_n, fire and low, with their extracted wires.
XCTRL vout 0 dclk drst dfire dlow golds_ctrl_inputs

.tran 0.05n {t_stop} 0 0.1n
.control
set num_threads=1
save v(vout) v(dclk) v(dfire) v(dlow)
run
rusage tranpoints trantime
set failed = 0

meas tran vrail avg v(vout) from=100n to=200n
let half = 0.5*vrail

* CHANGES AFTER EACH STEP
* Every step must move DFIRE and DLOW once, within two decisions, and nothing may move them
* between steps. The DCLK rise that a change follows is the last one before it.
let earliest = vector(2)
let earliest[0] = 1
let earliest[1] = 1
let k = 0
while k < 8
  let t0 = t_on + k*t_step
  let t1 = t0 + t_step
  let limit = t0 + 55n
  let node = 0
  foreach name dfire dlow
    let tx = -1
    let tc = -1
    if k = 2*floor(k/2)
      meas tran tx when v($name)=$&half rise=1 from=$&t0 to=$&t1
      let settled = tx + 2n
      meas tran level min v($name) from=$&settled to=$&t1
      let steady = level > half
    else
      meas tran tx when v($name)=$&half fall=1 from=$&t0 to=$&t1
      let settled = tx + 2n
      meas tran level max v($name) from=$&settled to=$&t1
      let steady = level < half
    end
    if tx < 0 | tx > limit | steady = 0
      echo "Error: $name did not change once within two decisions of step $&k"
      set failed = 1
    else
      meas tran tc when v(dclk)=$&half rise=last from=$&t0 to=$&tx
      if tc < 0
        echo "Error: no DCLK rise before the change of $name after step $&k"
        set failed = 1
      else
        let delay = tx - tc
        echo "step $&k $name $&delay"
        if delay < earliest[node]
          let earliest[node] = delay
        end
      end
    end
    let node = node + 1
  end
  let k = k + 1
end

* STEADY BEFORE THE FIRST STEP
meas tran fire_before max v(dfire) from=650n to=$&t_on
meas tran low_before max v(dlow) from=650n to=$&t_on
if fire_before > half | low_before > half
  echo "Error: a decision moved before the first step"
  set failed = 1
end

let earliest_fire_ns = 1e9*earliest[0]
let earliest_low_ns = 1e9*earliest[1]
let earliest_ns = vecmin(earliest)*1e9
if $failed = 0
  print earliest_fire_ns earliest_low_ns
  echo "earliest_ns = $&earliest_ns"
else
  echo "Error: the bench did not see every change, so no earliest figure is printed"
end
.endc
.end
