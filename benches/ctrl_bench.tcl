# the controller's self-checking bench in Icarus: benches/ctrl_bench.sv around rtl/kt_ctrl.sv
# usage: tclsh benches/ctrl_bench.tcl (from the project's root)

source [file join [file dirname [info script]] ctrl_bench_run.tcl]

if {[catch {ctrl_sim::run ctrl_bench ctrl_bench {benches/ctrl_bench.sv rtl/kt_ctrl.sv}} result]} {
    puts stderr "ctrl_bench: $result"
    exit 1
}
set log [dict get $result log]
set shown 0
foreach line [split $log \n] {
    if {[string match "FAIL *" $line] && [incr shown] <= 40} {
        puts $line
    }
}
# not judged
foreach name {worst_lock_cycles worst_trim_error_steps latest_first_frame_cycle restarts_at_saturation
              frame_code_steps} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        puts stderr "ctrl_bench: no $name in the log"
        exit 1
    }
    puts "$name = $value"
}
puts [format "checks = %d" [dict get $result checks]]
puts [format "failures = %d" [dict get $result failures]]
