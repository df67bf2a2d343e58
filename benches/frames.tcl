# conversion frames of the whole macro, found from its ARM pin
# a frame runs from 80 ns before ARM rises to 920 ns after; its input widths are the CKA and CKB
# pulses inside ARM, its output the CKO pulses after ARM falls

source [file join [file dirname [info script]] measure.tcl]

namespace eval frames {
    variable period 1e-6
    variable arm_delay 80e-9
}

# the whole-macro decks' column names: pins, code and trim words (least significant first) and
# the registers' capacitors; with_trim 0 leaves the trim word out, for decks that do not write it
proc frames::pin_roles {{with_trim 1}} {
    set roles [dict create vdd vdd_pin arm arm_pin lock lock_pin cka cka_pin ckb ckb_pin cko cko_pin \
        code {code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin} \
        registers {vc_a vc_b vc_r}]
    if {$with_trim} {
        dict set roles trim {trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin trim5_pin}
    }
    return $roles
}

# a post script's waveform: its first argument, else name in the run's folder $SIGNOFF_DIR
proc frames::waveform {argv name} {
    global env
    if {[llength $argv] > 0} {
        return [wave::read [lindex $argv 0]]
    }
    return [wave::read [file join $env(SIGNOFF_DIR) $name]]
}

# half the supply at every time point, the logic threshold of the pins
proc frames::half_vdd {data vdd} {
    return [lmap x [wave::column $data $vdd] {expr {0.5 * $x}}]
}

# half the supply's last value at every time point, for runs whose supply ramps from zero
proc frames::half_final {data vdd} {
    set v [wave::column $data $vdd]
    return [lrepeat [llength $v] [expr {0.5 * [lindex $v end]}]]
}

# roles: vdd arm lock cka ckb cko code (list of pin columns) registers (list of capacitor columns),
# and optionally trim (list of pin columns)
proc frames::analyse {data roles} {
    variable period
    variable arm_delay
    set t [wave::column $data time]
    set half [frames::half_vdd $data [dict get $roles vdd]]
    set arm [wave::column $data [dict get $roles arm]]
    set lock [wave::column $data [dict get $roles lock]]
    set cka [wave::column $data [dict get $roles cka]]
    set ckb [wave::column $data [dict get $roles ckb]]
    set cko [wave::column $data [dict get $roles cko]]
    set codes {}
    foreach name [dict get $roles code] {
        lappend codes [wave::column $data $name]
    }
    set registers {}
    foreach name [dict get $roles registers] {
        lappend registers [wave::column $data $name]
    }
    set t_end [lindex $t end]

    set found {}
    set arm_falls [wave::crossings $t $arm $half fall]
    foreach rise [wave::crossings $t $arm $half rise] {
        set start [expr {$rise - $arm_delay}]
        set end [expr {$start + $period}]
        if {$start < [lindex $t 0] || $end > $t_end} {
            continue
        }
        set fall [lindex [wave::between $arm_falls $rise $end] 0]
        if {$fall eq ""} {
            error "ARM rising at $rise does not fall within its frame"
        }

        set widths {}
        foreach input [list $cka $ckb] {
            set pulses [wave::pulses $t $input $half $rise $fall]
            if {[llength $pulses] > 1} {
                error "frame at $start: more than one input pulse inside ARM"
            }
            set width 0.0
            foreach p $pulses {
                set width [expr {[lindex $p 1] - [lindex $p 0]}]
            }
            lappend widths $width
        }

        set outputs [wave::pulses $t $cko $half $fall $end]
        set width 0.0
        foreach p $outputs {
            set width [expr {$width + [lindex $p 1] - [lindex $p 0]}]
        }

        # a frame is measured once LOCK is high when ARM rises and stays high to the frame's end
        # (LOCK can rise in the frame's first period, before its conversion); code steps inside
        # it are counted and reported, since a tracking step is part of the product's behaviour
        set locked 1
        if {[wave::at $t $lock $rise] < [wave::at $t $half $rise]} {
            set locked 0
        }
        if {[llength [wave::between [wave::crossings $t $lock $half fall] $rise $end]] > 0} {
            set locked 0
        }
        set steps 0
        set code [frames::word $t $codes $half $start]
        foreach pin $codes {
            foreach dir {rise fall} {
                incr steps [llength [wave::between [wave::crossings $t $pin $half $dir] $start $end]]
            }
        }
        set trim ""
        if {[dict exists $roles trim]} {
            set trims {}
            foreach name [dict get $roles trim] {
                lappend trims [wave::column $data $name]
            }
            set trim [frames::word $t $trims $half $start]
        }

        set swings {}
        foreach v $registers {
            lassign [wave::extremes $t $v $start $end] low high
            lappend swings [expr {$high - $low}]
        }

        lappend found [dict create start $start end $end wa [lindex $widths 0] \
            wb [lindex $widths 1] cko $width pulses [llength $outputs] locked $locked \
            steps $steps code $code trim $trim swing [wave::largest $swings]]
    }
    return $found
}

# a binary word from pin columns (least significant first) at time x
proc frames::word {t pins half x} {
    set value 0
    set bit 1
    foreach pin $pins {
        if {[wave::at $t $pin $x] > [wave::at $t $half $x]} {
            incr value $bit
        }
        set bit [expr {$bit * 2}]
    }
    return $value
}

# the first locked frame whose inputs are within tolerance of wa and wb (seconds)
proc frames::pick {found wa wb {tolerance 3e-9}} {
    foreach frame $found {
        if {![dict get $frame locked]} {
            continue
        }
        if {abs([dict get $frame wa] - $wa) <= $tolerance
                && abs([dict get $frame wb] - $wb) <= $tolerance} {
            return $frame
        }
    }
    error [format "no locked frame with tCKA %.0f ns and tCKB %.0f ns" [expr {$wa * 1e9}] [expr {$wb * 1e9}]]
}

# cycles of 500 ns from the first RST_N release to the first LOCK rise after it
proc frames::lock_cycles {data rst lock vdd} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data $vdd]
    set release [lindex [wave::crossings $t [wave::column $data $rst] $half rise] 0]
    if {$release eq ""} {
        error "RST_N never rises"
    }
    set rises [wave::crossings $t [wave::column $data $lock] $half rise]
    set locked [lindex [wave::between $rises $release [lindex $t end]] 0]
    if {$locked eq ""} {
        error "LOCK never rises after the reset release"
    }
    return [expr {($locked - $release) / 500e-9}]
}

# worst |hold - reference| at the end of every sample phase after from: at the falling edge of
# sample (its crossing of half the supply), or before seconds ahead of it
proc frames::hold_error {data sample holds reference vdd from {before 0.0}} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data $vdd]
    set ends [wave::between [wave::crossings $t [wave::column $data $sample] $half fall] $from [lindex $t end]]
    if {[llength $ends] == 0} {
        error "no sample phase of $sample ends after $from"
    }
    set v_ref [wave::column $data $reference]
    set errors {}
    foreach name $holds {
        set v_hold [wave::column $data $name]
        foreach edge $ends {
            set x [expr {$edge - $before}]
            lappend errors [expr {abs([wave::at $t $v_hold $x] - [wave::at $t $v_ref $x])}]
        }
    }
    return [wave::largest $errors]
}

# hold - reference, signed, at the first falling edge of sample after from: a dict from each
# hold's column name to its distance
proc frames::hold_first {data sample holds reference vdd from} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data $vdd]
    set edge [lindex [wave::between [wave::crossings $t [wave::column $data $sample] $half fall] $from [lindex $t end]] 0]
    if {$edge eq ""} {
        error "no sample phase of $sample ends after $from"
    }
    set v_ref [wave::at $t [wave::column $data $reference] $edge]
    set found [dict create]
    foreach name $holds {
        dict set found $name [expr {[wave::at $t [wave::column $data $name] $edge] - $v_ref}]
    }
    return $found
}

# the code and trim words in the middle of every pulse of phase that starts at or after from:
# a list of {code trim} pairs, one a cycle
proc frames::trace {data phase codes trims vdd from} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data $vdd]
    set v [wave::column $data $phase]
    set rises [wave::between [wave::crossings $t $v $half rise] $from [lindex $t end]]
    set falls [wave::crossings $t $v $half fall]
    set code_columns {}
    foreach pin $codes {
        lappend code_columns [wave::column $data $pin]
    }
    set trim_columns {}
    foreach pin $trims {
        lappend trim_columns [wave::column $data $pin]
    }
    set found {}
    foreach rise $rises {
        set fall [lindex [wave::between $falls $rise [lindex $t end]] 0]
        if {$fall eq ""} {
            break
        }
        set x [expr {0.5 * ($rise + $fall)}]
        lappend found [list [frames::word $t $code_columns $half $x] [frames::word $t $trim_columns $half $x]]
    }
    if {[llength $found] == 0} {
        error "no whole pulse of $phase after $from"
    }
    return $found
}

# cycles of 500 ns from every rise of enable to the first LOCK rise after it, one a rise; LOCK must
# rise before the next rise of enable. The threshold is half the supply's last value, since the
# supply may ramp from zero, where half its own value would see noise on a low pin as a rise
proc frames::relocks {data enable lock vdd} {
    set t [wave::column $data time]
    set half [frames::half_final $data $vdd]
    set starts [wave::crossings $t [wave::column $data $enable] $half rise]
    if {[llength $starts] == 0} {
        error "$enable never rises"
    }
    set rises [wave::crossings $t [wave::column $data $lock] $half rise]
    set found {}
    foreach start $starts next [concat [lrange $starts 1 end] [list [lindex $t end]]] {
        set locked [lindex [wave::between $rises $start $next] 0]
        if {$locked eq ""} {
            error [format "LOCK never rises after the rise of $enable at %.3f us" [expr {$start * 1e6}]]
        }
        lappend found [expr {($locked - $start) / 500e-9}]
    }
    return $found
}

# the phase flops, the order flop and the comparators of the whole-macro decks, each with the
# column of its clock (a flop) or its reset (a comparator)
namespace eval frames {
    variable flops {s390 ckn s400 cksb ord troa}
    variable trips {troa prem trob prem tror prer}
    # the kit's clock-to-Q reaches 1.4 ns at ss_cold with slow clock edges
    variable flop_limit 3e-9
}

# every change of q at or after from and after the first rising edge of clock, with the time
# since the last rising edge before it: a list of {change delay} pairs. Before its first edge a
# kit flop (no reset) holds the operating point's guess, which it may drop at the first clock
# activity; that is not a sampled value and is not judged
proc frames::flop_delays {t q clock half from} {
    set edges [wave::crossings $t $clock $half rise]
    if {[llength $edges] == 0} {
        return {}
    }
    set changes [lsort -real [concat [wave::crossings $t $q $half rise] [wave::crossings $t $q $half fall]]]
    set start [expr {max($from, [lindex $edges 0])}]
    set found {}
    foreach change [wave::between $changes $start Inf] {
        set delay Inf
        foreach edge $edges {
            if {$edge > $change} {
                break
            }
            set delay [expr {$change - $edge}]
        }
        lappend found [list $change $delay]
    }
    return $found
}

# the most changes of tro between two edges of reset (rising or falling), counted from from on:
# a list {count from to} for the first stretch with that many
proc frames::trip_count {t tro reset half from} {
    set bounds [lsort -real [concat [wave::crossings $t $reset $half rise] [wave::crossings $t $reset $half fall]]]
    set bounds [concat [list $from] [wave::between $bounds $from Inf] [list [lindex $t end]]]
    set changes [lsort -real [concat [wave::crossings $t $tro $half rise] [wave::crossings $t $tro $half fall]]]
    set worst [list 0 $from [lindex $t end]]
    foreach a [lrange $bounds 0 end-1] b [lrange $bounds 1 end] {
        set n [llength [wave::between $changes $a $b]]
        if {$n > [lindex $worst 0]} {
            set worst [list $n $a $b]
        }
    }
    return $worst
}

# the whole-macro check that no figure rests on a numerical latch flip or a double trip
# (design review N1, N4): S390, S400 and ORD change only within flop_limit after their clock's
# rising edge, and TROA, TROB and TROR change at most once between two edges of their reset.
# half is the threshold list (frames::half_vdd or frames::half_final), from the time the check
# starts. Returns the longest clock-to-Q delay in seconds; an error names the first fault
proc frames::check_logic {data half from} {
    variable flops
    variable trips
    variable flop_limit
    set t [wave::column $data time]
    set longest 0.0
    foreach {q clock} $flops {
        set delays [frames::flop_delays $t [wave::column $data $q] [wave::column $data $clock] $half $from]
        foreach pair $delays {
            lassign $pair change delay
            if {$delay > $flop_limit} {
                error [format "%s changes at %.3f ns, %.2f ns after the rising edge of %s (3 ns at most): a latch changed state away from its clock edge" \
                    [string toupper $q] [expr {$change * 1e9}] [expr {$delay * 1e9}] $clock]
            }
            if {$delay > $longest} {
                set longest $delay
            }
        }
    }
    foreach {tro reset} $trips {
        lassign [frames::trip_count $t [wave::column $data $tro] [wave::column $data $reset] $half $from] n a b
        if {$n > 1} {
            error [format "%s changes %d times between %.3f and %.3f ns, two edges of %s (once at most): a double trip" \
                [string toupper $tro] $n [expr {$a * 1e9}] [expr {$b * 1e9}] $reset]
        }
    }
    return $longest
}

# the first time the supply reaches 95% of its last value, for runs whose supply ramps from zero
proc frames::supply_up {data vdd} {
    set t [wave::column $data time]
    set v [wave::column $data $vdd]
    if {[lindex $v 0] >= 0.95 * [lindex $v end]} {
        return [lindex $t 0]
    }
    set up [lindex [wave::crossings $t $v [expr {0.95 * [lindex $v end]}] rise] 0]
    if {$up eq ""} {
        error "the supply never rises to 95% of its last value"
    }
    return $up
}
