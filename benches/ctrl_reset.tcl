# the controller's reset in Icarus: benches/ctrl_reset.sv around rtl/kt_ctrl.sv
# usage: tclsh benches/ctrl_reset.tcl (from the project's root)

source [file join [file dirname [info script]] ctrl_bench_run.tcl]

if {[catch {ctrl_sim::run ctrl_reset ctrl_reset {benches/ctrl_reset.sv rtl/kt_ctrl.sv} {} \
        [list WAIT_CYCLES [ctrl_sim::wait_cycles]]} result]} {
    puts stderr "ctrl_reset: $result"
    exit 1
}
foreach line [split [dict get $result log] \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
puts [format "checks = %d" [dict get $result checks]]
puts [format "failures = %d" [dict get $result failures]]
