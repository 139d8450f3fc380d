.subckt golds_drv VIN GND PH SEG FORCE OUT wn=2
* NMOS switch driver, OUT high = on
* final stage wn sized for the switch gate, taper about 3

* GATING, OAI21: y = !(PH & (SEG | FORCE))
XG1 y PH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 y SEG gp VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3 gp FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4 y PH gn GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 gn SEG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 gn FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAPER
XA1 a y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={max(wn/4.5,0.84)} l=0.5 ad={0.29*max(wn/4.5,0.84)} as={0.29*max(wn/4.5,0.84)} pd={2*max(wn/4.5,0.84)+0.58} ps={2*max(wn/4.5,0.84)+0.58}
XA2 a y GND GND sky130_fd_pr__nfet_g5v0d10v5 w={max(wn/9,0.42)} l=0.5 ad={0.29*max(wn/9,0.42)} as={0.29*max(wn/9,0.42)} pd={2*max(wn/9,0.42)+0.58} ps={2*max(wn/9,0.42)+0.58}
XB1 b a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={max(wn/1.5,0.84)} l=0.5 ad={0.29*max(wn/1.5,0.84)} as={0.29*max(wn/1.5,0.84)} pd={2*max(wn/1.5,0.84)+0.58} ps={2*max(wn/1.5,0.84)+0.58}
XB2 b a GND GND sky130_fd_pr__nfet_g5v0d10v5 w={max(wn/3,0.42)} l=0.5 ad={0.29*max(wn/3,0.42)} as={0.29*max(wn/3,0.42)} pd={2*max(wn/3,0.42)+0.58} ps={2*max(wn/3,0.42)+0.58}
XC1 OUT b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={2*wn} l=0.5 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
XC2 OUT b GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends golds_drv

.subckt golds_drvp VIN GND PH SEG FORCE OUT wn=2
* PMOS switch driver, OUT low = on, one stage more than golds_drv

* GATING, OAI21: y = !(PH & (SEG | FORCE))
XG1 y PH VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2 y SEG gp VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3 gp FORCE VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XG4 y PH gn GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 gn SEG GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6 gn FORCE GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAPER
XA1 a y VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2 a y GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1 b a VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={max(wn/4.5,0.84)} l=0.5 ad={0.29*max(wn/4.5,0.84)} as={0.29*max(wn/4.5,0.84)} pd={2*max(wn/4.5,0.84)+0.58} ps={2*max(wn/4.5,0.84)+0.58}
XB2 b a GND GND sky130_fd_pr__nfet_g5v0d10v5 w={max(wn/9,0.42)} l=0.5 ad={0.29*max(wn/9,0.42)} as={0.29*max(wn/9,0.42)} pd={2*max(wn/9,0.42)+0.58} ps={2*max(wn/9,0.42)+0.58}
XC1 c b VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={max(wn/1.5,0.84)} l=0.5 ad={0.29*max(wn/1.5,0.84)} as={0.29*max(wn/1.5,0.84)} pd={2*max(wn/1.5,0.84)+0.58} ps={2*max(wn/1.5,0.84)+0.58}
XC2 c b GND GND sky130_fd_pr__nfet_g5v0d10v5 w={max(wn/3,0.42)} l=0.5 ad={0.29*max(wn/3,0.42)} as={0.29*max(wn/3,0.42)} pd={2*max(wn/3,0.42)+0.58} ps={2*max(wn/3,0.42)+0.58}
XD1 OUT c VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w={2*wn} l=0.5 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
XD2 OUT c GND GND sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends golds_drvp
