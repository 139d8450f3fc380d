GOLDS model, stage charge per fire with a fire on every decision
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_core.sp
.param code=5

* SUPPLIES
* VOUT is held at 1.2 V through 0.1 ohm, and its mean is measured for the fit
VVIN vin 0 {vdd}
VVOUT vouts 0 1.2
RVOUT vout vouts 0.1

* PHASES
* The charge that VP1 and VP2 give on their rising edges is what golds_phase's buffers draw
* from VIN on every fire.
* each phase from about 4 ns after the decision edge (EVAL width) to the next edge
VP1 p1s 0 pulse(0 {vdd} 4n 1n 1n 19n 50n)
RP1 p1s p1 1k
VP2 p2s 0 pulse(0 {vdd} 29n 1n 1n 19n 50n)
RP2 p2s p2 1k

* SEGMENTS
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

* STAGE WITH THE CORE'S FLYING CAPACITOR
XDUT vin 0 ct cb vout p1 p2 ena seg1 seg2 seg3 seg4 seg5 force golds_stage
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w={cfly_w} l={cfly_l}
CBP cb 0 {cbp}

* near the mean flying voltage, so that code 0 settles inside the first 0.6 us
.ic v(ct)={vdd/2} v(cb)=0

.control
set num_threads=1
foreach code 0 1 2 3 4 5
  alterparam code = $code
  reset
  tran 0.1n 1.2u 0 0.2n
  meas tran qout integ i(vvout) from=0.6u to=1.2u
  meas tran qin integ i(vvin) from=0.6u to=1.2u
  meas tran vout_mean avg v(vout) from=0.6u to=1.2u
  meas tran qp1 integ i(vp1) from=902n to=915n
  meas tran qp2 integ i(vp2) from=927n to=940n
  let qout_fire = qout / 24
  let qin_fire = -qin / 24
  let qphase_fire = -(qp1 + qp2) / 2
  echo "qout_fire_code$code = $&qout_fire"
  echo "qin_fire_code$code = $&qin_fire"
  echo "vout_code$code = $&vout_mean"
  echo "qphase_fire_code$code = $&qphase_fire"
end
.endc
.end
