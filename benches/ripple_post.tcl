# shift of CKO at 240/50 ns under supply ripple, from the waveform the ripple deck wrote
# usage: tclsh benches/ripple_post.tcl [waveform], default $SIGNOFF_DIR/ripple.dat
# the reference is the first locked frame without ripple; every frame with ripple is measured,
# whatever the code does, since a code step that the ripple causes is part of its effect

source [file join [file dirname [info script]] frames.tcl]

set roles [frames::pin_roles 0]

if {[catch {
    set data [frames::waveform $argv ripple.dat]
    set t [wave::column $data time]
    # no figure stands on a latch flip or a double trip
    set flop_delay [frames::check_logic $data [frames::half_vdd $data vdd_pin] [lindex $t 0]]
    set ripple [wave::column $data ripple]
    set quiet {}
    set shaken {}
    foreach frame [frames::analyse $data $roles] {
        if {abs([dict get $frame wa] - 240e-9) > 3e-9 || abs([dict get $frame wb] - 50e-9) > 3e-9} {
            continue
        }
        lassign [wave::extremes $t $ripple [dict get $frame start] [dict get $frame end]] low high
        set amplitude [expr {$high - $low}]
        puts [format "frame at %.3f us: CKO %.3f ns, ripple %.1f mV peak to peak, code %d, %d code step(s), locked %d" \
            [expr {[dict get $frame start] * 1e6}] [expr {[dict get $frame cko] * 1e9}] \
            [expr {$amplitude * 1e3}] [dict get $frame code] [dict get $frame steps] [dict get $frame locked]]
        if {$amplitude < 1e-3} {
            lappend quiet $frame
        } elseif {$amplitude > 90e-3} {
            lappend shaken $frame
        } else {
            error [format "frame at %.3f us has partial ripple" [expr {[dict get $frame start] * 1e6}]]
        }
    }
    if {[llength $shaken] < 4} {
        error "[llength $shaken] frames with ripple, four phases needed"
    }
    set reference [frames::pick $quiet 240e-9 50e-9]
    set shifts {}
    foreach frame $shaken {
        lappend shifts [expr {abs([dict get $frame cko] - [dict get $reference cko])}]
    }
    set worst [wave::largest $shifts]

    # LOCK must stay high once it has risen
    set half [expr {0.5 * [lindex [wave::column $data vdd_pin] 0]}]
    set lock [wave::column $data lock_pin]
    set first [lindex [wave::crossings $t $lock $half rise] 0]
    if {$first eq ""} {
        error "LOCK never rises"
    }
    set falls [llength [wave::between [wave::crossings $t $lock $half fall] $first [lindex $t end]]]
} message]} {
    puts stderr "ripple: $message"
    exit 1
}

puts [format "cko_clean_ns = %.4f" [expr {[dict get $reference cko] * 1e9}]]
puts [format "cko_shift_ns = %.4f" [expr {$worst * 1e9}]]
puts [format "lock_falls = %d" $falls]
puts [format "flop_delay_worst_ns = %.4f" [expr {$flop_delay * 1e9}]]
