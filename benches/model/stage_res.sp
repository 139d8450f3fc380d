GOLDS model, stage loop resistance per code
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_core.sp
.param phase=1 code=5

* SUPPLIES AND TERMINALS
VVIN vin 0 {vdd}
VVOUT vout 0 1.2

* INPUTS
VP1 p1s 0 {phase == 1 ? vdd : 0}
RP1 p1s p1 1k
VP2 p2s 0 {phase == 2 ? vdd : 0}
RP2 p2s p2 1k
VENA enas 0 {vdd}
RENA enas ena 1k
VSEG1 seg1s 0 {code >= 1 ? vdd : 0}
RSEG1 seg1s seg1 1k
VSEG2 seg2s 0 {code >= 2 ? vdd : 0}
RSEG2 seg2s seg2 1k
VSEG3 seg3s 0 {code >= 3 ? vdd : 0}
RSEG3 seg3s seg3 1k
VSEG4 seg4s 0 {code >= 4 ? vdd : 0}
RSEG4 seg4s seg4 1k
VSEG5 seg5s 0 {code >= 5 ? vdd : 0}
RSEG5 seg5s seg5 1k
VFORCE forces 0 0
RFORCE forces force 1k

* TEST CURRENTS
* 0.5 mA in the direction of operation, as in benches/stage_res.sp
ICT ct 0 {phase == 1 ? 0.5m : -0.5m}
ICB cb 0 {phase == 1 ? -0.5m : 0.5m}

* STAGE WITH THE CORE'S FLYING CAPACITOR
XDUT vin 0 ct cb vout p1 p2 ena seg1 seg2 seg3 seg4 seg5 force golds_stage
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w={cfly_w} l={cfly_l}
CBP cb 0 {cbp}

.control
set num_threads=1
foreach code 0 1 2 3 4 5
  alterparam code = $code
  alterparam phase = 1
  reset
  op
  let loop1 = (v(vin) - v(ct) + v(cb) - v(vout)) / 0.5m
  echo "loop1_ohm_code$code = $&loop1"
  alterparam phase = 2
  reset
  op
  let loop2 = (v(ct) - v(vout) - v(cb)) / 0.5m
  echo "loop2_ohm_code$code = $&loop2"
end
.endc
.end
