# timing and power of the routed controller, from the stock flow's results
# env: KT_RESULTS (the flow's results folder), KT_VCD (activity of the routed
# netlist), KT_SCOPE (its instance in the vcd), KT_OUT (report folder)

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set results $::env(KT_RESULTS)
set out $::env(KT_OUT)

define_corners slow fast typical
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $::env(KT_ROOT)/flow/kt_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef


set timing [open $out/kt_ctrl_timing.rpt w]
puts $timing "# worst slack of the routed controller, 5% derate (flow/kt_ctrl.sdc), propagated clock, spef from the flow"
foreach corner {slow fast} {
  foreach {kind name} {max setup min hold} {
    set value [sta::worst_slack_scene [sta::find_scene $corner] $kind]
    puts $timing [format "%s %s_slack_ns = %.4f" $corner $name [expr {$value * 1e9}]]
  }
}
# an endpoint with no constraint has no slack to report: counted, and listed in
# kt_ctrl_unconstrained.rpt
check_setup -verbose -unconstrained_endpoints > $out/kt_ctrl_unconstrained.rpt
set channel [open $out/kt_ctrl_unconstrained.rpt r]
set text [read $channel]
close $channel
if {[regexp {There are (\d+) unconstrained endpoints} $text -> unconstrained]} {
} elseif {[string trim $text] eq ""} {
  set unconstrained 0
} else {
  error "unread check_setup report: $text"
}
puts $timing [format "unconstrained_endpoints = %d" $unconstrained]
close $timing
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -group_path_count 3 >> $out/kt_ctrl_paths.rpt
  report_checks -corner $corner -path_delay min -group_path_count 3 >> $out/kt_ctrl_paths.rpt
}

# power at tt from the gate-level activity
read_vcd -scope $::env(KT_SCOPE) $::env(KT_VCD)
report_power -corner typical > $out/kt_ctrl_power_detail.rpt
lassign [sta::design_power [sta::find_scene typical]] internal switching leakage total
set power [open $out/kt_ctrl_power.rpt w]
puts $power "# the routed controller at tt (sky130_fd_sc_hd__tt_025C_1v80, spef from the flow)"
puts $power "# activity: flow/activity_tb.sv, the routed netlist in icarus with the kit's functional cell"
puts $power "# models (zero delay, no glitches), locked, 20 frames of 240/50 ns, no code step"
puts $power [format "internal_w = %.6e" $internal]
puts $power [format "switching_w = %.6e" $switching]
puts $power [format "leakage_w = %.6e" $leakage]
puts $power [format "total_w = %.6e" $total]
puts $power [format "current_ua = %.3f" [expr {$total / 1.8 * 1e6}]]
close $power
