# time-domain noise estimates from the noise bench's spectra
# usage: tclsh benches/noise_post.tcl [folder], default $SIGNOFF_DIR; SIGNOFF_VDD gives the supply

source [file join [file dirname [info script]] measure.tcl]

namespace eval noise {
    # locked full-scale discharge time: 20 CKS periods
    variable full_scale 400e-9
}

# integral of a one-sided density s over f by the trapezoid rule
proc noise::total {f s} {
    if {[llength $f] < 2 || [llength $f] != [llength $s]} {
        error "a spectrum needs two or more points and one value a frequency"
    }
    set sum 0.0
    foreach f0 [lrange $f 0 end-1] f1 [lrange $f 1 end] s0 [lrange $s 0 end-1] s1 [lrange $s 1 end] {
        if {$f1 <= $f0} {
            error "frequencies do not rise at $f1"
        }
        set sum [expr {$sum + 0.5 * ($s0 + $s1) * ($f1 - $f0)}]
    }
    return $sum
}

# variance of the charge that a current of density s (A^2/Hz) delivers in a window of length t:
# the window's transfer is sin(pi f t) / (pi f)
proc noise::charge_variance {f s t} {
    set weighted {}
    foreach x $f y $s {
        set a [expr {acos(-1) * $x}]
        lappend weighted [expr {$y * pow(sin($a * $t) / $a, 2)}]
    }
    return [noise::total $f $weighted]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch {
        set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]
        set vdd $env(SIGNOFF_VDD)
        set log [file join $folder run.log]
        if {![file readable $log]} {
            error "no run log in $folder"
        }
        set fh [open $log r]
        set text [read $fh]
        close $fh
        if {![regexp {discharge_ua = (\S+)} $text -> current] || ![string is double -strict $current]
                || $current <= 0} {
            error "the run printed no discharge current"
        }

        set spectrum [wave::read [file join $folder noise_current.dat] frequency]
        set variance [noise::charge_variance [wave::column $spectrum frequency] \
            [wave::column $spectrum si] $noise::full_scale]
        set current_jitter [expr {sqrt($variance) / ($current * 1e-6)}]

        set comparator [wave::read [file join $folder noise_comparator.dat] frequency]
        set gain [lindex [wave::column $comparator gain] 0]
        if {$gain <= 0} {
            error "comparator gain $gain"
        }
        set input [expr {sqrt([noise::total [wave::column $comparator frequency] \
            [wave::column $comparator sout]]) / $gain}]
        set slope [expr {0.5 * $vdd / $noise::full_scale}]
        set comparator_jitter [expr {$input / $slope}]
        set register [expr {hypot($current_jitter, $comparator_jitter)}]
    } message]} {
        puts stderr "noise: $message"
        exit 1
    }
    puts [format "current_jitter_ns = %.4f" [expr {$current_jitter * 1e9}]]
    puts [format "comparator_input_mv = %.4f" [expr {$input * 1e3}]]
    puts [format "comparator_jitter_ns = %.4f" [expr {$comparator_jitter * 1e9}]]
    puts [format "register_jitter_ns = %.4f" [expr {$register * 1e9}]]
    # a and b are independent
    puts [format "cko_jitter_ns = %.4f" [expr {sqrt(2.0) * $register * 1e9}]]
}
