# ==============================================================================
# sta.tcl -- one Liberty corner of the routed register
# ==============================================================================
# ---- design ------------------------------------------------------------------
read_liberty  $::env(SN_LIB)
read_db       $::env(SN_ODB)
read_sdc      $::env(SN_SDC)
set_propagated_clock [all_clocks]
# routed parasitics (OpenRCX)
read_spef     $::env(SN_SPEF)

# ---- derate ------------------------------------------------------------------
# 5%, cells and nets
set_timing_derate -cell_delay -net_delay -late  1.05
set_timing_derate -cell_delay -net_delay -early 0.95

# ---- checks ------------------------------------------------------------------
# constraints' holes
puts "sn_check begin"
check_setup -verbose
puts "sn_check end"

# drivers without parasitics
report_parasitic_annotation -report_unannotated
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    # outputs with no net (dummy loads)
    if {[$iterm isOutputSignal] && [$iterm getNet] eq "NULL"} {
      puts "sn_open [$inst getName]/[[$iterm getMTerm] getName]"
    }
  }
}

# ---- paths -------------------------------------------------------------------
# setup and recovery, hold and removal
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap}
# the clear race, expanded
report_checks -path_delay min -from [get_ports csb] -to [get_clocks csb] -digits 4 \
  -format full_clock_expanded

# ---- figures -----------------------------------------------------------------
puts "sn_period [get_property [get_clocks sclk] period]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
