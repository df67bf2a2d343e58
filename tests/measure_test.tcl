# known-answer tests of the bench measurements (benches/measure.tcl, benches/frames.tcl)
# run: tclsh tests/measure_test.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches frames.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

# piecewise-linear traces sampled on the union of their break points
proc sample {traces} {
    set grid {}
    dict for {name points} $traces {
        foreach {x y} $points {
            lappend grid $x
        }
    }
    set grid [lsort -real -unique $grid]
    set data [dict create time $grid]
    dict for {name points} $traces {
        set xs {}
        set ys {}
        foreach {x y} $points {
            lappend xs $x
            lappend ys $y
        }
        set column {}
        foreach x $grid {
            if {$x <= [lindex $xs 0]} {
                lappend column [lindex $ys 0]
            } elseif {$x >= [lindex $xs end]} {
                lappend column [lindex $ys end]
            } else {
                lappend column [wave::at $xs $ys $x]
            }
        }
        dict set data $name $column
    }
    return $data
}

# code (and trim) pins held at 0 through a synthetic waveform, named as the decks name them
proc flat_pins {data with_trim} {
    set roles [frames::pin_roles $with_trim]
    set pins [dict get $roles code]
    if {$with_trim} {
        lappend pins {*}[dict get $roles trim]
    }
    foreach pin $pins {
        dict set data $pin [lrepeat [llength [dict get $data time]] 0.0]
    }
    return $data
}

# flops and comparators of the whole-macro check held still, for the post scripts' other tests
proc quiet_logic {data} {
    foreach name {s390 s400 ord ckn cksb troa trob tror prem prer} {
        if {![dict exists $data $name]} {
            dict set data $name [lrepeat [llength [dict get $data time]] 0.0]
        }
    }
    return $data
}

# a pulse of 50% width w starting at t0, 1 ns edges, on a 1.8 V level
proc pulse {t0 w {high 1.8}} {
    return [list [expr {$t0 - 0.5e-9}] 0.0 [expr {$t0 + 0.5e-9}] $high \
        [expr {$t0 + $w - 0.5e-9}] $high [expr {$t0 + $w + 0.5e-9}] 0.0]
}

# crossings and pulses
set ramp_t {0.0 1.0 2.0}
set ramp_v {0.0 1.0 0.0}
check "rise of a ramp" {wave::crossings $ramp_t $ramp_v 0.25 rise} 0.25 1e-12
check "fall of a ramp" {wave::crossings $ramp_t $ramp_v 0.25 fall} 1.75 1e-12
check "no rise above the peak" {llength [wave::crossings $ramp_t $ramp_v 1.5 rise]} 0
set p [pulse 10e-9 20e-9]
set pt {}
set pv {}
foreach {x y} [concat {0.0 0.0} $p {50e-9 0.0}] {
    lappend pt $x
    lappend pv $y
}
check "pulse width" {
    lassign [lindex [wave::pulses $pt $pv 0.9 0 50e-9] 0] a b
    expr {$b - $a}
} 20e-9 1e-15
check "pulse start, not its end" {lindex [wave::pulses $pt $pv 0.9 0 50e-9] 0 0} 10e-9 1e-15
fails "pulse cut by the window" {wave::pulses $pt $pv 0.9 0 20e-9} "*does not end*"
check "mean of a ramp" {wave::mean {0.0 1.0} {0.0 2.0} 0.0 1.0} 1.0 1e-12
check "mean of a part window" {wave::mean {0.0 1.0 2.0} {0.0 2.0 2.0} 0.5 1.5} 1.75 1e-12
fails "empty window" {wave::mean {0.0 1.0} {0.0 1.0} 0.5 0.5} "empty window*"
check "extremes" {wave::extremes {0.0 1.0 2.0 3.0} {1.0 -2.0 5.0 0.0} 0.5 2.5} {-2.0 5.0}
check "largest, first" {wave::largest {3 1 2}} 3
check "largest, last" {wave::largest {1 2 3}} 3
fails "largest of nothing" {wave::largest {}} "nothing*"

# reading
check "read a small file" {lindex [dict get [wave::read [file join $cases small_ok.dat]] b] 1} 1
fails "missing file" {wave::read [file join $cases no_such_file.dat]} "no waveform file*"
fails "garbled number" {wave::read [file join $cases garbled_number.dat]} "*not a number"
fails "short row" {wave::read [file join $cases short_row.dat]} "*fields, header has*"
fails "no time column" {wave::read [file join $cases no_time.dat]} "*not a header*"
fails "time backwards" {wave::read [file join $cases time_backwards.dat]} "*backwards"
fails "header only" {wave::read [file join $cases header_only.dat]} "*no waveform"
fails "missing column" {wave::column [wave::read [file join $cases small_ok.dat]] c} "*no column c"

# frames: two frames from 1 us, ARM 80 to 420 ns into each, CKO in READ
proc two_frames {swing_a swing_b {code_step 0}} {
    set arm [concat {0.0 0.0} [pulse 1.08e-6 340e-9] [pulse 2.08e-6 340e-9]]
    set cka [concat {0.0 0.0} [pulse 1.1e-6 240e-9] [pulse 2.1e-6 300e-9]]
    set ckb [concat {0.0 0.0} [pulse 1.1e-6 50e-9]]
    set cko [concat {0.0 0.0} [pulse 1.5e-6 190e-9] [pulse 2.5e-6 300e-9]]
    set lock {0.0 0.0 0.9995e-6 0.0 1.0005e-6 1.8}
    set rst {0.0 0.0 0.1995e-6 0.0 0.2005e-6 1.8}
    set code {0.0 1.8}
    if {$code_step} {
        set code {0.0 1.8 2.0195e-6 1.8 2.0205e-6 0.0}
    }
    set va [list 0.0 1.8 1.2e-6 1.8 1.6e-6 [expr {1.8 - $swing_a}] 1.9e-6 1.8 3.1e-6 1.8]
    set vb [list 0.0 1.8 1.2e-6 1.8 1.6e-6 [expr {1.8 - $swing_b}] 1.9e-6 1.8 3.1e-6 1.8]
    return [sample [dict create vdd {0.0 1.8 3.1e-6 1.8} arm $arm lock $lock rst $rst \
        cka $cka ckb $ckb cko $cko c0 $code va $va vb $vb]]
}
set roles [dict create vdd vdd arm arm lock lock cka cka ckb ckb cko cko code {c0} registers {va vb}]

set found [frames::analyse [two_frames 0.85 0.87] $roles]
check "two frames found" {llength $found} 2
check "frame start" {dict get [lindex $found 0] start} 1.0e-6 1e-15
check "tCKA of frame 1" {dict get [lindex $found 0] wa} 240e-9 1e-15
check "tCKB of frame 1" {dict get [lindex $found 0] wb} 50e-9 1e-15
check "CKO of frame 1" {dict get [lindex $found 0] cko} 190e-9 1e-15
check "tCKB absent in frame 2" {dict get [lindex $found 1] wb} 0.0 1e-15
check "CKO of frame 2" {dict get [lindex $found 1] cko} 300e-9 1e-15
check "code read from pins" {dict get [lindex $found 0] code} 1
check "swing, larger second" {dict get [lindex $found 0] swing} 0.87 1e-12
set found_swapped [frames::analyse [two_frames 0.87 0.85] $roles]
check "swing, larger first" {dict get [lindex $found_swapped 0] swing} 0.87 1e-12
check "pick 300/0" {dict get [frames::pick $found 300e-9 0.0] cko} 300e-9 1e-15
check "pick 240/50" {dict get [frames::pick $found 240e-9 50e-9] start} 1.0e-6 1e-15
fails "pick with inputs swapped" {frames::pick $found 50e-9 240e-9} "no locked frame*"
check "no code step in frame 1" {dict get [lindex $found 0] steps} 0
set stepped [frames::analyse [two_frames 0.85 0.87 1] $roles]
check "a code step is counted" {dict get [lindex $stepped 1] steps} 1
check "a frame with a code step is still measured" {dict get [frames::pick $stepped 300e-9 0.0] cko} 300e-9 1e-15
check "code read at the frame start, before the step" {dict get [lindex $stepped 1] code} 1
set unlocked [two_frames 0.85 0.87]
dict set unlocked lock [lrepeat [llength [dict get $unlocked time]] 0.0]
fails "no locked frame while LOCK is low" {frames::pick [frames::analyse $unlocked $roles] 240e-9 50e-9} "no locked frame*"
set late [two_frames 0.85 0.87]
dict set late lock [lmap x [dict get $late time] {expr {$x >= 1.1e-6 ? 1.8 : 0.0}}]
check "LOCK rising after ARM leaves the frame unlocked" {dict get [lindex [frames::analyse $late $roles] 0] locked} 0
check "LOCK rising before ARM locks the frame" {dict get [lindex [frames::analyse [two_frames 0.85 0.87] $roles] 0] locked} 1

# trim pins read as a word at the frame start
set trimmed [two_frames 0.85 0.87]
foreach {name level} {t0 0.0 t1 1.8 t2 1.8} {
    dict set trimmed $name [lrepeat [llength [dict get $trimmed time]] $level]
}
set trim_roles [dict merge $roles [dict create trim {t0 t1 t2}]]
check "trim word" {dict get [lindex [frames::analyse $trimmed $trim_roles] 0] trim} 6

# hold error: worst |hold - reference| at the falling edges of the sample signal after a time
# sample falls at 1, 2 and 3 us; holds differ from the reference by 1, 4 and 2 mV (a), 3, -5, 0 mV (b)
proc hold_case {a b} {
    set sample {0.0 0.0}
    foreach x {0.5e-6 1.5e-6 2.5e-6} {
        lappend sample $x 0.0 [expr {$x + 1e-9}] 1.8 [expr {$x + 0.499e-6}] 1.8 [expr {$x + 0.5e-6}] 0.0
    }
    set traces [dict create vdd {0.0 1.8 4e-6 1.8} sample $sample ref {0.0 0.9 4e-6 0.9}]
    foreach name {ha hb} offsets [list $a $b] {
        set points {0.0 0.9}
        foreach x {1e-6 2e-6 3e-6} offset $offsets {
            set level [expr {0.9 + $offset}]
            lappend points [expr {$x - 20e-9}] 0.9 [expr {$x - 15e-9}] $level \
                [expr {$x + 15e-9}] $level [expr {$x + 20e-9}] 0.9
        }
        lappend points 4e-6 0.9
        dict set traces $name $points
    }
    return [sample $traces]
}
set held [hold_case {1e-3 4e-3 2e-3} {3e-3 -5e-3 0.0}]
check "hold error, worst of both holds" {frames::hold_error $held sample {ha hb} ref vdd 0.0} 5e-3 1e-9
check "hold error, holds in the other order" {frames::hold_error $held sample {hb ha} ref vdd 0.0} 5e-3 1e-9
check "hold error, one hold" {frames::hold_error $held sample {ha} ref vdd 0.0} 4e-3 1e-9
check "hold error, only after a time" {frames::hold_error $held sample {ha hb} ref vdd 2.5e-6} 2e-3 1e-9
# a turn-off step: the holds sit on the reference until 1 ns before each fall and step off after it
proc turn_off_case {steps} {
    set sample {0.0 0.0}
    foreach x {0.5e-6 1.5e-6 2.5e-6} {
        lappend sample $x 0.0 [expr {$x + 1e-9}] 1.8 [expr {$x + 0.4995e-6}] 1.8 [expr {$x + 0.5005e-6}] 0.0
    }
    set points {0.0 0.9}
    foreach x {1e-6 2e-6 3e-6} step $steps {
        lappend points [expr {$x - 1e-9}] 0.9 [expr {$x + 1e-9}] [expr {0.9 + 2 * $step}] \
            [expr {$x + 100e-9}] [expr {0.9 + 2 * $step}] [expr {$x + 110e-9}] 0.9
    }
    lappend points 4e-6 0.9
    return [sample [dict create vdd {0.0 1.8 4e-6 1.8} sample $sample ref {0.0 0.9 4e-6 0.9} ha $points]]
}
set stepped_off [turn_off_case {1e-3 -3e-3 2e-3}]
check "hold error at the edge, half the turn-off step" {frames::hold_error $stepped_off sample {ha} ref vdd 0.0} 3e-3 1e-9
check "hold error 2 ns before the edge, settled" {frames::hold_error $stepped_off sample {ha} ref vdd 0.0 2e-9} 0.0 1e-9
check "hold error 2 ns after the edge, the whole step" {frames::hold_error $stepped_off sample {ha} ref vdd 0.0 -2e-9} 6e-3 1e-9
check "first sample's hold, a" {dict get [frames::hold_first $held sample {ha hb} ref vdd 0.0] ha} 1e-3 1e-9
check "first sample's hold, b" {dict get [frames::hold_first $held sample {ha hb} ref vdd 0.0] hb} 3e-3 1e-9
check "first sample's hold after a time, signed" {dict get [frames::hold_first $held sample {ha hb} ref vdd 1.5e-6] hb} -5e-3 1e-9
check "first sample's hold after a time, a" {dict get [frames::hold_first $held sample {hb ha} ref vdd 1.5e-6] ha} 4e-3 1e-9
fails "first sample's hold, none after the time" {frames::hold_first $held sample {ha} ref vdd 3.5e-6} "no sample phase*"
fails "first sample's hold, missing column" {frames::hold_first $held sample {hc} ref vdd 0.0} "*no column hc"
fails "hold error, no sample phase after the time" {frames::hold_error $held sample {ha} ref vdd 3.5e-6} "no sample phase*"
fails "hold error, missing hold column" {frames::hold_error $held sample {hc} ref vdd 0.0} "*no column hc"
check "lock cycles" {frames::lock_cycles [two_frames 0.85 0.87] rst lock vdd} 1.6 1e-9
fails "lock never rises" {
    set d [two_frames 0.85 0.87]
    dict set d lock [lrepeat [llength [dict get $d time]] 0.0]
    frames::lock_cycles $d rst lock vdd
} "LOCK never rises*"

# the post script fails on a missing or garbled waveform
set post [file join $here .. benches subtract_post.tcl]
check "post script fails on a missing waveform" {
    catch {exec tclsh $post [file join $cases no_such_file.dat]}
} 1
check "post script fails on a garbled waveform" {
    catch {exec tclsh $post [file join $cases garbled_number.dat]}
} 1

# the ripple figure: a clean frame, then four frames with ripple; the worst shift is taken
# whatever its sign and wherever it stands
proc write_dat {path data} {
    set names [dict keys $data]
    set fh [open $path w]
    puts $fh [join $names " "]
    set n [llength [dict get $data time]]
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        foreach name $names {
            lappend row [lindex [dict get $data $name] $i]
        }
        puts $fh [join $row " "]
    }
    close $fh
}

proc ripple_frames {widths} {
    set arm {0.0 0.0}
    set cka {0.0 0.0}
    set ckb {0.0 0.0}
    set cko {0.0 0.0}
    set ripple {0.0 0.0 2.001e-6 0.0}
    for {set k 0} {$k < 79} {incr k} {
        set level [expr {$k % 2 ? -0.05 : 0.05}]
        lappend ripple [expr {2.002e-6 + $k * 50e-9}] $level [expr {2.05e-6 + $k * 50e-9}] $level
    }
    set start 1.0e-6
    foreach w $widths {
        set arm [concat $arm [pulse [expr {$start + 80e-9}] 340e-9]]
        set cka [concat $cka [pulse [expr {$start + 100e-9}] 240e-9]]
        set ckb [concat $ckb [pulse [expr {$start + 100e-9}] 50e-9]]
        set cko [concat $cko [pulse [expr {$start + 500e-9}] $w]]
        set start [expr {$start + 1e-6}]
    }
    set data [sample [dict create vdd_pin {0.0 1.8 6.1e-6 1.8} arm_pin $arm lock_pin {0.0 0.0 0.5e-6 0.0 0.501e-6 1.8} \
        rst_n_pin {0.0 1.8} cka_pin $cka ckb_pin $ckb cko_pin $cko ripple $ripple \
        vc_a {0.0 1.8} vc_b {0.0 1.8} vc_r {0.0 1.8}]]
    set data [flat_pins $data 0]
    return [quiet_logic $data]
}

set scratch [file join $here .. build tests]
file mkdir $scratch
set ripple_post [file join $here .. benches ripple_post.tcl]
foreach {label widths expected} {
    "largest shift last" {190e-9 190.5e-9 189e-9 191e-9 192e-9} 2.0
    "largest shift first, negative" {190e-9 187.5e-9 190.5e-9 191e-9 189e-9} 2.5
} {
    write_dat [file join $scratch ripple.dat] [ripple_frames $widths]
    check "ripple shift, $label" {
        set out [exec tclsh $ripple_post [file join $scratch ripple.dat]]
        regexp {cko_shift_ns = ([0-9.]+)} $out -> shift
        set shift
    } $expected 1e-6
}
write_dat [file join $scratch ripple.dat] [ripple_frames {190e-9 190.5e-9 189e-9 191e-9 192e-9}]
check "ripple counts no LOCK fall when LOCK stays high" {
    set out [exec tclsh $ripple_post [file join $scratch ripple.dat]]
    regexp {lock_falls = ([0-9]+)} $out -> falls
    set falls
} 0
set dropped [ripple_frames {190e-9 190.5e-9 189e-9 191e-9 192e-9}]
dict set dropped lock_pin [lmap x [dict get $dropped time] {expr {$x > 0.5e-6 && !($x > 3.55e-6 && $x < 3.6e-6) ? 1.8 : 0.0}}]
write_dat [file join $scratch ripple.dat] $dropped
check "ripple counts a LOCK fall" {
    set out [exec tclsh $ripple_post [file join $scratch ripple.dat]]
    regexp {lock_falls = ([0-9]+)} $out -> falls
    set falls
} 1
write_dat [file join $scratch ripple.dat] [ripple_frames {190e-9 190e-9 190e-9}]
check "ripple fails with fewer than four rippled frames" {
    catch {exec tclsh $ripple_post [file join $scratch ripple.dat]}
} 1

# trace: code and trim words in the middle of every pulse of a phase; codes change between pulses
proc trace_case {} {
    set phase {0.0 0.0}
    foreach x {0.5e-6 1.5e-6 2.5e-6} {
        set phase [concat $phase [pulse $x 0.2e-6]]
    }
    # code 1, 2, 3 and trim 0, 1, 0 in the three pulses; each bit changes at 1 and 2 us
    set traces [dict create vdd {0.0 1.8 3e-6 1.8} phase $phase \
        c0 {0.0 1.8 0.999e-6 1.8 1.001e-6 0.0 1.999e-6 0.0 2.001e-6 1.8} \
        c1 {0.0 0.0 0.999e-6 0.0 1.001e-6 1.8} \
        t0 {0.0 0.0 0.999e-6 0.0 1.001e-6 1.8 1.999e-6 1.8 2.001e-6 0.0}]
    return [sample $traces]
}
set traced [trace_case]
check "trace, every pulse" {frames::trace $traced phase {c0 c1} {t0} vdd 0.0} {{1 0} {2 1} {3 0}}
check "trace, bits in the other order" {frames::trace $traced phase {c1 c0} {t0} vdd 0.0} {{2 0} {1 1} {3 0}}
check "trace, only pulses after a time" {frames::trace $traced phase {c0 c1} {t0} vdd 1.0e-6} {{2 1} {3 0}}
fails "trace, no pulse after the time" {frames::trace $traced phase {c0 c1} {t0} vdd 2.9e-6} "no whole pulse*"
fails "trace, missing code column" {frames::trace $traced phase {c0 c2} {t0} vdd 0.0} "*no column c2"

# the bridge comparison: the same run twice is the same search; a changed code is found
proc bridge_run {path changed} {
    # reset released at 0.2 us, LOCK at 1.2 us, a 100 ns replica phase every 500 ns from 0.3 us,
    # code 0 throughout, or code 8 from 3.0 us (phase 6, counting from 0 at the release)
    set prer {0.0 0.0}
    for {set k 0} {$k < 12} {incr k} {
        set prer [concat $prer [pulse [expr {0.3e-6 + $k * 500e-9}] 100e-9]]
    }
    set traces [dict create vdd_pin {0.0 1.8 6.2e-6 1.8} rst_n_pin {0.0 0.0 0.1995e-6 0.0 0.2005e-6 1.8} \
        lock_pin {0.0 0.0 1.1995e-6 0.0 1.2005e-6 1.8} prer $prer]
    set data [sample $traces]
    set t [dict get $data time]
    set data [flat_pins $data 1]
    if {$changed} {
        dict set data code3_pin [lmap x $t {expr {$x > 3.0e-6 ? 1.8 : 0.0}}]
    }
    write_dat $path $data
}
set compare [file join $here .. benches bridge_compare.tcl]
set scratch_b [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kt_bridge_[pid]]
file mkdir $scratch_b
bridge_run [file join $scratch_b a.dat] 0
bridge_run [file join $scratch_b b.dat] 1
check "bridge comparison, the same run twice" {
    regexp {same_search = ([01])} [exec tclsh $compare [file join $scratch_b a.dat] [file join $scratch_b a.dat]] -> same
    set same
} 1
check "bridge comparison, a changed code" {
    regexp {first_difference_cycle = (-?[0-9]+)} [exec tclsh $compare [file join $scratch_b a.dat] [file join $scratch_b b.dat]] -> first
    set first
} 6
check "bridge comparison, a changed code in the other order" {
    regexp {same_search = ([01])} [exec tclsh $compare [file join $scratch_b b.dat] [file join $scratch_b a.dat]] -> same
    set same
} 0
check "bridge comparison fails on a missing run" {
    catch {exec tclsh $compare [file join $scratch_b a.dat] [file join $scratch_b none.dat]}
} 1
file delete -force $scratch_b

# relocks: cycles from each EN rise to the next LOCK rise; the enable figures from a whole run
proc enable_run {widths {second_lock 1} {ramp 0}} {
    set arm {0.0 0.0}
    set cka {0.0 0.0}
    set ckb {0.0 0.0}
    set cko {0.0 0.0}
    foreach start {2e-6 3e-6 4e-6 8e-6 9e-6 10e-6} w $widths {
        set arm [concat $arm [pulse [expr {$start + 80e-9}] 340e-9]]
        set cka [concat $cka [pulse [expr {$start + 100e-9}] 240e-9]]
        set ckb [concat $ckb [pulse [expr {$start + 100e-9}] 50e-9]]
        set cko [concat $cko [pulse [expr {$start + 500e-9}] $w]]
    }
    set lock {0.0 0.0 1.1995e-6 0.0 1.2005e-6 1.8 5.4995e-6 1.8 5.5005e-6 0.0}
    if {$second_lock} {
        lappend lock 7.6995e-6 0.0 7.7005e-6 1.8
    }
    set vdd {0.0 1.8 11e-6 1.8}
    set en {0.0 0.0 0.1995e-6 0.0 0.2005e-6 1.8 5.4995e-6 1.8 5.5005e-6 0.0 6.1995e-6 0.0 6.2005e-6 1.8}
    if {$ramp} {
        set vdd {0.0 1e-6 0.1e-6 1.8 11e-6 1.8}
        set en [concat {0.0 0.0 1e-9 0.0108 0.1e-6 0.0} [lrange $en 2 end]]
    }
    set data [sample [dict create vdd_pin $vdd arm_pin $arm lock_pin $lock en_pin $en \
        rst_n_pin {0.0 0.0 0.1995e-6 0.0 0.2005e-6 1.8} cka_pin $cka ckb_pin $ckb cko_pin $cko \
        vc_a {0.0 1.8} vc_b {0.0 1.8} vc_r {0.0 1.8}]]
    set data [flat_pins $data 1]
    return [quiet_logic $data]
}
set relocked [frames::relocks [enable_run {190e-9 190e-9 190e-9 190e-9 190e-9 190e-9}] en_pin lock_pin vdd_pin]
check "relocks, one a rise of EN" {llength $relocked} 2
check "relocks, first enable" {lindex $relocked 0} 2.0 1e-9
check "relocks, second enable" {lindex $relocked 1} 3.0 1e-9
# the supply ramps from 1 uV over 0.1 us and EN leaks to 60% of it early on, above half of it
set ramped [enable_run {190e-9 190e-9 190e-9 190e-9 190e-9 190e-9} 1 1]
check "relocks, supply ramping from zero with EN leaking above half of it" {
    llength [frames::relocks $ramped en_pin lock_pin vdd_pin]
} 2
fails "relocks, LOCK never rises after the second enable" {
    frames::relocks [enable_run {190e-9 190e-9 190e-9 190e-9 190e-9 190e-9} 0] en_pin lock_pin vdd_pin
} "LOCK never rises after the rise of en_pin at 6.200 us"
set enable_post [file join $here .. benches enable_post.tcl]
set scratch_e [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kt_enable_[pid]]
file mkdir $scratch_e
foreach {label widths outside farthest} {
    "all within"               {190e-9 191e-9 189e-9 190e-9 192e-9 190e-9} 0 192.0
    "one high, after relock"   {190e-9 191e-9 189e-9 198e-9 192e-9 190e-9} 1 198.0
    "one low, first"           {182e-9 191e-9 189e-9 190e-9 192e-9 190e-9} 1 182.0
} {
    write_dat [file join $scratch_e enable.dat] [enable_run $widths]
    check "enable, frames outside the limits, $label" {
        regexp {frames_outside_limits = ([0-9]+)} [exec tclsh $enable_post [file join $scratch_e enable.dat]] -> n
        set n
    } $outside
    check "enable, farthest CKO, $label" {
        regexp {cko_farthest_ns = ([0-9.]+)} [exec tclsh $enable_post [file join $scratch_e enable.dat]] -> w
        set w
    } $farthest 1e-3
}
check "enable, lock after the power-up enable" {
    regexp {lock_cycles_power_up = ([0-9.]+)} [exec tclsh $enable_post [file join $scratch_e enable.dat]] -> c
    set c
} 2.0 1e-3
check "enable fails on a missing waveform" {
    catch {exec tclsh $enable_post [file join $scratch_e none.dat]}
} 1
check "enable fails on a garbled waveform" {
    catch {exec tclsh $enable_post [file join $cases garbled_number.dat]}
} 1
file delete -force $scratch_e

# the sweep: thirteen cases; CKO = gain (tCKA - tCKB) with the given gain, so the worst error is
# at 300 ns, with its sign
proc sweep_run {gain {offset 0.0}} {
    set arm {0.0 0.0}
    set cka {0.0 0.0}
    set ckb {0.0 0.0}
    set cko {0.0 0.0}
    for {set k 0} {$k <= 12} {incr k} {
        set start [expr {(2 + $k) * 1e-6}]
        set wa [expr {(150 + 12.5 * $k) * 1e-9}]
        set wb [expr {(150 - 12.5 * $k) * 1e-9}]
        set arm [concat $arm [pulse [expr {$start + 80e-9}] 340e-9]]
        set cka [concat $cka [pulse [expr {$start + 100e-9}] $wa]]
        if {$k < 12} {
            set ckb [concat $ckb [pulse [expr {$start + 100e-9}] $wb]]
        }
        if {$k > 0 || $offset > 0} {
            set cko [concat $cko [pulse [expr {$start + 500e-9}] [expr {$gain * ($wa - $wb) + $offset}]]]
        }
    }
    set data [sample [dict create vdd_pin {0.0 1.8 16e-6 1.8} arm_pin $arm lock_pin {0.0 0.0 1.0e-6 0.0 1.001e-6 1.8} \
        cka_pin $cka ckb_pin $ckb cko_pin $cko vc_a {0.0 1.8} vc_b {0.0 1.8} vc_r {0.0 1.8}]]
    set data [flat_pins $data 0]
    return [quiet_logic $data]
}
set sweep_post [file join $here .. benches sweep_post.tcl]
set scratch_s [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] kt_sweep_[pid]]
file mkdir $scratch_s
foreach {label gain worst} {"gain above one" 1.01 3.0 "gain below one" 0.99 -3.0} {
    write_dat [file join $scratch_s sweep.dat] [sweep_run $gain]
    set out [exec tclsh $sweep_post [file join $scratch_s sweep.dat]]
    check "sweep, worst error with its sign, $label" {regexp {cko_error_worst_ns = (-?[0-9.]+)} $out -> e; set e} $worst 1e-3
    check "sweep, gain, $label" {regexp {gain = ([0-9.]+)} $out -> g; set g} $gain 1e-4
    check "sweep, offset, $label" {regexp {offset_ns = (-?[0-9.]+)} $out -> o; set o} 0.0 1e-3
}
write_dat [file join $scratch_s sweep.dat] [sweep_run 1.0 2e-9]
set out [exec tclsh $sweep_post [file join $scratch_s sweep.dat]]
check "sweep, offset of 2 ns" {regexp {offset_ns = (-?[0-9.]+)} $out -> o; set o} 2.0 1e-3
check "sweep, worst error of an offset" {regexp {cko_error_worst_ns = (-?[0-9.]+)} $out -> e; set e} 2.0 1e-3
set partial [sweep_run 1.0]
dict set partial lock_pin [lmap x [dict get $partial time] {expr {$x > 9e-6 ? 1.8 : 0.0}}]
write_dat [file join $scratch_s sweep.dat] $partial
check "sweep fails when a case has no locked frame" {catch {exec tclsh $sweep_post [file join $scratch_s sweep.dat]}} 1
check "sweep fails on a missing waveform" {catch {exec tclsh $sweep_post [file join $scratch_s none.dat]}} 1
file delete -force $scratch_s

# the subtract figures: a nominal run needs the 240/50, 110/100 and 300/0 frames, and reports a
# 0/0 frame where there is one; a mismatch sample (sample_run 1) may end after its 240/50 and
# 110/100 frames and then prints no cko_300_ns
proc subtract_run {frames flag} {
    set arm {0.0 0.0}
    set cka {0.0 0.0}
    set ckb {0.0 0.0}
    set cko {0.0 0.0}
    set prem {0.0 0.0}
    set start 1.0e-6
    foreach f $frames {
        lassign $f wa wb w
        set arm [concat $arm [pulse [expr {$start + 80e-9}] 340e-9]]
        set prem [concat $prem [pulse [expr {$start + 10e-9}] 60e-9]]
        if {$wa > 0} {
            set cka [concat $cka [pulse [expr {$start + 100e-9}] $wa]]
        }
        if {$wb > 0} {
            set ckb [concat $ckb [pulse [expr {$start + 100e-9}] $wb]]
        }
        if {$w > 0} {
            set cko [concat $cko [pulse [expr {$start + 500e-9}] $w]]
        }
        set start [expr {$start + 1e-6}]
    }
    set end [expr {$start + 0.2e-6}]
    set data [sample [dict create vdd_pin [list 0.0 1.8 $end 1.8] arm_pin $arm \
        lock_pin {0.0 0.0 0.5e-6 0.0 0.501e-6 1.8} rst_n_pin {0.0 0.0 0.1e-6 0.0 0.101e-6 1.8} \
        cka_pin $cka ckb_pin $ckb cko_pin $cko vc_a {0.0 1.8} vc_b {0.0 1.8} vc_r {0.0 1.8} \
        prem $prem prer $prem vts {0.0 0.9} vh_a {0.0 0.9} vh_b {0.0 0.9} vh_r {0.0 0.9} \
        idd {0.0 100e-6} sample_run [list 0.0 $flag]]]
    set data [flat_pins $data 1]
    return [quiet_logic $data]
}
set subtract_post [file join $here .. benches subtract_post.tcl]
set power [file join $cases flow_power_ok.rpt]
set four {{240e-9 50e-9 191e-9} {110e-9 100e-9 9e-9} {300e-9 0.0 299e-9} {0.0 0.0 0.0}}
set two {{240e-9 50e-9 191e-9} {110e-9 100e-9 9e-9}}
write_dat [file join $scratch subtract.dat] [subtract_run $four 0]
set out [exec tclsh $subtract_post [file join $scratch subtract.dat] $power]
check "subtract, CKO at 240/50" {regexp {cko_190_ns = ([0-9.]+)} $out -> v; set v} 191.0 0.01
check "subtract, CKO at 110/100, not the 240/50 frame's" {regexp {cko_10_ns = ([0-9.]+)} $out -> v; set v} 9.0 0.01
check "subtract, CKO at 300/0" {regexp {cko_300_ns = ([0-9.]+)} $out -> v; set v} 299.0 0.01
check "subtract, CKO at 0/0" {regexp {cko_zero_ns = ([0-9.]+)} $out -> v; set v} 0.0 0.01
check "subtract, idd_ua: 100 uA of transistors and the controller's 69.175" \
    {regexp {idd_ua = ([0-9.]+)} $out -> v; set v} 169.175 0.001
check "subtract fails without the controller's power report" \
    {catch {exec tclsh $subtract_post [file join $scratch subtract.dat] [file join $cases none.rpt]}} 1
set three {{240e-9 50e-9 191e-9} {110e-9 100e-9 9e-9} {300e-9 0.0 299e-9}}
write_dat [file join $scratch subtract.dat] [subtract_run $three 0]
set out [exec tclsh $subtract_post [file join $scratch subtract.dat] $power]
check "subtract, a nominal run of three frames: CKO at 300/0" {regexp {cko_300_ns = ([0-9.]+)} $out -> v; set v} 299.0 0.01
check "subtract, a nominal run of three frames: no CKO at 0/0" {regexp {cko_zero_ns} $out} 0
write_dat [file join $scratch subtract.dat] [subtract_run {{110e-9 100e-9 9e-9} {300e-9 0.0 299e-9} {240e-9 50e-9 191e-9}} 0]
set out [exec tclsh $subtract_post [file join $scratch subtract.dat] $power]
check "subtract, frames in another order: CKO at 240/50" {regexp {cko_190_ns = ([0-9.]+)} $out -> v; set v} 191.0 0.01
check "subtract, frames in another order: CKO at 110/100" {regexp {cko_10_ns = ([0-9.]+)} $out -> v; set v} 9.0 0.01
write_dat [file join $scratch subtract.dat] [subtract_run $two 1]
set out [exec tclsh $subtract_post [file join $scratch subtract.dat] $power]
check "subtract, a sample's two frames: CKO at 240/50" {regexp {cko_190_ns = ([0-9.]+)} $out -> v; set v} 191.0 0.01
check "subtract, a sample's two frames: CKO at 110/100" {regexp {cko_10_ns = ([0-9.]+)} $out -> v; set v} 9.0 0.01
check "subtract, a sample's two frames: no CKO at 300/0" {regexp {cko_300_ns} $out} 0
write_dat [file join $scratch subtract.dat] [subtract_run $two 0]
check "subtract fails when a nominal run lacks the 300/0 frame" {catch {exec tclsh $subtract_post [file join $scratch subtract.dat] $power}} 1
write_dat [file join $scratch subtract.dat] [subtract_run {{240e-9 50e-9 191e-9} {300e-9 0.0 299e-9}} 1]
check "subtract fails when a sample lacks the 110/100 frame" {catch {exec tclsh $subtract_post [file join $scratch subtract.dat] $power}} 1
set nocolumn [subtract_run $four 0]
dict unset nocolumn sample_run
write_dat [file join $scratch subtract.dat] $nocolumn
check "subtract fails without the sample_run column" {catch {exec tclsh $subtract_post [file join $scratch subtract.dat] $power}} 1

# noise estimates
source [file join $here .. benches noise_post.tcl]
check "noise total of a flat density" {noise::total {0 4 10} {2.0 2.0 2.0}} 20.0 1e-9
check "noise total of a ramp" {noise::total {0 10} {0.0 4.0}} 20.0 1e-9
set grid {}
for {set k 0} {$k <= 2400} {incr k} {
    lappend grid [expr {1e3 * pow(10.0, $k / 300.0)}]
}
check "white current over 400 ns: S t / 2" \
    {expr {[noise::charge_variance $grid [lrepeat [llength $grid] 1e-24] 400e-9] / 2e-31}} 1.0 0.02
check "white current over 200 ns: half the variance of 400 ns" \
    {expr {[noise::charge_variance $grid [lrepeat [llength $grid] 1e-24] 200e-9] / 1e-31}} 1.0 0.02
fails "noise total, frequencies not rising" {noise::total {0 10 5} {1 1 1}} "frequencies do not rise*"
fails "noise total, lengths differ" {noise::total {0 10} {1 1 1}} "a spectrum needs*"
set noise_post [file join $here .. benches noise_post.tcl]
check "noise post fails without its run" {catch {exec env SIGNOFF_VDD=1.8 tclsh $noise_post [file join $scratch none]}} 1
file mkdir [file join $scratch noise]
set fh [open [file join $scratch noise run.log] w]
puts $fh "discharge_ua = 9.5"
close $fh
set fh [open [file join $scratch noise noise_current.dat] w]
puts $fh " frequency si"
puts $fh " 1e3 1e-24"
puts $fh " 1e3 1e-24"
close $fh
check "noise post fails on a garbled spectrum" {catch {exec env SIGNOFF_VDD=1.8 tclsh $noise_post [file join $scratch noise]}} 1

# the flop and comparator check (design review N1, N4): clock-to-Q after the clock's rising edge
# at most 3 ns, one comparator change at most between two edges of its reset
source [file join $cases logic_check.tcl]
proc logic_case {name} {
    global logic_base logic_cases
    return [sample [dict merge $logic_base [dict get $logic_cases $name]]]
}
proc logic_check {name} {
    set data [logic_case $name]
    return [frames::check_logic $data [frames::half_vdd $data vdd_pin] 0.0]
}
check "logic, good edges at 1.4 ns pass with their delay" {logic_check good_1p4} 1.4e-9 1e-12
check "logic, longest delay on the later flop" {logic_check s400_later} 1.8e-9 1e-12
check "logic, longest delay on the earlier flop" {logic_check s390_later} 1.8e-9 1e-12
fails "logic, a late flop edge" {logic_check s390_late} "S390 changes at 17.400 ns, 7.40 ns after the rising edge of ckn*"
fails "logic, a change after the falling edge is late for a rising-edge flop" {logic_check s390_after_falling_edge} "S390 changes at 21.400 ns, 11.40 ns after*"
check "logic, a change before the clock's first rising edge is not judged" {logic_check s390_before_any_edge} 1.4e-9 1e-12
fails "logic, a late change after the first edge fails when an earlier one is not judged" {logic_check s390_before_edge_then_late} "S390 changes at 17.000 ns, 7.00 ns after*"
fails "logic, a late order flop" {logic_check ord_late} "ORD changes at 35.000 ns, 5.00 ns after the rising edge of troa*"
fails "logic, a late fall counts as a change" {logic_check s400_late_falling} "S400 changes at 26.000 ns, 6.00 ns after*"
fails "logic, a double trip" {logic_check trob_double} "TROB changes 3 times between 0.000 and 40.000 ns*"
fails "logic, the most changes, later stretch" {logic_check tror_two_trips_then_three} "TROR changes 3 times between 25.000 and 60.000 ns*"
fails "logic, the most changes, earlier stretch" {logic_check tror_three_trips_then_two} "TROR changes 3 times between 0.000 and 20.000 ns*"
fails "logic, a trip during the reset" {logic_check trip_in_reset} "TROA changes 2 times between 40.000 and 45.000 ns*"
check "logic, a late edge before the check starts is not judged" {
    set data [logic_case s390_late]
    frames::check_logic $data [frames::half_vdd $data vdd_pin] 18e-9
} 1.4e-9 1e-12
fails "logic, a missing column" {
    set data [logic_case good_1p4]
    dict unset data ord
    frames::check_logic $data [frames::half_vdd $data vdd_pin] 0.0
} "waveform has no column ord"
fails "logic, a garbled column" {wave::read [file join $cases logic_garbled.dat]} "*'1.8x' is not a number"

# every whole-macro post script fails on a late flop edge, and prints no figure
# (the clock steps at the first time point after 0.3 us, S390 at the first one 10 ns after that:
# at least 5 ns apart at half the supply, whatever the spacing of the points)
proc late_flop {data} {
    set t [dict get $data time]
    set edge [lsearch -inline -real -bisect $t 0.3e-6]
    set edge [lindex $t [expr {[lsearch -exact -real $t $edge] + 1}]]
    set q ""
    foreach x $t {
        if {$x >= $edge + 10e-9} {
            set q $x
            break
        }
    }
    dict set data ckn [lmap x $t {expr {$x >= $edge ? 1.8 : 0.0}}]
    dict set data s390 [lmap x $t {expr {$x >= $q ? 1.8 : 0.0}}]
    return $data
}
# extra: the arguments after the waveform (the subtract bench's power report)
foreach {name post extra data} [list \
    subtract $subtract_post [list $power] [subtract_run $four 0] \
    ripple $ripple_post {} [ripple_frames {190e-9 190.5e-9 189e-9 191e-9 192e-9}] \
    sweep $sweep_post {} [sweep_run 1.0] \
    enable $enable_post {} [enable_run {190e-9 190e-9 190e-9 190e-9 190e-9 190e-9}]] {
    set path [file join $scratch $name.dat]
    write_dat $path $data
    check "$name post script passes with the flops still" {catch {exec tclsh $post $path {*}$extra}} 0
    write_dat $path [late_flop $data]
    check "$name post script fails on a late flop edge" {catch {exec tclsh $post $path {*}$extra} out} 1
    check "$name post script names the late edge and prints no figure" {
        catch {exec tclsh $post $path {*}$extra} out
        expr {[string match "*S390 changes at*" $out] && ![regexp { = } $out]}
    } 1
}
check "kept case post script prints lock cycles when the flops are still" {
    write_dat [file join $scratch kept.dat] [subtract_run $four 0]
    regexp {lock_cycles = ([0-9.]+)} [exec tclsh [file join $here .. benches kept_post.tcl] [file join $scratch kept.dat]] -> c
    set c
} 0.8 1e-3
check "kept case post script fails on a late flop edge" {
    set d [late_flop [subtract_run $four 0]]
    write_dat [file join $scratch kept.dat] $d
    catch {exec tclsh [file join $here .. benches kept_post.tcl] [file join $scratch kept.dat]}
} 1

puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
