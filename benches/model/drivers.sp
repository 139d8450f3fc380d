GOLDS model, driver charge per fire
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param code=5

* SUPPLIES
* CT is held at VIN and CB at ground by their own sources, so that VIN feeds the drivers alone
VVIN vin 0 {vdd}
VVOUT vout 0 1.2
VCT cts 0 {vdd}
RCT cts ct 0.1
VCB cbs 0 0
RCB cbs cb 0.1

* PHASES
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

XDUT vin 0 ct cb vout p1 p2 ena seg1 seg2 seg3 seg4 seg5 force golds_stage

.control
set num_threads=1
foreach code 0 1 2 3 4 5
  alterparam code = $code
  reset
  tran 0.1n 0.5u 0 0.2n
  meas tran qin integ i(vvin) from=0.1u to=0.5u
  let qgate_fire = -qin / 16
  echo "qgate_fire_code$code = $&qgate_fire"
end
.endc
.end
