# ============================================================================
# report.tcl                    Slack of the routed block at one corner
# ============================================================================

read_liberty $env(LIB)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef

# Derates
set derate $env(DERATE)
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]

# Paths for the log
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# Figures
# An unconstrained design reports an infinite slack, which must not pass.
foreach {name kind} {setup max hold min} {
  set slack [sta::worst_slack -$kind]
  if { abs($slack) > 1e6 } { error "no constrained $kind path" }
  puts [format "FIGURE %s %.3f" $name $slack]
}
puts [format "FIGURE period %.3f" [get_property [get_clocks clk] period]]
puts [format "FIGURE derate %g" [expr {100.0 * $derate}]]
check_antennas
