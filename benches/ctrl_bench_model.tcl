# the controller's bench inside the real-number model, in Icarus: benches/ctrl_bench_model.sv
# around model/*.sv and rtl/kt_ctrl.sv, with the model's parameters from a file
# usage: tclsh benches/ctrl_bench_model.tcl PARAMS (from the project's root)

source [file join [file dirname [info script]] ctrl_bench_run.tcl]

if {[llength $argv] != 1 || ![file exists [lindex $argv 0]]} {
    puts stderr "ctrl_bench_model: give the model's parameter file"
    exit 1
}
set sources {}
foreach name {kt_params kt_bias_m kt_dac_m kt_mirror_m kt_reg_m kt_pd_m kt_macro_m} {
    lappend sources model/$name.sv
}
lappend sources rtl/kt_ctrl.sv benches/ctrl_bench_model.sv
set params +kt_params=[file normalize [lindex $argv 0]]
if {[catch {ctrl_sim::run ctrl_bench_model ctrl_bench_model $sources [list $params]} result]} {
    puts stderr "ctrl_bench_model: $result"
    exit 1
}
set log [dict get $result log]
set shown 0
foreach line [split $log \n] {
    if {[string match "FAIL*" $line] && [incr shown] <= 40} {
        puts $line
    }
}
# not judged
foreach name {model_worst_lock_cycles model_worst_trim_error_steps model_restarts_at_saturation} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        puts stderr "ctrl_bench_model: no $name in the log"
        exit 1
    }
    puts "$name = $value"
}
puts [format "checks = %d" [dict get $result checks]]
puts [format "failures = %d" [dict get $result failures]]
