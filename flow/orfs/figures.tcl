set results $::env(GOLDS_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

proc count_unrouted {} {
  set count 0
  foreach net [[ord::get_db_block] getNets] {
    if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
      continue
    }
    set terminals [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $terminals > 1 && [$net getWire] eq "NULL" } {
      puts "unrouted net [$net getName]"
      incr count
    }
  }
  return $count
}

switch $::env(GOLDS_FIGURE) {
  violations {
    read_db $results/6_final.odb
    puts "golds antenna_nets = [check_antennas -verbose]"
    puts "golds unrouted_nets = [count_unrouted]"
  }

  slack {
    # ONE CORNER
    read_liberty $lib_dir/sky130_fd_sc_hd__$::env(GOLDS_CORNER).lib
    read_db $results/6_final.odb
    read_sdc $::env(GOLDS_ROOT)/flow/orfs/constraint.sdc
    set_propagated_clock [all_clocks]
    set_timing_derate -early 0.95
    set_timing_derate -late 1.05

    # PARASITICS
    # OpenRCX extraction of the routed design, written by the flow's final step.
    read_spef $results/6_final.spef
    report_parasitic_annotation -report_unannotated

    # CHECKS
    # An unclocked register or an unconstrained endpoint would leave a path
    # out of the worst slack, so either stops the run.
    if { ![check_setup -verbose] } {
      error "check_setup found an untimed or unconstrained point"
    }

    # SLACK
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
    set setup [sta::worst_slack -max]
    set hold [sta::worst_slack -min]
    if { abs($setup) > 1e6 || abs($hold) > 1e6 } {
      error "no constrained path: setup $setup, hold $hold"
    }
    puts [format "golds setup = %.4f" $setup]
    puts [format "golds hold = %.4f" $hold]
  }

  default {
    error "unknown GOLDS_FIGURE $::env(GOLDS_FIGURE)"
  }
}
