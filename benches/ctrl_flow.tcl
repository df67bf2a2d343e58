# the controller's routed timing and route from the flow built by make flow
# usage: tclsh benches/ctrl_flow.tcl [flow folder], default build/flow

set here [file dirname [file normalize [info script]]]
source [file join $here ctrl_flow_report.tcl]

set flow [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here .. build flow]}]
set base [file join $flow results sky130hd kt_ctrl base]

if {[catch {
    set slack [flow_report::slack [file join $flow kt_ctrl_timing.rpt]]
    set route [flow_report::route [file join $flow logs sky130hd kt_ctrl base 5_2_route.log] \
        [file join $flow reports sky130hd kt_ctrl base 5_route_drc.rpt]]
    set current [flow_report::current_ua [file join $flow kt_ctrl_power.rpt]]
} message]} {
    puts stderr "ctrl_flow: $message"
    exit 1
}

puts [format "setup_slack_ns = %.4f" [dict get $slack setup]]
puts [format "hold_slack_ns = %.4f" [dict get $slack hold]]
puts [format "route_violations = %d" [expr {[dict get $route drc] + [dict get $route antenna]}]]
# not judged
puts [format "route_drc = %d" [dict get $route drc]]
puts [format "antenna_nets = %d" [dict get $route antenna]]
puts [format "controller_current_ua = %.3f" $current]
