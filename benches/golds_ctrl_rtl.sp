.subckt golds_ctrl_rtl VDD VSS CLK RST_N FIRE LOW SEG1 SEG2 SEG3 SEG4 SEG5 PSM CODE0 CODE1 CODE2 WEND
* the controller's RTL through d_cosim, for the dynamics benches
* the bridges switch at half of VOUT and drive through 2 kohm, about a small cell's output

* INPUT BRIDGE
AIN [CLK RST_N FIRE LOW] [dclk drst dfire dlow] golds_ctrl_in
.model golds_ctrl_in adc_bridge in_low=0.55 in_high=0.65 rise_delay=50p fall_delay=50p

* RTL
ACTRL [dclk drst dfire dlow] [ds1 ds2 ds3 ds4 ds5 dpsm dc0 dc1 dc2 dwend] golds_ctrl_sim
.model golds_ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/golds_ctrl.vvp"] delay=300p

* OUTPUT BRIDGE
AOUT [ds1 ds2 ds3 ds4 ds5 dpsm dc0 dc1 dc2 dwend] [s1 s2 s3 s4 s5 sp c0 c1 c2 w] golds_ctrl_out
.model golds_ctrl_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=200p t_fall=200p
RS1 s1 SEG1 2k
RS2 s2 SEG2 2k
RS3 s3 SEG3 2k
RS4 s4 SEG4 2k
RS5 s5 SEG5 2k
RPS sp PSM 2k
RC0 c0 CODE0 2k
RC1 c1 CODE1 2k
RC2 c2 CODE2 2k
RW w WEND 2k
.ends golds_ctrl_rtl

.subckt golds_top_rtl VIN GND VOUT EN CLK VREF
XCORE VIN GND VOUT EN CLK VREF dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 golds_core
XCTRL VOUT GND dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 psm code0 code1 code2 wend golds_ctrl_rtl
.ends golds_top_rtl
