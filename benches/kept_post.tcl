# the kept case of design review N1 (tests/cases/subtract_4635ff2.sp, make kept-case): lock cycles
# and the check of its flops and comparators, which decides whether the figure stands
# usage: tclsh benches/kept_post.tcl [waveform], default $SIGNOFF_DIR/subtract.dat

source [file join [file dirname [info script]] frames.tcl]

if {[catch {
    set data [frames::waveform $argv subtract.dat]
    set t [wave::column $data time]
    set lock [frames::lock_cycles $data rst_n_pin lock_pin vdd_pin]
    puts [format "lock cycles before the check: %.4f" $lock]
    set delay [frames::check_logic $data [frames::half_vdd $data vdd_pin] [lindex $t 0]]
} message]} {
    puts stderr "kept case: $message"
    exit 1
}

puts [format "lock_cycles = %.4f" $lock]
puts [format "flop_delay_worst_ns = %.4f" [expr {$delay * 1e9}]]
