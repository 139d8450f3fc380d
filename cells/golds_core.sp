.subckt golds_core VIN GND VOUT EN CLK VREF DCLK DRST DFIRE DLOW SEG1 SEG2 SEG3 SEG4 SEG5

* CONTROL, VIN
XSTART VIN GND EN rdy low evalb segh1 segh2 segh3 segh4 segh5 ena hold force lowq rstn pbias VREF
+ golds_start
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

* POWER STAGE
XSTAGE VIN GND ct cb VOUT p1 p2 ena segh1 segh2 segh3 segh4 segh5 force golds_stage

* FLYING AND OUTPUT CAPACITORS
* 500 pF and 4.5 nF at 2 fF/um2, top plate first
* Cout holds a code 4 packet at fast to about 25 mV and a code 5 packet at tt to
* about 40 mV, so that VOUT stays inside 3% at 1.8 mA once the code has settled.
XCFLY ct cb sky130_fd_pr__cap_mim_m3_1 w=500 l=500
XCOUT VOUT GND sky130_fd_pr__cap_mim_m3_1 w=1500 l=1500

* ESTIMATED WIRE LOADS
* bottom plate of Cfly to substrate, 1% (met3 over substrate is about 0.6%)
CBP cb GND 5p

.ends golds_core
