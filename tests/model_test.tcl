# known-answer tests of the model bench's measurements (benches/model_measure.tcl)
# run: tclsh tests/model_test.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches model_measure.tcl]
set cases [file join $here cases]

source [file join $here harness.tcl]

proc lines {name} {
    global cases
    set fh [open [file join $cases $name] r]
    set text [read $fh]
    close $fh
    return [split $text "\n"]
}

# relock: decisions every 500 ns, the step at 10000 ns
check "relock after two out-of-window results" {model::relock [lines model_relock_two_out.txt] 10000.0} 2.54 1e-9
check "relock counts from the last excursion, not the first" {model::relock [lines model_relock_late.txt] 10000.0} 6.54 1e-9
check "relock counts LOCK low as out of the window" {model::relock [lines model_relock_lock_low.txt] 10000.0} 4.54 1e-9
check "relock of a loop that never leaves its window" {model::relock [lines model_relock_never_out.txt] 10000.0} 0.0 1e-9
fails "relock with a garbled number" {model::relock [lines model_relock_garbled.txt] 10000.0} "*is not a number*"
fails "relock with too few decisions after the step" {model::relock [lines model_relock_short.txt] 10000.0} "*decisions after the step*"
fails "relock with a short line" {model::relock [list "10270.000 1.8 27 10 72 32 1"] 10000.0} "*not 9*"
fails "relock still out at the end" {model::relock [lrange [lines model_relock_two_out.txt] 0 3] 9000.0 2} "*out of its window at the last decision*"

check "back in the window with ten decisions left" {model::back [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {list [expr {10020.0 + 500.0 * $k}] [expr {$k >= 2}]}] 10000.0} 2.04 1e-9
fails "back in the window only four decisions before the end" \
    {model::back [lmap k {0 1 2 3 4 5 6 7 8 9 10 11} {list [expr {10020.0 + 500.0 * $k}] [expr {$k >= 8}]}] 10000.0} \
    "*back only 4 decisions before the end*"

# decisions of a whole-macro waveform: CKI at 0.1, 0.6 and 1.1 us; read 405 ns after each. Cycle 1
# in the window (S400 high, S390 low, LOCK high), cycle 2 early (S390 high too), cycle 3 with LOCK low
proc decision_wave {path {drop {}}} {
    set edges [dict create cki {0.1e-6 0.5e-6 0.6e-6 1.0e-6 1.1e-6 1.5e-6} \
        s400 {0.5003e-6 0.52e-6 1.0003e-6 1.02e-6 1.5003e-6 1.52e-6} s390 {0.9903e-6 1.0103e-6} \
        lock_pin {0.05e-6 1.05e-6}]
    set names [lmap n {time vdd_pin cki s390 s400 lock_pin} {expr {$n in $drop ? [continue] : $n}}]
    set times {0.0 1.6e-6}
    dict for {name list} $edges {
        lappend times {*}$list
    }
    set fh [open $path w]
    puts $fh [join $names " "]
    foreach t [lsort -real -unique $times] {
        foreach side {before after} {
            set row {}
            foreach name $names {
                if {$name eq "time"} {
                    lappend row $t
                } elseif {$name eq "vdd_pin"} {
                    lappend row 1.8
                } else {
                    set level 0
                    foreach e [dict get $edges $name] {
                        if {$e < $t || ($e == $t && $side eq "after")} {
                            set level [expr {1 - $level}]
                        }
                    }
                    lappend row [expr {$level * 1.8}]
                }
            }
            puts $fh [join $row " "]
        }
    }
    close $fh
}
set scratch [file join [pwd] build tests model]
file mkdir $scratch
set wave [file join $scratch decisions.dat]
decision_wave $wave
set found [model::decisions [wave::read $wave]]
check "decisions: three cycles" {llength $found} 3
check "decisions: the first in the window, 420 ns after CKI" {lindex $found 0} {520.0 1}
check "decisions: early is out" {lindex $found 1 1} 0
check "decisions: LOCK low is out" {lindex $found 2 1} 0
decision_wave $wave {s390}
fails "decisions without S390" {model::decisions [wave::read $wave]} "*no column s390*"

# the model against the transistors: closed loop for CKO and the code, open loop for the discharges
set closed {cko_ns 190.01 code 73 trim 32 replica_trip_ns 394.8 read_troa_ns 148.3}
set open {cko_ns 190.02 code 72 trim 32 replica_trip_ns 396.92 read_troa_ns 150.40}
set transistors {cko_ns 189.96 code 72 trim 31 replica_trip_ns 396.99 read_troa_ns 150.28}
set compared [dict merge [model::closed_diff $closed $transistors] [model::open_diff $open $transistors]]
check "compare: CKO" {dict get $compared cko_diff_ns} 0.05 1e-9
check "compare: code, model less transistors" {dict get $compared code_diff_lsb} 1
check "compare: trim" {dict get $compared trim_diff_lsb} 1
check "compare: replica open loop" {dict get $compared replica_discharge_diff_ns} -0.07 1e-9
check "compare: master A open loop" {dict get $compared master_discharge_diff_ns} 0.12 1e-9
check "compare in the other order: code" {dict get [model::closed_diff $transistors $closed] code_diff_lsb} -1
check "compare in the other order: CKO" {dict get [model::closed_diff $transistors $closed] cko_diff_ns} 0.05 1e-9
set swapped [model::open_diff $transistors $open]
check "compare in the other order: replica" {dict get $swapped replica_discharge_diff_ns} 0.07 1e-9
check "compare in the other order: master A" {dict get $swapped master_discharge_diff_ns} -0.12 1e-9
fails "compare with the open loop at another code" {model::open_diff $closed $transistors} \
    "*open-loop model ran at code 73, the transistors at 72*"
fails "compare without the transistors' replica" {model::open_diff $open [dict remove $transistors replica_trip_ns]} \
    "no replica_trip_ns in the transistors figures"
fails "compare with a garbled figure" {model::open_diff [dict replace $open read_troa_ns 150.4x] $transistors} \
    "*read_troa_ns is not a number*"
fails "compare without the model's code" {model::closed_diff [dict remove $closed code] $transistors} \
    "no code in the model figures"

# a synthetic whole-macro waveform: reset release at 100 ns, LOCK at 600 ns, one frame from 1 us
# with 240/50 ns inputs; CKI at 1.1 us and TROR 396 ns later; READ at 1.42 us, TROA at 1.57 us,
# TROB at 1.76 us, so CKO is 190 ns; code 72, trim 32. The flops change 0.3 ns after their clock
# edges (S390 on ckn at 1.49 us, S400 on cksb at 1.5 us, ORD on TROA), each comparator once between
# edges of its reset (PRER, PREM); late moves S390 7 ns after its edge
proc macro_wave {path {drop {}} {swap 0} {late 0}} {
    set vdd 1.8
    set edges [dict create rst_n_pin {0.1e-6} lock_pin {0.6e-6} arm_pin {1.08e-6 1.42e-6} \
        cka_pin {1.1e-6 1.34e-6} ckb_pin {1.1e-6 1.15e-6} cko_pin {1.57e-6 1.76e-6} \
        cki {1.1e-6 1.5e-6} tror {1.496e-6 1.52e-6} read {1.42e-6 1.94e-6} \
        troa {1.57e-6 1.99e-6} trob {1.76e-6 1.99e-6} \
        ckn {1.49e-6 1.5e-6} cksb {1.5e-6 1.51e-6} s390 {1.4903e-6} s400 {1.5003e-6} \
        ord {1.5703e-6} prer {1.51e-6 1.53e-6} prem {1.98e-6 2.0e-6}]
    if {$late} {
        dict set edges s390 {1.497e-6}
    }
    if {$swap} {
        dict set edges tror {1.1e-6 1.52e-6}
        dict set edges cki {1.496e-6 1.5e-6}
    }
    set names {time vdd_pin rst_n_pin lock_pin arm_pin cka_pin ckb_pin cko_pin}
    foreach k {0 1 2 3 4 5 6} {lappend names code${k}_pin}
    foreach k {0 1 2 3 4 5} {lappend names trim${k}_pin}
    lappend names vc_a vc_b vc_r troa trob tror read cki s390 s400 ord ckn cksb prem prer
    set names [lmap n $names {expr {$n in $drop ? [continue] : $n}}]
    set times {0.0 2.05e-6}
    dict for {name list} $edges {
        lappend times {*}$list
    }
    set times [lsort -real -unique $times]
    set fh [open $path w]
    puts $fh [join $names " "]
    foreach t $times {
        foreach side {before after} {
            set row {}
            foreach name $names {
                if {$name eq "time"} {
                    lappend row $t
                } elseif {$name eq "vdd_pin"} {
                    lappend row $vdd
                } elseif {[dict exists $edges $name]} {
                    set level 0
                    foreach e [dict get $edges $name] {
                        if {$e < $t || ($e == $t && $side eq "after")} {
                            set level [expr {1 - $level}]
                        }
                    }
                    lappend row [expr {$level * $vdd}]
                } elseif {$name in {code3_pin code6_pin trim5_pin}} {
                    lappend row $vdd
                } elseif {[string match vc_* $name]} {
                    lappend row 1.0
                } else {
                    lappend row 0.0
                }
            }
            puts $fh [join $row " "]
        }
    }
    close $fh
}

set wave [file join $scratch macro.dat]
macro_wave $wave
set figures [model::figures [wave::read $wave]]
check "figures: CKO at 240/50" {dict get $figures cko_ns} 190.0 1e-6
check "figures: replica discharge" {dict get $figures replica_trip_ns} 396.0 1e-6
check "figures: READ to TROA" {dict get $figures read_troa_ns} 150.0 1e-6
check "figures: lock" {dict get $figures lock_cycles} 1.0 1e-9
check "figures: code" {dict get $figures code} 72
check "figures: trim" {dict get $figures trim} 32
macro_wave $wave {} 1
fails "figures with TROR before CKI" {model::figures [wave::read $wave]} "*tror does not rise after cki*"
macro_wave $wave {troa}
fails "figures without TROA" {model::figures [wave::read $wave]} "*no column troa*"
macro_wave $wave {} 0 1
fails "the transistor run's check with S390 7 ns after its clock edge" \
    {set d [wave::read $wave]; frames::check_logic $d [frames::half_vdd $d vdd_pin] 0.0} "*latch changed state*"
macro_wave $wave
check "the transistor run's check passes the synthetic run" \
    {set d [wave::read $wave]; expr {[frames::check_logic $d [frames::half_vdd $d vdd_pin] 0.0] * 1e9}} 0.3 1e-6

macro_wave $wave
set cycles [model::cycles [wave::read $wave]]
check "cycles: one cycle" {llength $cycles} 1
check "cycles: trip" {expr {[lindex $cycles 0 2] * 1e9}} 396.0 1e-6
check "cycles: code" {lindex $cycles 0 1} 72
check "pair: matched within 5 ns" {llength [model::pair {{1.0e-6 72 396e-9}} {{1.003e-6 71 399e-9}} 0.0]} 1
fails "pair: no partner" {model::pair {{1.0e-6 72 396e-9}} {{1.01e-6 71 399e-9}} 0.0} "*no cycle of the other run*"

# block logs and lags
check "pairs: two keys" {dict get [model::one "bias corner: vdd = 1.8 i1_a = 2.86E-06 vts_v = 0.9" "bias corner:"] i1_a} 2.86e-6 1e-12
fails "pairs: garbled value" {model::one "bias corner: vdd = 1.8 i1_a = 2.86Q-06" "bias corner:"} "*is not a number*"
fails "pairs: missing line" {model::one "bias supply: vdd = 1.62 i1_a = 2.5e-6" "bias corner:"} "*not one*"
foreach tau {100e-9 300e-9} {
    # the half point of the lagged ramp for this tau, found by a fine scan, then inverted
    set s 0.5e-6
    while {[model::lagged_ramp $tau 1e-6 $s] < 0.5} {
        set s [expr {$s + 1e-11}]
    }
    check "lag from the half point, tau $tau" {model::lag_from_half 1e-6 $s} $tau [expr {$tau * 1e-3}]
}
fails "lag ahead of the ramp" {model::lag_from_half 1e-6 0.4e-6} "*leads*"
foreach tau {50e-9 150e-9 400e-9} {
    set reached [model::lagged_ramp $tau 1e-6 0.7e-6]
    check "lag from the fraction reached at 0.7 us, tau $tau" {model::lag_from_fraction 1e-6 0.7e-6 $reached} $tau [expr {$tau * 1e-6}]
}
check "a lag of 150 ns reaches 0.551 of a 1 us ramp at 0.7 us" {model::lagged_ramp 150e-9 1e-6 0.7e-6} 0.5514 1e-4
fails "lag with a fraction ahead of the ramp" {model::lag_from_fraction 1e-6 0.7e-6 0.71} "*leads the ramp*"
fails "lag with a response that never moved" {model::lag_from_fraction 1e-6 0.7e-6 -0.01} "*hardly moved*"
fails "lag with a garbled fraction" {model::lag_from_fraction 1e-6 0.7e-6 0.5x} "*not a number*"

puts "model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
