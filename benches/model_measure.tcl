# figures that the model bench compares between the model's waveform and the transistors'
# both waveforms carry the whole-macro columns of frames::pin_roles plus troa tror read cki

source [file join [file dirname [info script]] frames.tcl]

namespace eval model {}

# the first locked 240/50 frame: its start, CKO, its code and trim at the start, the replica's
# discharge time (TROR rise less CKI rise, in the frame's first cycle) with the code at that CKI,
# READ to TROA with the code at ARM's rise (where the masters' gate is held), and the lock time.
# A tracking step may come between the frame's start and its first CKI
proc model::figures {data} {
    set found [frames::analyse $data [frames::pin_roles 1]]
    set frame [frames::pick $found 240e-9 50e-9]
    set t [wave::column $data time]
    set half [frames::half_vdd $data vdd_pin]
    set start [dict get $frame start]
    set end [dict get $frame end]
    lassign [model::after $t $data $half cki tror $start $end] cki trip
    lassign [model::after $t $data $half read troa $start $end] - troa
    set codes [model::code_columns $data]
    set hold [expr {$start + $frames::arm_delay}]
    return [dict create start $start cko_ns [expr {[dict get $frame cko] * 1e9}] \
        code [dict get $frame code] trim [dict get $frame trim] cki $cki \
        replica_trip_ns [expr {$trip * 1e9}] replica_code [frames::word $t $codes $half $cki] \
        read_troa_ns [expr {$troa * 1e9}] master_code [frames::word $t $codes $half $hold] \
        lock_cycles [frames::lock_cycles $data rst_n_pin lock_pin vdd_pin]]
}

proc model::code_columns {data} {
    set codes {}
    foreach name {code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin} {
        lappend codes [wave::column $data $name]
    }
    return $codes
}

# from the first rise of column from inside [start, end] to the first rise of column to after it:
# {time of that first rise, delay}
proc model::after {t data half from to start end} {
    set first [lindex [wave::between [wave::crossings $t [wave::column $data $from] $half rise] $start $end] 0]
    if {$first eq ""} {
        error "$from does not rise between [model::us $start] and [model::us $end] us"
    }
    set next [lindex [wave::between [wave::crossings $t [wave::column $data $to] $half rise] $first $end] 0]
    if {$next eq ""} {
        error "$to does not rise after $from at [model::us $first] us inside its frame"
    }
    return [list $first [expr {$next - $first}]]
}

# the replica's discharge of the cycle whose CKI rises within 5 ns of cki: {replica_trip_ns
# replica_code cki}, for a run driven by another run's code and paired with it by time
proc model::replica_at {data cki} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data vdd_pin]
    lassign [model::after $t $data $half cki tror [expr {$cki - 5e-9}] [expr {$cki + 500e-9}]] first trip
    if {$first > $cki + 5e-9} {
        error "no CKI rise within 5 ns of [model::us $cki] us"
    }
    return [dict create replica_trip_ns [expr {$trip * 1e9}] \
        replica_code [frames::word $t [model::code_columns $data] $half $first] cki $first]
}

# the code word of a run as "time_ns code" lines, the first at the waveform's start and one at each
# change: bits that move within 2 ns of each other are one change, dated by its first bit and read
# 1 ns after its last
proc model::code_trace {data} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data vdd_pin]
    set codes [model::code_columns $data]
    set moves {}
    foreach pin $codes {
        lappend moves {*}[wave::crossings $t $pin $half rise] {*}[wave::crossings $t $pin $half fall]
    }
    set groups {}
    foreach x [lsort -real $moves] {
        if {[llength $groups] > 0 && $x - [lindex $groups end 1] < 2e-9} {
            lset groups end 1 $x
        } else {
            lappend groups [list $x $x]
        }
    }
    set trace [list [list 0.0 [frames::word $t $codes $half [lindex $t 0]]]]
    foreach group $groups {
        lassign $group first last
        set read [expr {min($last + 1e-9, [lindex $t end])}]
        set code [frames::word $t $codes $half $read]
        if {$code != [lindex $trace end 1]} {
            lappend trace [list [expr {$first * 1e9}] $code]
        }
    }
    return $trace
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
    return [model::back $decisions $step_ns $min_after]
}

# the same from a list of decisions {time_ns in_window}
proc model::back {decisions step_ns {min_after 10}} {
    set after [lmap d $decisions {expr {[lindex $d 0] > $step_ns ? $d : [continue]}}]
    if {[llength $after] < $min_after} {
        error "only [llength $after] decisions after the step at $step_ns ns"
    }
    set back ""
    set index 0
    foreach d $after {
        if {[lindex $d 1]} {
            if {$back eq ""} {
                set back [lindex $d 0]
                set first $index
            }
        } else {
            set back ""
        }
        incr index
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

# the decisions of a whole-macro waveform, {time_ns in_window} each: a cycle's phase is read 405 ns
# after its CKI rise, where S400 holds its sample of TROR from 400 ns and S390 its sample from
# 390 ns; the decision edge is 420 ns after CKI, and LOCK is read before it, as the model's lines
# give it. In the window: S400 high, S390 low and LOCK high
proc model::decisions {data} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data vdd_pin]
    set s390 [wave::column $data s390]
    set s400 [wave::column $data s400]
    set lock [wave::column $data lock_pin]
    set found {}
    foreach start [wave::crossings $t [wave::column $data cki] $half rise] {
        set read [expr {$start + 405e-9}]
        if {$read > [lindex $t end]} {
            break
        }
        set level [wave::at $t $half $read]
        set in [expr {[wave::at $t $s400 $read] > $level && [wave::at $t $s390 $read] < $level
                      && [wave::at $t $lock $read] > $level}]
        lappend found [list [expr {($start + 420e-9) * 1e9}] $in]
    }
    if {[llength $found] == 0} {
        error "no calibration cycle in the waveform"
    }
    return $found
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
    return [model::lag_from_fraction $ramp $s 0.5]
}

# the time constant whose lagged ramp has reached the fraction at s, by bisection
proc model::lag_from_fraction {ramp s fraction} {
    foreach value [list $ramp $s $fraction] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$fraction >= [model::lagged_ramp 1e-15 $ramp $s]} {
        error "the response at $s leads the ramp (fraction $fraction)"
    }
    if {$fraction <= [model::lagged_ramp [expr {20.0 * $ramp}] $ramp $s]} {
        error "the response at $s has hardly moved (fraction $fraction)"
    }
    set low 1e-12
    set high [expr {20.0 * $ramp}]
    for {set k 0} {$k < 100} {incr k} {
        set tau [expr {sqrt($low * $high)}]
        if {[model::lagged_ramp $tau $ramp $s] > $fraction} {
            set low $tau
        } else {
            set high $tau
        }
    }
    return $tau
}

# the model against the transistors, model less transistors. closed: the locked codes and CKO
# of the closed-loop runs, each a dict of model::figures. Open loop, from a model run driven by
# the transistors' code: the replica's discharge of the same cycle (model::replica_at) and master
# A's in the same frame (model::figures), since the masters' gate follows the code's history. A
# discharge at another code, or a frame that starts elsewhere, is an error
proc model::closed_diff {model transistors} {
    model::need $model model
    model::need $transistors transistors
    return [dict create \
        cko_diff_ns [expr {abs([dict get $model cko_ns] - [dict get $transistors cko_ns])}] \
        code_diff_lsb [expr {[dict get $model code] - [dict get $transistors code]}] \
        trim_diff_lsb [expr {[dict get $model trim] - [dict get $transistors trim]}]]
}

proc model::replica_diff {model transistors} {
    model::need $model "open-loop model" {cki replica_trip_ns replica_code}
    model::need $transistors transistors
    if {abs([dict get $model cki] - [dict get $transistors cki]) > 5e-9} {
        error "the open-loop model's replica discharge starts at [model::us [dict get $model cki]] us,\
            the transistors' at [model::us [dict get $transistors cki]] us"
    }
    if {[dict get $model replica_code] != [dict get $transistors replica_code]} {
        error "the open-loop model's replica discharge ran at code [dict get $model replica_code],\
            the transistors' at [dict get $transistors replica_code]"
    }
    return [dict create replica_discharge_diff_ns \
        [expr {[dict get $model replica_trip_ns] - [dict get $transistors replica_trip_ns]}]]
}

proc model::master_diff {model transistors} {
    model::need $model "open-loop model"
    model::need $transistors transistors
    if {abs([dict get $model start] - [dict get $transistors start]) > 5e-9} {
        error "the open-loop model's first locked 240/50 frame starts at [model::us [dict get $model start]] us,\
            the transistors' at [model::us [dict get $transistors start]] us"
    }
    if {[dict get $model master_code] != [dict get $transistors master_code]} {
        error "the open-loop model's masters were held at code [dict get $model master_code],\
            the transistors' at [dict get $transistors master_code]"
    }
    return [dict create master_discharge_diff_ns \
        [expr {[dict get $model read_troa_ns] - [dict get $transistors read_troa_ns]}]]
}

proc model::need {figures what {keys {start cki cko_ns code trim replica_trip_ns replica_code read_troa_ns master_code}}} {
    foreach key $keys {
        if {![dict exists $figures $key]} {
            error "no $key in the $what figures"
        }
        if {![string is double -strict [dict get $figures $key]]} {
            error "the $what figures' $key is not a number: [dict get $figures $key]"
        }
    }
}

# the logic deck's waveform (benches/model_logic.sp): the delay from a rise of the CKS source to the
# controller's CKI rise behind the bridges, and each phase flop's sampling instant after its CKS
# edge (a TROR rise before it is read, one after it is not), all in ns
proc model::logic_timing {data} {
    set t [wave::column $data time]
    set half [frames::half_vdd $data vdd_pin]
    set source [wave::column $data cks_source]
    set rises [wave::crossings $t $source $half rise]
    set falls [wave::crossings $t $source $half fall]
    set delays {}
    foreach cki [wave::crossings $t [wave::column $data cki] $half rise] {
        set edge [lindex [wave::between $rises [expr {$cki - 10e-9}] $cki] end]
        if {$edge ne ""} {
            lappend delays [expr {($cki - $edge) * 1e9}]
        }
    }
    if {[llength $delays] == 0} {
        error "CKI never rises after an edge of CKS"
    }
    set reads [dict create s400 {} s390 {}]
    set edges [lsort -real [concat $rises $falls]]
    foreach trip [wave::crossings $t [wave::column $data tror] $half rise] {
        set edge ""
        foreach x $edges {
            if {abs($x - $trip) < 5e-9} {
                set edge $x
                break
            }
        }
        if {$edge eq "" || $edge + 5e-9 > [lindex $t end]} {
            continue
        }
        set flop [expr {$edge in $rises ? "s400" : "s390"}]
        set q [wave::at $t [wave::column $data $flop] [expr {$edge + 5e-9}]]
        dict lappend reads $flop [list [expr {($trip - $edge) * 1e9}] [expr {$q > [wave::at $t $half $edge]}]]
    }
    return [dict create phase_delay_ns [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}] \
        sample_rise_ns [model::sampling_instant [dict get $reads s400]] \
        sample_fall_ns [model::sampling_instant [dict get $reads s390]]]
}

# the instant between the latest arrival still read and the earliest one missed, from {offset read}
# pairs in any order; every earlier arrival must be read and every later one missed
proc model::sampling_instant {reads} {
    set sorted [lsort -real -index 0 $reads]
    set caught [lmap r $sorted {expr {[lindex $r 1] ? [lindex $r 0] : [continue]}}]
    set missed [lmap r $sorted {expr {[lindex $r 1] ? [continue] : [lindex $r 0]}}]
    if {[llength $caught] < 2 || [llength $missed] < 2} {
        error "the sweep of [llength $reads] arrivals does not straddle the sampling instant"
    }
    if {[lindex $caught end] > [lindex $missed 0]} {
        error "an arrival at [lindex $missed 0] ns is missed before one at [lindex $caught end] ns is read"
    }
    return [expr {0.5 * ([lindex $caught end] + [lindex $missed 0])}]
}

# the code of the cycles deck (benches/model_cycles.sp): the lowest whose replica, with the core
# deck's C, g_R and swing, crosses its threshold within target seconds of CKI, so that it trips near
# the lock's 390 ns and inside CKI at the corner. p holds c_f, gain_r and i_replica_K_a
proc model::cycle_code {p swing {target 365e-9}} {
    foreach key {c_f gain_r} {
        if {![dict exists $p $key] || ![string is double -strict [dict get $p $key]]} {
            error "no number $key for the cycles deck's code"
        }
    }
    for {set k 0} {$k < 128} {incr k} {
        set key i_replica_${k}_a
        if {![dict exists $p $key] || ![string is double -strict [dict get $p $key]] || [dict get $p $key] <= 0.0} {
            error "no positive $key for the cycles deck's code"
        }
        set t [expr {[dict get $p c_f] * $swing / ([dict get $p gain_r] * [dict get $p $key])}]
        if {$t <= $target} {
            return $k
        }
    }
    error "no code discharges the replica within [expr {$target * 1e9}] ns"
}

# the registers' thresholds and delays from the cycles deck's log at code, against VTS's operating
# point: each register's pedestal and fall before the trip where no master discharge precedes its
# sample (the replica in cycle 5, the masters in the frame of cycle 5), and its delay as the rest of
# the deck's time from its phase edge (CKI, READ) to TRO once the model's ramp, C (V_P - V_cross) / I
# with V_P the supply, is taken off, so that it holds kt_gate's steering and the comparator. p holds
# vdd_ref_v, c_f, the gains and the dac tables. The droops: how far the threshold at the crossing
# sits lower after both masters tripped in the cycle before (the replica in cycle 3, the fourth
# search cycle; the masters in the frame of cycle 7, after the first frame's trips)
proc model::thresholds {log vts p code} {
    foreach key [list vdd_ref_v c_f gain_a gain_b gain_r i_master_${code}_a i_replica_${code}_a] {
        if {![dict exists $p $key] || ![string is double -strict [dict get $p $key]]} {
            error "no number $key for the cycles deck's delays"
        }
    }
    set replica [dict create]
    foreach row [model::pairs $log "replica:"] {
        dict set replica [expr {int([dict get $row cycle])}] $row
    }
    set masters [dict create]
    foreach row [model::pairs $log "masters before:"] {
        dict set masters [expr {int([dict get $row cycle])}] $row
    }
    set frames [model::pairs $log "frame:"]
    foreach k {3 5} {
        if {![dict exists $replica $k]} {
            error "the cycles run gave no replica trip in cycle $k"
        }
    }
    foreach k {4 5} {
        if {![dict exists $masters $k]} {
            error "the cycles run gave no master holds before cycle $k"
        }
    }
    if {[llength $frames] != 2} {
        error "the cycles run gave [llength $frames] frames with both masters' trips, not two"
    }
    # the search's trips pull the masters' holds down: without them there is no droop to take
    foreach name {a b} {
        set pull [expr {[dict get $masters 5 hold_${name}_v] - [dict get $masters 4 hold_${name}_v]}]
        if {$pull < 5e-3} {
            error "master $name's hold before cycle 4 is only [format %.2f [expr {$pull * 1e3}]] mV under its\
                level before cycle 5: the masters did not trip in the search cycles"
        }
    }
    set vdd [dict get $p vdd_ref_v]
    set c [dict get $p c_f]
    set t [dict create]
    set r [dict get $replica 5]
    dict set t pedestal_r_v [expr {[dict get $r hold_v] - $vts}]
    dict set t fall_r_v [expr {[dict get $r hold_v] - [dict get $r hold_cross_v]}]
    set ramp [expr {$c * ($vdd - [dict get $r hold_cross_v]) / ([dict get $p gain_r] * [dict get $p i_replica_${code}_a])}]
    dict set t delay_r_ns [expr {([dict get $r tro] - [dict get $r cki] - $ramp) * 1e9}]
    lassign $frames first next
    set droop 0.0
    foreach name {a b} {
        dict set t pedestal_${name}_v [expr {[dict get $first hold_${name}_v] - $vts}]
        dict set t fall_${name}_v [expr {[dict get $first hold_${name}_v] - [dict get $first hold_cross_${name}_v]}]
        set ramp [expr {$c * ($vdd - [dict get $first hold_cross_${name}_v]) / ([dict get $p gain_$name] * [dict get $p i_master_${code}_a])}]
        dict set t delay_${name}_ns [expr {([dict get $first tro_$name] - [dict get $first read] - $ramp) * 1e9}]
        set droop [expr {$droop + 0.5 * ([dict get $first hold_cross_${name}_v] - [dict get $next hold_cross_${name}_v])}]
    }
    dict set t droop_master_v $droop
    dict set t droop_replica_v [expr {[dict get $r hold_cross_v] - [dict get $replica 3 hold_cross_v]}]
    foreach name {a b r} {
        if {[dict get $t delay_${name}_ns] <= 0.0} {
            error "register $name's delay from the cycles deck is [format %.3f [dict get $t delay_${name}_ns]] ns:\
                its trip comes before the model's ramp ends"
        }
    }
    return $t
}

# a dead time and a first-order lag, {dead tau} in seconds, whose step response passes 20% at t20
# and 63.2% at t63 after the step
proc model::delayed_lag {t20 t63} {
    foreach x [list $t20 $t63] {
        if {![string is double -strict $x]} {
            error "lag point $x is not a number"
        }
    }
    if {$t63 <= $t20} {
        error "the response reaches 63% at [expr {$t63 * 1e9}] ns, not after its 20% at [expr {$t20 * 1e9}] ns"
    }
    set x20 [expr {-log(0.8)}]
    set x63 [expr {-log(1.0 - 0.632)}]
    set tau [expr {($t63 - $t20) / ($x63 - $x20)}]
    set dead [expr {$t20 - $x20 * $tau}]
    if {$dead < 0.0} {
        error "the response reaches 20% at [expr {$t20 * 1e9}] ns, ahead of a first-order lag through its 63% point"
    }
    return [list $dead $tau]
}
