# CKO against tCKA - tCKB from the waveform the sweep deck wrote: one locked frame a case, the
# error of each, and the least-squares line through them
# usage: tclsh benches/sweep_post.tcl [waveform], default $SIGNOFF_DIR/sweep.dat

source [file join [file dirname [info script]] frames.tcl]

set roles [frames::pin_roles 0]

if {[catch {
    set data [frames::waveform $argv sweep.dat]
    # no figure stands on a latch flip or a double trip
    set flop_delay [frames::check_logic $data [frames::half_vdd $data vdd_pin] [lindex [wave::column $data time] 0]]
    set found [frames::analyse $data $roles]
    set xs {}
    set ys {}
    set errors {}
    for {set k 0} {$k <= 12} {incr k} {
        set frame [frames::pick $found [expr {(150 + 12.5 * $k) * 1e-9}] [expr {(150 - 12.5 * $k) * 1e-9}]]
        set x [expr {[dict get $frame wa] - [dict get $frame wb]}]
        set y [dict get $frame cko]
        lappend xs $x
        lappend ys $y
        lappend errors [expr {$y - $x}]
        puts [format "sweep: tCKA %.2f ns, tCKB %.2f ns, difference %.2f ns, CKO %.3f ns, error %+.3f ns, code %d, %d code step(s)" \
            [expr {[dict get $frame wa] * 1e9}] [expr {[dict get $frame wb] * 1e9}] [expr {$x * 1e9}] \
            [expr {$y * 1e9}] [expr {($y - $x) * 1e9}] [dict get $frame code] [dict get $frame steps]]
    }
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $n}]
    set my [expr {$sy / $n}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    set gain [expr {$sxy / $sxx}]
    set offset [expr {$my - $gain * $mx}]
    set worst [lindex $errors 0]
    foreach e $errors {
        if {abs($e) > abs($worst)} {
            set worst $e
        }
    }
} message]} {
    puts stderr "sweep: $message"
    exit 1
}

# the error farthest from zero keeps its sign
puts [format "cko_error_worst_ns = %.4f" [expr {$worst * 1e9}]]
puts [format "gain = %.5f" $gain]
puts [format "offset_ns = %.4f" [expr {$offset * 1e9}]]
puts [format "flop_delay_worst_ns = %.4f" [expr {$flop_delay * 1e9}]]
