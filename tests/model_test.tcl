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
set closed {start 1.0e-6 cki 1.1e-6 cko_ns 190.01 code 73 trim 32 replica_trip_ns 394.8 replica_code 73 read_troa_ns 148.3 master_code 73}
set open {start 1.002e-6 cki 1.101e-6 cko_ns 190.02 code 72 trim 32 replica_trip_ns 396.92 replica_code 71 read_troa_ns 150.40 master_code 71}
set transistors {start 1.0e-6 cki 1.1e-6 cko_ns 189.96 code 72 trim 31 replica_trip_ns 396.99 replica_code 71 read_troa_ns 150.28 master_code 71}
set compared [dict merge [model::closed_diff $closed $transistors] [model::replica_diff $open $transistors] \
    [model::master_diff $open $transistors]]
check "compare: CKO" {dict get $compared cko_diff_ns} 0.05 1e-9
check "compare: code, model less transistors" {dict get $compared code_diff_lsb} 1
check "compare: trim" {dict get $compared trim_diff_lsb} 1
check "compare: replica open loop" {dict get $compared replica_discharge_diff_ns} -0.07 1e-9
check "compare: master A open loop" {dict get $compared master_discharge_diff_ns} 0.12 1e-9
check "compare in the other order: code" {dict get [model::closed_diff $transistors $closed] code_diff_lsb} -1
check "compare in the other order: CKO" {dict get [model::closed_diff $transistors $closed] cko_diff_ns} 0.05 1e-9
check "compare in the other order: replica" {dict get [model::replica_diff $transistors $open] replica_discharge_diff_ns} 0.07 1e-9
check "compare in the other order: master A" {dict get [model::master_diff $transistors $open] master_discharge_diff_ns} -0.12 1e-9
fails "compare with the replica at another code" {model::replica_diff $closed $transistors} \
    "*replica discharge ran at code 73, the transistors' at 71*"
fails "compare with the masters held at another code" {model::master_diff $closed $transistors} \
    "*masters were held at code 73, the transistors' at 71*"
fails "compare the replica in another cycle" {model::replica_diff [dict replace $open cki 1.6e-6] $transistors} \
    "*replica discharge starts at 1.600 us, the transistors' at 1.100 us*"
fails "compare master A in another frame" {model::master_diff [dict replace $open start 3.0e-6] $transistors} \
    "*frame starts at 3.000 us, the transistors' at 1.000 us*"
fails "compare without the transistors' replica" {model::replica_diff $open [dict remove $transistors replica_trip_ns]} \
    "no replica_trip_ns in the transistors figures"
fails "compare with a garbled figure" {model::master_diff [dict replace $open read_troa_ns 150.4x] $transistors} \
    "*read_troa_ns is not a number*"
fails "compare without the model's code" {model::closed_diff [dict remove $closed code] $transistors} \
    "no code in the model figures"

# a synthetic whole-macro waveform: reset release at 100 ns, LOCK at 600 ns, one frame from 1 us
# with 240/50 ns inputs; CKI at 1.1 us and TROR 396 ns later; READ at 1.42 us, TROA at 1.57 us,
# TROB at 1.76 us, so CKO is 190 ns; code 72, trim 32. The flops change 0.3 ns after their clock
# edges (S390 on ckn at 1.49 us, S400 on cksb at 1.5 us, ORD on TROA), each comparator once between
# edges of its reset (PRER, PREM); late moves S390 7 ns after its edge; step moves the code from 72
# to 71 at 1.02 us, after the frame's start and before its first CKI and ARM
proc macro_wave {path {drop {}} {swap 0} {late 0} {step 0}} {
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
    set high {code3_pin code6_pin trim5_pin}
    if {$step} {
        dict set edges code3_pin {1.02e-6}
        dict set edges code0_pin {1.02e-6}
        dict set edges code1_pin {1.0203e-6}
        dict set edges code2_pin {1.0206e-6}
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
                    set level [expr {$name in $high}]
                    foreach e [dict get $edges $name] {
                        if {$e < $t || ($e == $t && $side eq "after")} {
                            set level [expr {1 - $level}]
                        }
                    }
                    lappend row [expr {$level * $vdd}]
                } elseif {$name in $high} {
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
check "figures: the replica's code" {dict get $figures replica_code} 72
check "figures: the masters' code" {dict get $figures master_code} 72
check "figures: the frame's start" {expr {[dict get $figures start] * 1e6}} 1.0 1e-9
check "figures: the replica's CKI" {expr {[dict get $figures cki] * 1e6}} 1.1 1e-9
macro_wave $wave {} 0 0 1
set figures [model::figures [wave::read $wave]]
check "figures with a code step before the first CKI: the frame's code" {dict get $figures code} 72
check "figures with a code step before the first CKI: the replica's code" {dict get $figures replica_code} 71
check "figures with a code step before the first CKI: the masters' code" {dict get $figures master_code} 71
fails "compare a replica read at the frame's code with one read at its own" \
    {model::replica_diff [dict replace $figures replica_code 72] $figures} "*ran at code 72, the transistors' at 71*"
set trace [model::code_trace [wave::read $wave]]
check "code trace: the start and one change" {llength $trace} 2
check "code trace: the start" {lindex $trace 0} {0.0 72}
check "code trace: the step, dated by its first bit" {lindex $trace 1 1} 71
check "code trace: its time" {lindex $trace 1 0} 1020.0 1e-6
set r [model::replica_at [wave::read $wave] 1.102e-6]
check "replica of the cycle at 1.1 us" {dict get $r replica_trip_ns} 396.0 1e-6
check "replica's code of that cycle" {dict get $r replica_code} 71
fails "replica of a cycle that is not there" {model::replica_at [wave::read $wave] 1.2e-6} "*cki does not rise*"
macro_wave $wave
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

# the logic deck: CKS edges every 10 ns from 10 ns (rises at 10, 30 ns ...), CKI 0.66 ns after the
# rise at 30 ns; TROR rises 0.05, 0.10 ... 0.50 ns after the edges from 10 ns on and falls 8 ns
# later; S400 reads those before 0.2 ns after a rise, S390 those before 0.35 ns after a fall. swap
# has S390 read the latest arrival and miss the earliest
proc logic_wave {path {drop {}} {swap 0}} {
    set tror {}
    foreach k {0 1 2 3 4 5 6 7 8 9} {
        set rise [expr {10e-9 * ($k + 1) + 0.05e-9 + 0.05e-9 * $k}]
        lappend tror $rise [expr {$rise + 8e-9}]
    }
    set edges [dict create cks_source [lmap k {1 2 3 4 5 6 7 8 9 10 11} {expr {10e-9 * $k}}] \
        cki {30.66e-9} tror $tror s400 {10.3e-9 50.3e-9} s390 {20.3e-9 80.3e-9}]
    if {$swap} {
        dict set edges s390 {40.3e-9 80.3e-9 100.3e-9}
    }
    set names [lmap n {time vdd_pin cks_source tror s390 s400 cki} {expr {$n in $drop ? [continue] : $n}}]
    set times {0.0 116e-9}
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
set wave [file join $scratch logic.dat]
logic_wave $wave
set timing [model::logic_timing [wave::read $wave]]
check "logic: the controller's delay" {dict get $timing phase_delay_ns} 0.66 1e-6
check "logic: S400's instant" {dict get $timing sample_rise_ns} 0.2 1e-6
check "logic: S390's instant" {dict get $timing sample_fall_ns} 0.35 1e-6
logic_wave $wave {} 1
fails "logic: a later arrival read after an earlier one missed" {model::logic_timing [wave::read $wave]} "*is missed before one*"
logic_wave $wave {cki}
fails "logic: no CKI" {model::logic_timing [wave::read $wave]} "*no column cki*"
check "sampling instant from reads in any order" {model::sampling_instant {{0.3 0} {0.1 1} {0.4 0} {0.0 1} {0.2 1}}} 0.25 1e-9
check "sampling instant, one step later" {model::sampling_instant {{0.3 1} {0.1 1} {0.4 0} {0.0 1} {0.5 0}}} 0.35 1e-9
fails "sampling instant with every arrival read" {model::sampling_instant {{0.1 1} {0.2 1} {0.3 1}}} "*does not straddle*"
fails "sampling instant with a lone miss" {model::sampling_instant {{0.1 1} {0.2 1} {0.3 0}}} "*does not straddle*"

# the cycles deck: the replica's threshold at the crossing 0.6 mV lower in cycle 3 than in cycle 5,
# the masters' 0.4 mV (A) and 1.0 mV (B) lower in the second frame, so droop_master is their mean.
# Delays at code 73 with C 4 pF and 10 uA from both tables: the replica's ramp 4 pF x (1.8 - 0.8872) V
# / 10 uA = 365.12 ns of its 389.2 ns; A's 364.88 of 379.2 ns; B's with g_B 0.96, 380.0 of 389.3 ns
set log [join [lines model_cycles_log.txt] "\n"]
set p [dict create vdd_ref_v 1.8 c_f 4e-12 gain_a 1.0 gain_b 0.96 gain_r 1.0 i_master_73_a 1e-5 i_replica_73_a 1e-5]
set t [model::thresholds $log 0.9005 $p 73]
check "thresholds: the replica's pedestal" {dict get $t pedestal_r_v} -0.0005 1e-9
check "thresholds: the replica's fall" {dict get $t fall_r_v} 0.0128 1e-9
check "thresholds: the replica's delay, less its ramp" {dict get $t delay_r_ns} 24.08 1e-6
check "thresholds: A's pedestal from the first frame" {dict get $t pedestal_a_v} -0.0015 1e-9
check "thresholds: B's fall from the first frame" {dict get $t fall_b_v} 0.0112 1e-9
check "thresholds: A's delay" {dict get $t delay_a_ns} 14.32 1e-6
check "thresholds: B's delay with its own gain" {dict get $t delay_b_ns} 9.3 1e-6
check "thresholds: the replica's droop, cycle 5 less cycle 3" {dict get $t droop_replica_v} 0.0006 1e-9
check "thresholds: the masters' droop, the mean of A and B" {dict get $t droop_master_v} 0.0007 1e-9
fails "thresholds without cycle 3" {model::thresholds [join [lsearch -all -inline -not [split $log "\n"] "replica: cycle = 3 *"] "\n"] 0.9005 $p 73} \
    "*no replica trip in cycle 3*"
fails "thresholds with one frame" {model::thresholds [join [lsearch -all -inline -not [split $log "\n"] "frame: number = 1 *"] "\n"] 0.9005 $p 73} \
    "*1 frames*"
fails "thresholds with masters that did not trip" \
    {model::thresholds [string map {"hold_a_v = 0.8815" "hold_a_v = 0.8955"} $log] 0.9005 $p 73} "*master a's hold*did not trip*"
fails "thresholds with a garbled number" {model::thresholds [string map {"tro = 2.0093E-06" "tro = 2.0093Q-06"} $log] 0.9005 $p 73} \
    "*tro is not a number*"
fails "thresholds without the dac table at the code" {model::thresholds $log 0.9005 $p 74} "*no number i_master_74_a*"
fails "thresholds with a trip before the ramp's end" {model::thresholds $log 0.9005 [dict replace $p i_replica_73_a 9e-6] 73} \
    "*register r's delay*before the model's ramp ends*"

# the cycles deck's code: replica current 5 uA + 0.1 uA a code, C 4 pF, g_R 1, swing 0.9 V, so
# 3.6 pC / I <= 365 ns at I >= 9.863 uA, code 49; g_R 0.5 halves the current, code 148 is beyond
set p [dict create c_f 4e-12 gain_r 1.0]
for {set k 0} {$k < 128} {incr k} {
    dict set p i_replica_${k}_a [expr {5e-6 + 0.1e-6 * $k}]
}
check "cycle code: the lowest within 365 ns" {model::cycle_code $p 0.9} 49
check "cycle code: a longer target, a lower code" {model::cycle_code $p 0.9 401e-9} 40
fails "cycle code: no code fast enough" {model::cycle_code [dict replace $p gain_r 0.5] 0.9} "*no code discharges*"
fails "cycle code: a missing table entry" {model::cycle_code [dict remove $p i_replica_20_a] 0.9} "*no positive i_replica_20_a*"
fails "cycle code: a garbled C" {model::cycle_code [dict replace $p c_f 4e-12x] 0.9} "*no number c_f*"

# dead time and lag through the 20% and 63.2% points: tau 100 ns alone passes them at 22.314 and
# 99.967 ns; 50 ns later with a dead time of 50 ns
check "delayed lag: first order, no dead time" {lindex [model::delayed_lag 22.3144e-9 99.9672e-9] 0} 0.0 1e-12
check "delayed lag: first order, its tau" {lindex [model::delayed_lag 22.3144e-9 99.9672e-9] 1} 100e-9 1e-12
check "delayed lag: the dead time" {lindex [model::delayed_lag 72.3144e-9 149.9672e-9] 0} 50e-9 1e-12
check "delayed lag: its tau" {lindex [model::delayed_lag 72.3144e-9 149.9672e-9] 1} 100e-9 1e-12
fails "delayed lag ahead of a first-order one" {model::delayed_lag 10e-9 100e-9} "*ahead of a first-order lag*"
fails "delayed lag with its points in the wrong order" {model::delayed_lag 150e-9 72e-9} "*not after its 20%*"
fails "delayed lag with a garbled point" {model::delayed_lag 72e-9x 150e-9} "*is not a number*"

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
