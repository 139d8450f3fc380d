.subckt golds_core VIN GND VOUT EN CLK VREF DCLK DRST DFIRE DLOW SEG1 SEG2 SEG3 SEG4 SEG5

* CONTROL, VIN
XSTART VIN GND EN rdy low evalb segh1 segh2 segh3 segh4 segh5 ena hold force lowq rstn golds_start
XBIAS VIN GND ena pbias rdy golds_bias
XVDIV VREF vlo GND golds_vdiv
XREG VIN GND VREF VOUT pbias eval hold fire golds_cmp
XLOW VIN GND vlo VOUT pbias eval hold low golds_cmp
XPHASE VIN GND CLK ena fire eval evalb p1 p2 golds_phase

* SHIFTERS TO AND FROM THE CONTROLLER ON VOUT
* The controller clocks on the rise of EVAL, so each edge takes the decision before, which has
* stood for a whole period. The shifter rises fast and falls slowly, so its high pulse widens
* and the controller's clock keeps a long low time; from EVALB its low time shrank to 1 ns at slow.
XDCLK VIN GND VOUT eval DCLK golds_dnls
XDFIRE VIN GND VOUT fire DFIRE golds_dnls
XDLOW VIN GND VOUT lowq DLOW golds_dnls
XDRST VIN GND VOUT rstn DRST golds_dnls
XUP1 VIN GND VOUT ena SEG1 segh1 golds_upls
XUP2 VIN GND VOUT ena SEG2 segh2 golds_upls
XUP3 VIN GND VOUT ena SEG3 segh3 golds_upls
XUP4 VIN GND VOUT ena SEG4 segh4 golds_upls
XUP5 VIN GND VOUT ena SEG5 segh5 golds_upls

* DRIVERS, final stage scaled to the switch gate (about 1 um per 26 um of NMOS, 40 um of PMOS)
XDRV1_0 VIN GND p1 ena force g1_0 golds_drvp wn=0.8
XDRV2_0 VIN GND p1 ena force g2_0 golds_drv wn=0.81
XDRV3_0 VIN GND p2 ena force g3_0 golds_drv wn=0.81
XDRV4_0 VIN GND p2 ena force g4_0 golds_drv wn=0.42
XDRV1_1 VIN GND p1 segh1 force g1_1 golds_drvp wn=0.42
XDRV2_1 VIN GND p1 segh1 force g2_1 golds_drv wn=0.42
XDRV3_1 VIN GND p2 segh1 force g3_1 golds_drv wn=0.42
XDRV4_1 VIN GND p2 segh1 force g4_1 golds_drv wn=0.42
XDRV1_2 VIN GND p1 segh2 force g1_2 golds_drvp wn=0.53
XDRV2_2 VIN GND p1 segh2 force g2_2 golds_drv wn=0.54
XDRV3_2 VIN GND p2 segh2 force g3_2 golds_drv wn=0.54
XDRV4_2 VIN GND p2 segh2 force g4_2 golds_drv wn=0.42
XDRV1_3 VIN GND p1 segh3 force g1_3 golds_drvp wn=0.66
XDRV2_3 VIN GND p1 segh3 force g2_3 golds_drv wn=0.67
XDRV3_3 VIN GND p2 segh3 force g3_3 golds_drv wn=0.67
XDRV4_3 VIN GND p2 segh3 force g4_3 golds_drv wn=0.42
XDRV1_4 VIN GND p1 segh4 force g1_4 golds_drvp wn=0.93
XDRV2_4 VIN GND p1 segh4 force g2_4 golds_drv wn=0.94
XDRV3_4 VIN GND p2 segh4 force g3_4 golds_drv wn=0.94
XDRV4_4 VIN GND p2 segh4 force g4_4 golds_drv wn=0.47
XDRV1_5 VIN GND p1 segh5 force g1_5 golds_drvp wn=3.95
XDRV2_5 VIN GND p1 segh5 force g2_5 golds_drv wn=4.04
XDRV3_5 VIN GND p2 segh5 force g3_5 golds_drv wn=4.04
XDRV4_5 VIN GND p2 segh5 force g4_5 golds_drv wn=2.04

* POWER STAGE
XBANK VIN GND ct cb VOUT
+ g1_0 g1_1 g1_2 g1_3 g1_4 g1_5
+ g2_0 g2_1 g2_2 g2_3 g2_4 g2_5
+ g3_0 g3_1 g3_2 g3_3 g3_4 g3_5
+ g4_0 g4_1 g4_2 g4_3 g4_4 g4_5 golds_bank
* 500 pF and 4.5 nF at 2 fF/um2, top plate first
* Cout holds a code 4 packet at fast to about 25 mV and a code 5 packet at tt to
* about 40 mV, so that VOUT stays inside 3% at 1.8 mA once the code has settled.
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w=500 l=500
XCOUT VOUT GND sky130_fd_pr__cap_mim_m3_1 w=1500 l=1500

* ESTIMATED WIRE LOADS
* bottom plate of Cfly to substrate, 1% (met3 over substrate is about 0.6%)
CBP cb GND 5p
* bank rails and the driver-to-gate wires
CCT ct GND 1p
CVO VOUT GND 1p

CG1_0 g1_0 GND 20f
CG1_1 g1_1 GND 20f
CG1_2 g1_2 GND 20f
CG1_3 g1_3 GND 20f
CG1_4 g1_4 GND 20f
CG1_5 g1_5 GND 20f

CG2_0 g2_0 GND 20f
CG2_1 g2_1 GND 20f
CG2_2 g2_2 GND 20f
CG2_3 g2_3 GND 20f
CG2_4 g2_4 GND 20f
CG2_5 g2_5 GND 20f

CG3_0 g3_0 GND 20f
CG3_1 g3_1 GND 20f
CG3_2 g3_2 GND 20f
CG3_3 g3_3 GND 20f
CG3_4 g3_4 GND 20f
CG3_5 g3_5 GND 20f

CG4_0 g4_0 GND 20f
CG4_1 g4_1 GND 20f
CG4_2 g4_2 GND 20f
CG4_3 g4_3 GND 20f
CG4_4 g4_4 GND 20f
CG4_5 g4_5 GND 20f
.ends golds_core
