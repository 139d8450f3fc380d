.subckt golds_ctrl_rtl VDD VSS CLK RST_N FIRE LOW SEG1 SEG2 SEG3 SEG4 SEG5 PSM CODE0 CODE1 CODE2 WEND
* the controller's RTL through d_cosim, for the dynamics benches

* INPUT BRIDGE
* One threshold at half of VOUT. With two, a time point between them gives an unknown value, and
* Icarus takes both 0 to x and x to 1 as rising edges, so a slow clock edge was counted twice.
AIN [CLK RST_N FIRE LOW] [dclk drst dfire dlow] golds_ctrl_in
.model golds_ctrl_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p

* RTL
ACTRL [dclk drst dfire dlow] [ds1 ds2 ds3 ds4 ds5 dpsm dc0 dc1 dc2 dwend] golds_ctrl_sim
.model golds_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/golds_ctrl.vvp"] delay=300p

* OUTPUT BRIDGE
AOUT [ds1 ds2 ds3 ds4 ds5 dpsm dc0 dc1 dc2 dwend] [s1 s2 s3 s4 s5 sp c0 c1 c2 w] golds_ctrl_out
.model golds_ctrl_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p

* OUTPUT CELLS ON VOUT
* a kit buffer per output in place of the flop's own output stage, so that levels and edges
* follow VOUT through the undershoot and the wake-up; signoff supplies the kit cell
XB1 s1 VSS VSS VDD VDD SEG1 sky130_fd_sc_hd__buf_1
XB2 s2 VSS VSS VDD VDD SEG2 sky130_fd_sc_hd__buf_1
XB3 s3 VSS VSS VDD VDD SEG3 sky130_fd_sc_hd__buf_1
XB4 s4 VSS VSS VDD VDD SEG4 sky130_fd_sc_hd__buf_1
XB5 s5 VSS VSS VDD VDD SEG5 sky130_fd_sc_hd__buf_1
XBP sp VSS VSS VDD VDD PSM sky130_fd_sc_hd__buf_1
XBC0 c0 VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
XBC1 c1 VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
XBC2 c2 VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
XBW w VSS VSS VDD VDD WEND sky130_fd_sc_hd__buf_1
.ends golds_ctrl_rtl

.subckt golds_top_rtl VIN GND VOUT EN CLK VREF
XCORE VIN GND VOUT EN CLK VREF dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 golds_core
XCTRL VOUT GND dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 psm code0 code1 code2 wend golds_ctrl_rtl
.ends golds_top_rtl
