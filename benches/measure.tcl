# waveform measurements for the whole-macro benches
# reads ngspice wrdata output written with wr_singlescale and wr_vecnames

namespace eval wave {}

# scale: the name of the first column, which must rise (time, or frequency for a spectrum)
proc wave::read {path {scale time}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set fh [open $path r]
    set text [::read $fh]
    close $fh
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "$path holds no waveform"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2 || [lindex $names 0] ne $scale} {
        error "$path: first line is not a header starting with $scale"
    }
    foreach name $names {
        set columns($name) {}
    }
    set previous -Inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $row: [llength $fields] fields, header has $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "$path line $row: '$value' is not a number"
            }
            lappend columns($name) $value
        }
        set now [lindex $fields 0]
        if {$now < $previous} {
            error "$path line $row: $scale runs backwards"
        }
        set previous $now
    }
    return [array get columns]
}

proc wave::column {data name} {
    if {![dict exists $data $name]} {
        error "waveform has no column $name"
    }
    return [dict get $data $name]
}

# times where v crosses the threshold (a number or a list, one a point)
# dir is rise or fall; linear interpolation between points
proc wave::crossings {t v threshold dir} {
    if {[llength $t] != [llength $v]} {
        error "time and value lists differ in length"
    }
    set levels $threshold
    if {[llength $threshold] == 1} {
        set levels [lrepeat [llength $t] $threshold]
    }
    set found {}
    set t0 [lindex $t 0]
    set d0 [expr {[lindex $v 0] - [lindex $levels 0]}]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] level [lrange $levels 1 end] {
        set d1 [expr {$v1 - $level}]
        set up [expr {$d0 < 0 && $d1 >= 0}]
        set down [expr {$d0 >= 0 && $d1 < 0}]
        if {($dir eq "rise" && $up) || ($dir eq "fall" && $down)} {
            lappend found [expr {$t0 + ($t1 - $t0) * (0.0 - $d0) / ($d1 - $d0)}]
        }
        set t0 $t1
        set d0 $d1
    }
    return $found
}

proc wave::between {times from to} {
    set inside {}
    foreach x $times {
        if {$x >= $from && $x < $to} {
            lappend inside $x
        }
    }
    return $inside
}

# value at time x, interpolated
proc wave::at {t v x} {
    set n [llength $t]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} {
        error "time $x is outside the waveform"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    set ta [lindex $t $lo]
    set tb [lindex $t $hi]
    set va [lindex $v $lo]
    if {$tb == $ta} {
        return $va
    }
    return [expr {$va + ([lindex $v $hi] - $va) * ($x - $ta) / ($tb - $ta)}]
}

# pulses {start end} that rise inside the window; one still high at its end is an error
proc wave::pulses {t v threshold from to} {
    set rises [wave::between [wave::crossings $t $v $threshold rise] $from $to]
    set falls [wave::crossings $t $v $threshold fall]
    set found {}
    foreach start $rises {
        set end ""
        foreach x $falls {
            if {$x > $start} {
                set end $x
                break
            }
        }
        if {$end eq "" || $end > $to} {
            error "pulse rising at $start does not end before $to"
        }
        lappend found [list $start $end]
    }
    return $found
}

# time average by the trapezoid rule over the window
proc wave::mean {t v from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    set sum 0.0
    set tp $from
    set vp [wave::at $t $v $from]
    foreach x $t y $v {
        if {$x <= $from} {
            continue
        }
        if {$x >= $to} {
            break
        }
        set sum [expr {$sum + 0.5 * ($y + $vp) * ($x - $tp)}]
        set tp $x
        set vp $y
    }
    set ve [wave::at $t $v $to]
    set sum [expr {$sum + 0.5 * ($ve + $vp) * ($to - $tp)}]
    return [expr {$sum / ($to - $from)}]
}

# lowest and highest value over the window, end points included
proc wave::extremes {t v from to} {
    set low [wave::at $t $v $from]
    set high $low
    foreach x $t y $v {
        if {$x > $from && $x < $to} {
            if {$y < $low} {set low $y}
            if {$y > $high} {set high $y}
        }
    }
    set end [wave::at $t $v $to]
    if {$end < $low} {set low $end}
    if {$end > $high} {set high $end}
    return [list $low $high]
}

# largest of a list of numbers; an empty list is an error
proc wave::largest {values} {
    if {[llength $values] == 0} {
        error "nothing to take the largest of"
    }
    set best [lindex $values 0]
    foreach x $values {
        if {$x > $best} {
            set best $x
        }
    }
    return $best
}
