# the controller's reset in Icarus around rtl/kt_ctrl.sv: benches/ctrl_reset.sv (EN low with X
# inputs, then the wait and the release) and benches/ctrl_powerup.sv (EN high from power-up with
# every power-up state of the wait counter); their failures are summed
# usage: tclsh benches/ctrl_reset.tcl (from the project's root)

source [file join [file dirname [info script]] ctrl_bench_run.tcl]

if {[catch {ctrl_sim::wait_cycles} wait_cycles]} {
    puts stderr "ctrl_reset: $wait_cycles"
    exit 1
}

# name, top, sources, figures
set benches {
    reset ctrl_reset {benches/ctrl_reset.sv rtl/kt_ctrl.sv} {}
    powerup ctrl_powerup {benches/ctrl_powerup.sv rtl/kt_ctrl.sv} {worst_powerup_lock_cycles}
}

set failures 0
foreach {name top files figures} $benches {
    if {[catch {ctrl_sim::run $top $top $files {} [list WAIT_CYCLES $wait_cycles]} result]} {
        puts stderr "ctrl_reset: $top: $result"
        exit 1
    }
    set log [dict get $result log]
    foreach line [split $log \n] {
        if {[string match "FAIL *" $line]} {
            puts "$top: $line"
        }
    }
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            puts stderr "ctrl_reset: no $figure in the log of $top"
            exit 1
        }
        puts "$figure = $value"
    }
    puts [format "%s_checks = %d" $name [dict get $result checks]]
    puts [format "%s_failures = %d" $name [dict get $result failures]]
    incr failures [dict get $result failures]
}
puts [format "failures = %d" $failures]
