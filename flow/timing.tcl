# paths count from the run folder
set results results/ihp-sg13g2/osc_check/base
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc osc_check.sdc
set_propagated_clock [all_clocks]

# the flow's own extraction of the routed block at both corners
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set report [open timing.rpt w]
foreach corner {slow fast} {
    puts $report "setup_slack_ns $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $report "hold_slack_ns $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
puts $report "antenna_nets [check_antennas -report_file antennas.rpt]"
close $report

report_checks -scenes slow -path_delay max -format full_clock_expanded > paths_slow_setup.rpt
report_checks -scenes fast -path_delay min -format full_clock_expanded > paths_fast_hold.rpt
check_setup -verbose > check_setup.rpt
