# figures that the model bench compares between the model's waveform and the transistors'
# both waveforms carry the whole-macro columns of frames::pin_roles plus troa tror read cki

source [file join [file dirname [info script]] frames.tcl]

namespace eval model {}

# the first locked 240/50 frame: CKO, its code and trim, the replica's discharge time (TROR
# rise less CKI rise, in the frame's first cycle), READ to TROA, and the lock time
proc model::figures {data} {
    set found [frames::analyse $data [frames::pin_roles 1]]
    set frame [frames::pick $found 240e-9 50e-9]
    set t [wave::column $data time]
    set half [frames::half_vdd $data vdd_pin]
    set start [dict get $frame start]
    set end [dict get $frame end]
    set trip [model::after $t $data $half cki tror $start $end]
    set troa [model::after $t $data $half read troa $start $end]
    return [dict create cko_ns [expr {[dict get $frame cko] * 1e9}] code [dict get $frame code] \
        trim [dict get $frame trim] replica_trip_ns [expr {$trip * 1e9}] \
        read_troa_ns [expr {$troa * 1e9}] \
        lock_cycles [frames::lock_cycles $data rst_n_pin lock_pin vdd_pin]]
}

# from the first rise of column from inside [start, end] to the first rise of column to after it
proc model::after {t data half from to start end} {
    set first [lindex [wave::between [wave::crossings $t [wave::column $data $from] $half rise] $start $end] 0]
    if {$first eq ""} {
        error "$from does not rise between [model::us $start] and [model::us $end] us"
    }
    set next [lindex [wave::between [wave::crossings $t [wave::column $data $to] $half rise] $first $end] 0]
    if {$next eq ""} {
        error "$to does not rise after $from at [model::us $first] us inside its frame"
    }
    return [expr {$next - $first}]
}

proc model::us {x} {
    return [format %.3f [expr {$x * 1e6}]]
}

# calibration cycles from the supply step's start until the loop is back in its window: lines
# "time_ns vdd temp phase code trim lock trip_ns cko_ns", one a decision. The loop is back at the
# first decision after the step from which every decision reads 10 with LOCK high up to the last
# line; the figure counts cycles of 500 ns from the step to that decision. A loop that never leaves
# the window gives 0; one that is not back with at least min_after decisions left is an error
proc model::relock {lines step_ns {min_after 10}} {
    set decisions {}
    foreach line $lines {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 9} {
            error "cycle line '$line': [llength $fields] fields, not 9"
        }
        lassign $fields time vdd temp phase code trim lock trip cko
        foreach value [list $time $vdd $temp $trip $cko] {
            if {![string is double -strict $value]} {
                error "cycle line '$line': '$value' is not a number"
            }
        }
        if {$phase ni {00 01 10 11} || ![string is integer -strict $lock]} {
            error "cycle line '$line': bad phase or lock"
        }
        lappend decisions [list $time [expr {$phase eq "10" && $lock == 1}]]
    }
    set after [lmap d $decisions {expr {[lindex $d 0] > $step_ns ? $d : [continue]}}]
    if {[llength $after] < $min_after} {
        error "only [llength $after] decisions after the step at $step_ns ns"
    }
    set back ""
    set left 0
    foreach d $after {
        if {[lindex $d 1]} {
            if {$back eq ""} {
                set back [lindex $d 0]
                set first $left
            }
        } else {
            set back ""
            set left 0
        }
        incr left
    }
    if {$back eq ""} {
        error "the loop is out of its window at the last decision"
    }
    if {[llength $after] - $first < $min_after} {
        error "the loop is back only [expr {[llength $after] - $first}] decisions before the end"
    }
    if {[lindex $after 0 0] == $back} {
        return 0.0
    }
    return [expr {($back - $step_ns) / 500.0}]
}

# every calibration cycle from CKI's rises: {start code trip}, trip the replica's discharge time
# (TROR's first rise after CKI's, before the next CKI rise) in seconds, or -1 where it did not trip
proc model::cycles {data} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data vdd_pin]
    set codes {}
    foreach name {code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin} {
        lappend codes [wave::column $data $name]
    }
    set starts [wave::crossings $t [wave::column $data cki] $half rise]
    if {[llength $starts] == 0} {
        error "CKI never rises"
    }
    set trips [wave::crossings $t [wave::column $data tror] $half rise]
    set found {}
    foreach start $starts next [concat [lrange $starts 1 end] [list [lindex $t end]]] {
        set trip [lindex [wave::between $trips $start $next] 0]
        lappend found [list $start [frames::word $t $codes $half $start] \
            [expr {$trip eq "" ? -1 : $trip - $start}]]
    }
    return $found
}

# the cycles of two runs side by side, matched by start within 5 ns, from the time from on:
# {start code_a code_b trip_a trip_b}; a cycle of a with no partner in b is an error
proc model::pair {a b from} {
    set found {}
    foreach ca $a {
        lassign $ca start code trip
        if {$start < $from} {
            continue
        }
        set match ""
        foreach cb $b {
            if {abs([lindex $cb 0] - $start) < 5e-9} {
                set match $cb
                break
            }
        }
        if {$match eq ""} {
            error "no cycle of the other run starts within 5 ns of [model::us $start] us"
        }
        lappend found [list $start $code [lindex $match 1] $trip [lindex $match 2]]
    }
    return $found
}

# "key = number" pairs from the lines of a log that start with prefix
proc model::pairs {log prefix} {
    set found {}
    foreach line [split $log "\n"] {
        if {![string match "$prefix*" $line]} {
            continue
        }
        set body [string range $line [string length $prefix] end]
        set row {}
        foreach {all key value} [regexp -all -inline {(\w+) = (\S+)} $body] {
            if {![string is double -strict $value]} {
                error "'$line': $key is not a number"
            }
            dict set row $key $value
        }
        lappend found $row
    }
    return $found
}

proc model::one {log prefix} {
    set rows [model::pairs $log $prefix]
    if {[llength $rows] != 1} {
        error "[llength $rows] lines '$prefix' in a block run's log, not one"
    }
    return [lindex $rows 0]
}

# first-order lag of a ramp of duration ramp from 0 to 1 starting at 0: its value at time s
proc model::lagged_ramp {tau ramp s} {
    if {$s <= $ramp} {
        return [expr {($s - $tau + $tau * exp(-$s / $tau)) / $ramp}]
    }
    set end [expr {($ramp - $tau + $tau * exp(-$ramp / $tau)) / $ramp}]
    return [expr {1.0 + ($end - 1.0) * exp(-($s - $ramp) / $tau)}]
}

# the time constant whose lagged ramp reaches one half at s, by bisection
proc model::lag_from_half {ramp s} {
    if {$s <= 0.5 * $ramp} {
        error "the response's half point leads the ramp's"
    }
    set low 1e-12
    set high [expr {20.0 * $ramp}]
    for {set k 0} {$k < 100} {incr k} {
        set tau [expr {sqrt($low * $high)}]
        if {[model::lagged_ramp $tau $ramp $s] > 0.5} {
            set low $tau
        } else {
            set high $tau
        }
    }
    return $tau
}
