# gusmir_ctrl: OpenSTA of the routed netlist at one Liberty corner, from STA_* variables set by flow/flow.sh.

read_liberty $env(STA_LIB)
read_verilog $env(STA_NETLIST)
link_design gusmir_ctrl
read_sdc $env(STA_SDC)
read_spef $env(STA_SPEF)
set_propagated_clock [all_clocks]

# Sign-off derate: 5% early and late, cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation
if {![check_setup -verbose]} { error "constraints incomplete at $env(STA_CORNER)" }
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# Worst slack over setup, recovery and output checks (max), hold, removal (min).
set c $env(STA_CORNER)
foreach {name kind} {setup max hold min} {
  set s [sta::worst_slack_cmd $kind]
  if {abs($s) > 1e6} { error "no constrained $name path at $c" }
  puts [format "%s_slack_ns_%s = %.3f" $name $c [sta::time_sta_ui $s]]
}
# Cells of the routed netlist (taps and fill are physical only, not in it).
puts "cell_count_$c = [llength [get_cells *]]"
