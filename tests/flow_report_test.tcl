# known-answer tests of the flow report readers (benches/ctrl_flow_report.tcl, benches/ctrl_flow.tcl)
# run: tclsh tests/flow_report_test.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches ctrl_flow_report.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

# slack: the worst of slow and fast, in both orders, signs kept
set ok [file join $cases flow_timing_ok.rpt]
set swapped [file join $cases flow_timing_swapped.rpt]
check "setup slack, slow worse" {dict get [flow_report::slack $ok] setup} 0.8737 1e-6
check "hold slack, fast worse and negative" {dict get [flow_report::slack $ok] hold} -0.0747 1e-6
check "setup slack, fast worse and negative" {dict get [flow_report::slack $swapped] setup} -0.8737 1e-6
check "hold slack, slow worse" {dict get [flow_report::slack $swapped] hold} -0.0747 1e-6
fails "slack without the fast hold line" {flow_report::slack [file join $cases flow_timing_missing.rpt]} \
    "no fast hold_slack_ns in *"
fails "slack with a garbled number" {flow_report::slack [file join $cases flow_timing_garbled.rpt]} \
    "unparsed line in *"
fails "slack with 21 unconstrained endpoints" {flow_report::slack [file join $cases flow_timing_unconstrained.rpt]} \
    "21 unconstrained endpoints in *"
fails "slack without the unconstrained count" {flow_report::slack [file join $cases flow_timing_no_count.rpt]} \
    "no unconstrained_endpoints in *"
fails "slack without a report" {flow_report::slack [file join $cases none.rpt]} "no report *"

# power: current at 1.8 V, matching the total
check "controller current" {flow_report::current_ua [file join $cases flow_power_ok.rpt]} 69.175 1e-6
fails "current half the total's" {flow_report::current_ua [file join $cases flow_power_mismatch.rpt]} \
    "current_ua 34.588 does not match *"
fails "power without current_ua" {flow_report::current_ua [file join $cases flow_power_missing.rpt]} \
    "no current_ua in *"
fails "power without a report" {flow_report::current_ua [file join $cases none.rpt]} "no report *"

# route: the router's last count, equal to its drc report's entries, and the last antenna check
set log [file join $cases flow_route_ok.log]
set drc3 [file join $cases flow_route_drc3.rpt]
check "route drc, the last count" {dict get [flow_report::route $log $drc3] drc} 3
check "route antennas, the last check" {dict get [flow_report::route $log $drc3] antenna} 1
fails "route count against an empty drc report" {flow_report::route $log [file join $cases flow_route_clean.rpt]} \
    "* lists 0 violations, * counts 3"
fails "route log without a count" {flow_report::route [file join $cases flow_route_nocount.log] $drc3} \
    "no final violation count in *"
fails "route without a log" {flow_report::route [file join $cases none.log] $drc3} "no route log *"
fails "route without a drc report" {flow_report::route $log [file join $cases none.rpt]} "no drc report *"

# the bench fails on a flow folder with no reports
check "ctrl_flow fails without a flow" {catch {exec tclsh [file join $here .. benches ctrl_flow.tcl] $cases}} 1

puts "flow_report: $passed passed, $failed failed"
exit [expr {$failed > 0}]
