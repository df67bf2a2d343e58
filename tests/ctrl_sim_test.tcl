# known-answer tests of the controller benches' runner (benches/ctrl_bench_run.tcl)
# run: tclsh tests/ctrl_sim_test.tcl (from the project's root)

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches ctrl_bench_run.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

proc log {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

check "failures" {ctrl_sim::count [log ctrl_log_ok.log] failures} 3
check "checks" {ctrl_sim::count [log ctrl_log_ok.log] checks} 120
fails "failures printed twice" {ctrl_sim::count [log ctrl_log_twice.log] failures} "2 'failures' lines *"
fails "failures garbled" {ctrl_sim::count [log ctrl_log_garbled.log] failures} "unparsed failures: three"
fails "no failures line" {ctrl_sim::count [log ctrl_log_nofailures.log] failures} "0 'failures' lines *"

set env(SIGNOFF_DIR) [file join [pwd] build ctrl_sim_test]
fails "a bench that does not compile" {ctrl_sim::run broken broken [list [file join $cases ctrl_broken.sv]]} "iverilog: *"
fails "a bench that ran no check" {ctrl_sim::run silent silent [list [file join $cases ctrl_silent.sv]]} "no check ran"
fails "a missing source" {ctrl_sim::run none none [list [file join $cases none.sv]]} "iverilog: *"

# the plant bench with masters that never trip: it must end on its time limit with a failure
set copy [file join $env(SIGNOFF_DIR) hang]
file delete -force $copy
file mkdir [file join $copy benches]
file copy benches/ctrl_bench.sv [file join $copy benches ctrl_bench.sv]
exec patch -s -d $copy -p1 < [file join $cases ctrl_bench_hang.patch]
set hang [ctrl_sim::run hang ctrl_bench [list [file join $copy benches ctrl_bench.sv] rtl/kt_ctrl.sv] {} \
    [list WAIT_CYCLES [ctrl_sim::wait_cycles]]]
check "a plant bench that hangs counts a failure" {expr {[dict get $hang failures] >= 1}} 1
check "a plant bench that hangs says so" {string match "*did not finish in 8 ms*" [dict get $hang log]} 1
unset env(SIGNOFF_DIR)
file delete -force [file join [pwd] build ctrl_sim_test]

# ctrl_bench.tcl as signoff runs it: exit status, whether a failures line came out, and whether
# the output names the cause
proc bench_run {cause} {
    set status [catch {exec -ignorestderr tclsh benches/ctrl_bench.tcl 2>@1} output]
    return [list $status [regexp -line {^failures = } $output] [string match *$cause* $output]]
}

set work [file join [pwd] build ctrl_sim_test]
file delete -force $work
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
    unset -nocomplain env($name)
}
check "bench outside signoff" {bench_run "SIGNOFF_DIR is not set"} {1 0 1}
set env(SIGNOFF_DIR) [file join $work spec ctrl_bench tt]
file mkdir $env(SIGNOFF_DIR)
check "bench with no corner" {bench_run "SIGNOFF_CORNER is not set"} {1 0 1}
# a block run whose header is missing: ngspice reports an error
file mkdir [file join $work spice]
close [open [file join $work spice .spiceinit] w]
array set env [list SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 1.8 \
    SIGNOFF_HEADER [file join $cases none.spice] SIGNOFF_NETLIST [file join $cases none.spice]]
check "bench whose block run fails" {bench_run "blocks: ngspice failed"} {1 0 1}
foreach name {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_HEADER SIGNOFF_NETLIST} {
    unset env($name)
}
file delete -force $work

puts "ctrl_sim: $passed passed, $failed failed"
exit [expr {$failed > 0}]
