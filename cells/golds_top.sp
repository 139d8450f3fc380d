.subckt golds_top VIN GND VOUT EN CLK VREF
XCORE VIN GND VOUT EN CLK VREF dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 golds_core
XCTRL VOUT GND dclk drst dfire dlow seg1 seg2 seg3 seg4 seg5 psm code0 code1 code2 wend golds_ctrl
.ends golds_top
