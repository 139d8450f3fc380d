.subckt golds_dnls VIN GND VOUT IN OUT
* VIN to VOUT shifter, thick pull-downs against thin cross-coupled loads
* OUT follows IN; with IN low the latch holds OUT low while VOUT rises

* INPUT INVERTER, VIN
XI1 inb IN VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI2 inb IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LATCH, VOUT
* thick pull-downs see a full VIN swing, so 1 um beats the thin loads at every corner
XN1 a IN GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 b inb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 a b VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 b a VOUT VOUT sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT INVERTER, VOUT
XO1 OUT a VOUT VOUT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XO2 OUT a GND GND sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Holds OUT low from the VIN side while VOUT is too low for the loads to set the latch.
* Without it OUT reached 54% of VOUT at ff and 85 C. Long and weak, because it shortens the
* fall of OUT, and with l=2 the controller counted fewer fires at slow and 1.8 mA.
XK1 OUT inb GND GND sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends golds_dnls
