# figures of the enable deck (design-review R8): lock after the power-up enable and after EN is
# toggled, and every frame that LOCK sees with CKO within the 240/50 ns row's limits
# usage: tclsh benches/enable_post.tcl [waveform], default $SIGNOFF_DIR/enable.dat

source [file join [file dirname [info script]] frames.tcl]

set roles [frames::pin_roles 1]
set low 182.4e-9
set high 197.6e-9

if {[catch {
    set data [frames::waveform $argv enable.dat]
    set t [wave::column $data time]
    # no figure stands on a latch flip or a double trip, checked once the supply is up
    set flop_delay [frames::check_logic $data [frames::half_final $data vdd_pin] [frames::supply_up $data vdd_pin]]
    set relocks [frames::relocks $data en_pin lock_pin vdd_pin]
    if {[llength $relocks] != 2} {
        error "EN rises [llength $relocks] times, twice expected"
    }
    set en_rises [wave::crossings $t [wave::column $data en_pin] [frames::half_final $data vdd_pin] rise]
    set locked {}
    set outside 0
    set worst 0.0
    set per_run {0 0}
    foreach frame [frames::analyse $data $roles] {
        if {![dict get $frame locked]} {
            continue
        }
        if {abs([dict get $frame wa] - 240e-9) > 3e-9 || abs([dict get $frame wb] - 50e-9) > 3e-9} {
            error [format "locked frame at %.3f us without 240/50 ns inputs" [expr {[dict get $frame start] * 1e6}]]
        }
        set cko [dict get $frame cko]
        puts [format "locked frame at %.3f us: CKO %.3f ns, code %d, trim %d" \
            [expr {[dict get $frame start] * 1e6}] [expr {$cko * 1e9}] [dict get $frame code] [dict get $frame trim]]
        if {$cko < $low || $cko > $high} {
            incr outside
        }
        if {abs($cko - 190e-9) > abs($worst - 190e-9) || $worst == 0.0} {
            set worst $cko
        }
        set run [expr {[dict get $frame start] > [lindex $en_rises 1]}]
        lset per_run $run [expr {[lindex $per_run $run] + 1}]
    }
    if {[lindex $per_run 0] < 2 || [lindex $per_run 1] < 2} {
        error "locked frames: [lindex $per_run 0] after the first enable, [lindex $per_run 1] after the second; two each needed"
    }
} message]} {
    puts stderr "enable: $message"
    exit 1
}

puts [format "lock_cycles_power_up = %.4f" [lindex $relocks 0]]
puts [format "lock_cycles_enable = %.4f" [lindex $relocks 1]]
puts [format "locked_frames = %d" [expr {[lindex $per_run 0] + [lindex $per_run 1]}]]
puts [format "frames_outside_limits = %d" $outside]
puts [format "cko_farthest_ns = %.4f" [expr {$worst * 1e9}]]
puts [format "flop_delay_worst_ns = %.4f" [expr {$flop_delay * 1e9}]]
