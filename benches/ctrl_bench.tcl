# the controller's self-checking benches in Icarus, around rtl/kt_ctrl.sv: inside the real-number
# model (benches/ctrl_bench_model.sv, parameters from this run's own block runs through
# benches/model.tcl ctrl) and inside the fast behavioural plant (benches/ctrl_bench.sv); their
# failures are summed
# usage (from the project's root, under signoff): tclsh benches/ctrl_bench.tcl

source [file join [file dirname [info script]] ctrl_bench_run.tcl]

proc bench_error {message} {
    puts stderr "ctrl_bench: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    bench_error "SIGNOFF_DIR is not set: the bench's block runs need signoff (make ctrl_bench)"
}
set params [file join $env(SIGNOFF_DIR) model.params]
file delete -force $params

# the model's parameters from block runs at signoff's corner
if {[catch {exec -ignorestderr tclsh [file join [file dirname [info script]] model.tcl] ctrl 2>@1} message]} {
    bench_error "block runs: $message"
}
puts $message
if {![file exists $params]} {
    bench_error "the block runs wrote no $params"
}

set sources {}
foreach name {kt_params kt_bias_m kt_dac_m kt_mirror_m kt_reg_m kt_pd_m kt_macro_m} {
    lappend sources model/$name.sv
}
lappend sources rtl/kt_ctrl.sv benches/ctrl_bench_model.sv
set plusargs [list +kt_params=[file normalize $params]]

if {[catch {ctrl_sim::wait_cycles} wait_cycles]} {
    bench_error $wait_cycles
}

# name, top, sources, plusargs, parameters, figures not judged
set benches [list \
    model ctrl_bench_model $sources $plusargs [list WAIT_CYCLES $wait_cycles] \
        {model_worst_lock_cycles model_worst_trim_error_steps model_restarts_at_saturation} \
    plant ctrl_bench {benches/ctrl_bench.sv rtl/kt_ctrl.sv} {} [list WAIT_CYCLES $wait_cycles] \
        {worst_lock_cycles worst_trim_error_steps latest_first_frame_cycle restarts_at_saturation
         frame_code_steps}]

set failures 0
foreach {plant top files args parameters figures} $benches {
    if {[catch {ctrl_sim::run $top $top $files $args $parameters} result]} {
        bench_error "$top: $result"
    }
    set log [dict get $result log]
    set shown 0
    foreach line [split $log \n] {
        if {[string match "FAIL*" $line] && [incr shown] <= 40} {
            puts "$top: $line"
        }
    }
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            bench_error "no $name in the log of $top"
        }
        puts "$name = $value"
    }
    puts [format "%s_checks = %d" $plant [dict get $result checks]]
    puts [format "%s_failures = %d" $plant [dict get $result failures]]
    incr failures [dict get $result failures]
}
puts [format "failures = %d" $failures]
