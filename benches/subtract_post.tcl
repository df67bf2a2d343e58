# figures of the subtract bench from the waveform its deck wrote
# usage: tclsh benches/subtract_post.tcl [waveform [power report]], default $SIGNOFF_DIR/subtract.dat
# and build/flow/kt_ctrl_power.rpt

source [file join [file dirname [info script]] frames.tcl]
source [file join [file dirname [info script]] ctrl_flow_report.tcl]

set roles [frames::pin_roles 1]

# the controller's current at tt from the flow's power report (make flow): d_cosim draws nothing
# from VDD, so idd_ua is the transistors' mean plus this; no report, no figures
proc controller_ua {argv} {
    if {[llength $argv] > 1} {
        return [flow_report::current_ua [lindex $argv 1]]
    }
    return [flow_report::current_ua [file join [file dirname [info script]] .. build flow kt_ctrl_power.rpt]]
}

proc report {frame} {
    puts [format "frame at %.3f us: tCKA %.2f ns, tCKB %.2f ns, CKO %.3f ns in %d pulse(s), code %d, %d code step(s), trim %d, locked %d, swing %.4f V" \
        [expr {[dict get $frame start] * 1e6}] [expr {[dict get $frame wa] * 1e9}] \
        [expr {[dict get $frame wb] * 1e9}] [expr {[dict get $frame cko] * 1e9}] \
        [dict get $frame pulses] [dict get $frame code] [dict get $frame steps] \
        [dict get $frame trim] [dict get $frame locked] [dict get $frame swing]]
}

if {[catch {
    set data [frames::waveform $argv subtract.dat]
    # no figure stands on a latch flip or a double trip
    set flop_delay [frames::check_logic $data [frames::half_vdd $data vdd_pin] [lindex [wave::column $data time] 0]]
    set found [frames::analyse $data $roles]
    foreach frame $found {
        report $frame
    }
    set lock [frames::lock_cycles $data rst_n_pin lock_pin vdd_pin]
    # a mismatch sample (sample_run 1) may end after the two frames its rows judge; a nominal
    # run needs the 300/0 frame too. A 0/0 frame, which today's deck no longer drives, is
    # reported where a waveform has one
    set sample [expr {[lindex [wave::column $data sample_run] end] > 0.5}]
    set f190 [frames::pick $found 240e-9 50e-9]
    set f10 [frames::pick $found 110e-9 100e-9]
    set measured [list $f190 $f10]
    foreach {name wa wb required} [list f300 300e-9 0.0 [expr {!$sample}] f0 0.0 0.0 0] {
        if {[catch {frames::pick $found $wa $wb} frame]} {
            if {$required} {
                error $frame
            }
            set $name {}
        } else {
            set $name $frame
            lappend measured $frame
        }
    }
    set swings {}
    set steps 0
    foreach frame $measured {
        lappend swings [dict get $frame swing]
        incr steps [dict get $frame steps]
    }
    set swing [wave::largest $swings]
    set t [wave::column $data time]
    set idd [wave::mean $t [wave::column $data idd] [dict get $f190 start] [dict get $f190 end]]
    set controller [controller_ua $argv]

    # threshold hold error from the reset release on, masters and replica
    set release [lindex [wave::crossings $t [wave::column $data rst_n_pin] \
        [expr {0.5 * [lindex [wave::column $data vdd_pin] 0]}] rise] 0]
    if {$release eq ""} {
        error "RST_N never rises"
    }
    set hold [wave::largest [list \
        [frames::hold_error $data prem {vh_a vh_b} vts vdd_pin $release] \
        [frames::hold_error $data prer {vh_r} vts vdd_pin $release]]]
    # the same 2 ns before the sample gate's edge, while both switches still conduct: the driver's
    # settling, apart from the switches' turn-off, which the figure at the edge includes
    set settle [wave::largest [list \
        [frames::hold_error $data prem {vh_a vh_b} vts vdd_pin $release 2e-9] \
        [frames::hold_error $data prer {vh_r} vts vdd_pin $release 2e-9]]]
    # each hold against the tap at the end of the first trial's sample, the first after the
    # release: what a short enable wait leaves (design review S1)
    set first [dict merge [frames::hold_first $data prem {vh_a vh_b} vts vdd_pin $release] \
        [frames::hold_first $data prer {vh_r} vts vdd_pin $release]]
} message]} {
    puts stderr "subtract: $message"
    exit 1
}

puts [format "lock_cycles = %.4f" $lock]
puts [format "cko_190_ns = %.4f" [expr {[dict get $f190 cko] * 1e9}]]
puts [format "cko_10_ns = %.4f" [expr {[dict get $f10 cko] * 1e9}]]
if {$f300 ne {}} {
    puts [format "cko_300_ns = %.4f" [expr {[dict get $f300 cko] * 1e9}]]
}
puts [format "swing_v = %.4f" $swing]

puts [format "idd_transistor_ua = %.3f" [expr {$idd * 1e6}]]
puts [format "idd_controller_ua = %.3f" $controller]
puts [format "idd_ua = %.3f" [expr {$idd * 1e6 + $controller}]]

# not judged
if {$f0 ne {}} {
    puts [format "cko_zero_ns = %.4f" [expr {[dict get $f0 cko] * 1e9}]]
}
puts [format "trim_code = %d" [dict get $f190 trim]]
puts [format "flop_delay_worst_ns = %.4f" [expr {$flop_delay * 1e9}]]
puts [format "code_steps = %d" $steps]
puts [format "hold_error_mv = %.4f" [expr {$hold * 1e3}]]
puts [format "hold_settle_mv = %.4f" [expr {$settle * 1e3}]]
foreach {name column} {a vh_a b vh_b r vh_r} {
    puts [format "hold_first_%s_mv = %.4f" $name [expr {[dict get $first $column] * 1e3}]]
}
