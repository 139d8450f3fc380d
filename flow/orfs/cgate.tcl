# CLOCK GATE CELL
# read_slang gives each golds_cgate instance a module of its own, so every one
# of them is retyped to the cell module and then removed.
read_verilog -overwrite $::env(GOLDS_CGATE_CELL)

set gates [tee -q -s result.string select -list-mod golds_cgate$*]
if { [llength $gates] == 0 } {
  error "no golds_cgate module to map"
}
foreach gate $gates {
  chtype -map $gate golds_cgate_cell $::env(DESIGN_NAME)
  delete $gate
}

hierarchy -check -top $::env(DESIGN_NAME)
