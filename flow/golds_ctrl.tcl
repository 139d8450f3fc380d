yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set build $::env(BUILD)

# ELABORATE
read_liberty -lib $liberty
read_slang rtl/golds_cgate.sv rtl/golds_ctrl.sv --top golds_ctrl
hierarchy -check -top golds_ctrl

# MAP
# The lpflow cells are power-gating specials and the _0 sizes are weak, so
# neither is used in a netlist that sits on the converter output.
synth -top golds_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *_0
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# code[2] is seg[4], and a SPICE subcircuit cannot join two ports, so the
# alias gets a buffer of its own
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert

# REPORT AND WRITE
tee -o $build/golds_ctrl.stat stat -liberty $liberty
write_json $build/golds_ctrl.json
