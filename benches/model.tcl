# model bench: block runs at the corner give the model's parameters, the model runs the whole
# macro's fixture, and at tt the transistors run the same fixture to the first locked 240/50 frame
# usage (from the project's root, under signoff): tclsh benches/model.tcl [full|only|ctrl]
#   full  prints cko_diff_ns at tt and relock_cycles at every corner, with the figures compared
#   only  prints the model's own cko_190_ns from block runs and the model alone
#   ctrl  the block runs alone: writes model.params in $SIGNOFF_DIR for the controller's bench
#   step  the model and the transistors through VDD from 1.8 to 1.62 V in 1 us after lock, cycle by
#         cycle (a recorded run at tt, outside CI)
#   ramps the model alone through supply and temperature ramps over milliseconds (outside CI)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model_measure.tcl]

namespace eval bench {
    variable root
    variable env_dir
    variable wait_file
}
set bench::root $root

proc bench::need {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set: the model bench runs under signoff"
    }
    return $env($name)
}

# signoff's start-up file for ngspice (ngbehavior=hsa and the project's source path), from the
# folder above the run's own
proc bench::spiceinit {dir} {
    set up $dir
    for {set k 0} {$k < 6} {incr k} {
        set up [file dirname $up]
        set candidate [file join $up spice .spiceinit]
        if {[file exists $candidate]} {
            return $candidate
        }
    }
    error "no signoff start-up file spice/.spiceinit above $dir"
}

# one ngspice run of a deck in its own folder, with the header and netlist after the title line
proc bench::simulate {name deck {extra {}}} {
    variable root
    set dir [file join [bench::need SIGNOFF_DIR] $name]
    file delete -force $dir
    file mkdir $dir
    file copy [bench::spiceinit [bench::need SIGNOFF_DIR]] [file join $dir .spiceinit]
    set fh [open [file join $root $deck] r]
    set lines [split [read $fh] "\n"]
    close $fh
    set text [lindex $lines 0]\n
    append text ".include [bench::need SIGNOFF_HEADER]\n.include [bench::need SIGNOFF_NETLIST]\n"
    foreach line $extra {
        append text $line\n
    }
    append text [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
    set fh [open [file join $dir run.sp] w]
    puts -nonewline $fh $text
    close $fh
    set start [clock milliseconds]
    # notes on stderr would split the result lines on stdout: they go to a file of their own
    if {[catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b run.sp > run.log 2> run.err"} message]} {
        error "$name: ngspice failed ($message), see $dir/run.log"
    }
    set fh [open [file join $dir run.log] r]
    set log [read $fh]
    close $fh
    set fh [open [file join $dir run.err] r]
    set err [read $fh]
    close $fh
    foreach line [split $log\n$err "\n"] {
        if {[regexp {^\s*Error} $line] || [regexp {simulation\(s\) aborted} $line]} {
            error "$name: $line (see $dir/run.log)"
        }
    }
    puts [format "%s: %.1f s of ngspice" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
    return [list $dir $log]
}

# the model's parameters from the blocks and core decks' logs
proc bench::parameters {blocks core} {
    set p [dict create vdd_ref_v [bench::need SIGNOFF_VDD] temp_ref_c [bench::need SIGNOFF_TEMP] tick_ns 2.0]
    set vref [dict get $p vdd_ref_v]

    # dac table: i1 at code 64 is the table's reference
    set k 0
    foreach row [model::pairs $blocks "code "] {
        dict set p i_master_${k}_a [dict get $row i_master_a]
        dict set p i_replica_${k}_a [dict get $row i_replica_a]
        if {$k == 64} {
            dict set p i1_dac_a [dict get $row i1_a]
        }
        incr k
    }
    if {$k != 128} {
        error "the blocks run gave $k codes, not 128"
    }

    # bias: the corner, two supplies, two temperatures
    set corner [model::one $blocks "bias corner:"]
    set i1 [dict get $corner i1_a]
    set r [expr {$vref / (2.0 * $i1)}]
    dict set p r_bias_ohm $r
    set supplies [model::pairs $blocks "bias supply:"]
    set temps [model::pairs $blocks "bias temperature:"]
    if {[llength $supplies] != 2 || [llength $temps] != 2} {
        error "the blocks run gave [llength $supplies] supplies and [llength $temps] temperatures, not two each"
    }
    lassign $supplies lo hi
    set vlo [dict get $lo vdd]
    set vhi [dict get $hi vdd]
    set glo [expr {[dict get $lo i1_a] * 2.0 * $r / $vlo}]
    set ghi [expr {[dict get $hi i1_a] * 2.0 * $r / $vhi}]
    dict set p i1_supply_per_v [expr {($ghi - $glo) / ($vhi - $vlo)}]
    dict set p vts_offset_v [expr {[dict get $corner vts_v] - $vref / 2.0}]
    dict set p vts_supply_per_v [expr {([dict get $hi vts_v] - [dict get $lo vts_v]) / ($vhi - $vlo) - 0.5}]
    lassign $temps cold hot
    set span [expr {[dict get $hot temp] - [dict get $cold temp]}]
    dict set p i1_temp_per_k [expr {([dict get $hot i1_a] - [dict get $cold i1_a]) / ($i1 * $span)}]
    dict set p vts_temp_per_k [expr {([dict get $hot vts_v] - [dict get $cold vts_v]) / $span}]

    # lags: the code step's edge at 200.1 ns; VDD's ramp from 1 to 2 us. The masters' gate line as a
    # dead time and a lag through its 20% and 63% points
    if {![regexp {replica 63% at (\S+), master 63% at (\S+); i1 from \S+ to \S+, half at (\S+)} $blocks -> g0 gn half]} {
        error "the blocks run gave no lag line"
    }
    dict set p tau_g0_ns [expr {($g0 - 200.1e-9) * 1e9}]
    lassign [model::delayed_lag [expr {[dict get [model::one $blocks "master lag:"] at_20] - 200.1e-9}] \
        [expr {$gn - 200.1e-9}]] dead tau
    dict set p dead_gn_ns [expr {$dead * 1e9}]
    dict set p tau_gn_ns [expr {$tau * 1e9}]
    dict set p tau_bias_ns [expr {[model::lag_from_half 1e-6 [expr {$half - 1e-6}]] * 1e9}]

    # registers: swing to the crossing and the time to it give C from register A, g_B and g_R; the
    # thresholds and delays come from the cycles deck (bench::thresholds)
    set probes [model::one $core "probes:"]
    set frame [model::one $core "frame:"]
    set trims [model::pairs $core "trims:"]
    if {[llength $trims] != 2} {
        error "the core run gave [llength $trims] trim runs, not two"
    }
    foreach name {a b r} {
        set reg [model::one $core "register $name:"]
        set start [dict get $frame [expr {$name eq "r" ? "cki" : "read"}]]
        set cross [dict get $reg cross]
        set delay($name) [expr {[dict get $frame tro_$name] - $cross}]
        set swing($name) [expr {$vref - [dict get $reg hold_cross_v]}]
        set fall_time($name) [expr {$cross - $start}]
    }
    set c [expr {[dict get $probes i_master_a] * $fall_time(a) / $swing(a)}]
    dict set p c_f $c
    dict set p gain_a 1.0
    dict set p gain_b [expr {$c * $swing(b) / ([dict get $probes i_master_a] * $fall_time(b))}]
    dict set p gain_r [expr {$c * $swing(r) / ([dict get $probes i_replica_a] * $fall_time(r))}]

    # VTS's lag: the replica's threshold in the core run while the supply falls by 10% in 1 us,
    # against the one before the ramp, as a fraction of the static VTS's fall; the lagged ramp of
    # kt_bias_m gives that fraction at the sample's end
    set ramp [model::one $core "ramp:"]
    set vts_fall [expr {-0.1 * $vref * (0.5 + [dict get $p vts_supply_per_v])}]
    set reached [expr {([dict get $ramp hold_v] - [dict get [model::one $core "register r:"] hold_v]) / $vts_fall}]
    dict set p tau_vts_ns [expr {[model::lag_from_fraction [dict get $ramp span] \
        [expr {[dict get $ramp cki] - [dict get $ramp start]}] $reached] * 1e9}]

    # trim step from B at trims 0 and 63, less its delay
    set delay_b $delay(b)
    foreach row $trims {
        set t([expr {int([dict get $row trim])}]) [expr {[dict get $row tro_b] - [dict get $row read] - $delay_b}]
    }
    if {![info exists t(0)] || ![info exists t(63)]} {
        error "the core run lacks trim 0 or 63"
    }
    set ratio [expr {$t(0) / $t(63)}]
    dict set p trim_step [expr {($ratio - 1.0) / (31.0 + 32.0 * $ratio)}]
    dict set p swing_r_v $swing(r)
    return $p
}

# the thresholds and delays in the macro's 25-period cycles: benches/model_cycles.sp at the code
# whose replica crosses its threshold within 370 ns, after the core deck has given C
proc bench::thresholds {p vts} {
    set code [model::cycle_code $p [dict get $p swing_r_v] 370e-9]
    set bits {}
    for {set k 0} {$k < 7} {incr k} {
        lappend bits "bit$k=[expr {($code >> $k) & 1}]"
    }
    lassign [bench::simulate cycles benches/model_cycles.sp [list ".param [join $bits]"]] - log
    set t [model::thresholds $log $vts $p $code]
    puts [format "cycles at code %d: the threshold %.3f mV lower at the masters' sample end and %.3f mV at the replica's after both masters tripped" \
        $code [expr {[dict get $t droop_master_v] * 1e3}] [expr {[dict get $t droop_replica_v] * 1e3}]]
    return [dict merge $p $t [dict create cycles_code $code]]
}

proc bench::write_parameters {p path} {
    set fh [open $path w]
    dict for {key value} $p {
        puts $fh "$key = $value"
    }
    close $fh
}

# the enable wait of the model's runs: the one that the transistor run reads, so that both views
# release the reset and start their frames alike. benches/model_macro.sp starts from the operating
# point with the subtract deck's short wait; the step run keeps the product's
set bench::wait_file [file join $root build wait_short.spice]

proc bench::wait_cycles {} {
    variable wait_file
    if {![file readable $wait_file]} {
        error "no $wait_file (make cosim)"
    }
    set fh [open $wait_file r]
    set text [read $fh]
    close $fh
    if {![regexp -line {^\.param wait_cycles=([0-9]+)$} $text -> cycles] || $cycles == 0} {
        error "$wait_file sets no wait_cycles"
    }
    return $cycles
}

# the model, compiled once a run with Icarus Verilog
proc bench::model {dir args} {
    variable root
    set sources {}
    foreach name {kt_params kt_bias_m kt_dac_m kt_mirror_m kt_reg_m kt_pd_m kt_macro_m} {
        lappend sources [file join $root model $name.sv]
    }
    lappend sources [file join $root rtl kt_ctrl.sv] [file join $root benches model_tb.sv]
    set vvp [file join $dir model_tb.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -o $vvp -s model_tb -Pmodel_tb.WAIT_CYCLES=[bench::wait_cycles] \
            {*}$sources 2>@1
    }
    set log [exec vvp -n $vvp +kt_params=[file join $dir model.params] {*}$args 2>@1]
    if {[string match *FATAL* $log] || [string match *ERROR* $log]} {
        error "model: $log"
    }
    return $log
}

# the recorded comparison of the supply step: code and replica discharge time a cycle
proc bench::step {dir} {
    bench::model $dir +scenario=step +cycles=[file join $dir step.txt] +wave=[file join $dir model_step.dat] \
        +vdd_from=1.8 +vdd_to=1.62 +step_us=10.0 +stop_us=25.0
    set fh [open [file join $dir step.txt] r]
    set lines [split [read $fh] "\n"]
    close $fh
    set relock_model [model::relock $lines 10000.0]
    puts [format "model relock after the step: %.2f cycles" $relock_model]
    lassign [bench::simulate step benches/model_step.sp] step_dir -
    set model [model::cycles [wave::read [file join $dir model_step.dat]]]
    set step_data [wave::read [file join $step_dir step.dat]]
    frames::check_logic $step_data [frames::half_vdd $step_data vdd_pin] [lindex [wave::column $step_data time] 0]
    puts [format "step_relock_model_cycles = %.2f" $relock_model]
    puts [format "step_relock_transistors_cycles = %.2f" [model::back [model::decisions $step_data] 10000.0]]
    set transistors [model::cycles $step_data]
    set worst_trip 0.0
    set worst_code 0
    set fh [open [file join $dir step_cycles.txt] w]
    puts $fh "start_us code_model code_transistors trip_model_ns trip_transistors_ns"
    foreach row [model::pair $model $transistors 8e-6] {
        lassign $row start cm ct tm tt
        set shown {}
        foreach x [list $tm $tt] {
            lappend shown [if {$x > 0} {format %.3f [expr {$x * 1e9}]} else {string cat none}]
        }
        puts $fh [format "%.3f %d %d %s %s" [expr {$start * 1e6}] $cm $ct {*}$shown]
        if {$tm > 0 && $tt > 0} {
            set worst_trip [expr {max($worst_trip, abs($tm - $tt))}]
        }
        set worst_code [expr {max($worst_code, abs($cm - $ct))}]
    }
    close $fh
    puts [format "step_trip_diff_max_ns = %.4f" [expr {$worst_trip * 1e9}]]
    puts [format "step_code_diff_max_lsb = %d" $worst_code]
}

# long ramps on the model: a line a calibration cycle in ramp_supply.txt and ramp_temperature.txt
proc bench::ramps {dir temp} {
    set ramp_us 2000.0
    foreach {name vfrom vto tfrom tto} [list supply 1.62 1.98 $temp $temp temperature 1.8 1.8 -40.0 125.0] {
        set path [file join $dir ramp_$name.txt]
        bench::model $dir +scenario=ramp +cycles=$path +vdd_from=$vfrom +vdd_to=$vto \
            +temp_from=$tfrom +temp_to=$tto +ramp_us=$ramp_us +stop_us=[expr {$ramp_us + 10.0}]
        set fh [open $path r]
        set lines [split [string trim [read $fh]] "\n"]
        close $fh
        set codes {}
        set widths {}
        set drops 0
        set was 0
        foreach line $lines {
            lassign $line time vdd t phase code trim lock trip cko
            # from the ramp's start, 6.75 us: the first frame
            if {$time < 6750.0} {
                set was $lock
                continue
            }
            lappend codes $code
            if {$lock && $cko > 0} {
                lappend widths $cko
            }
            if {$was && !$lock} {
                incr drops
            }
            set was $lock
        }
        if {[llength $widths] == 0} {
            error "ramp $name: no locked frame"
        }
        set codes [lsort -integer $codes]
        set widths [lsort -real $widths]
        puts [format "ramp %s: code %d to %d, CKO at 240/50 %.3f to %.3f ns in %d locked cycles, LOCK fell %d times" \
            $name [lindex $codes 0] [lindex $codes end] [lindex $widths 0] [lindex $widths end] [llength $widths] $drops]
        puts [format "ramp_${name}_cko_min_ns = %.4f" [lindex $widths 0]]
        puts [format "ramp_${name}_cko_max_ns = %.4f" [lindex $widths end]]
        puts [format "ramp_${name}_lock_drops = %d" $drops]
    }
}

proc bench::show {figures} {
    dict for {name value} $figures {
        puts [format "%s = %s" $name [expr {[string match *_lsb $name] ? $value : [format %.4f $value]}]]
    }
}

proc bench::main {mode} {
    if {$mode ni {full only ctrl step ramps}} {
        error "mode is full, only, ctrl, step or ramps, not $mode"
    }
    set dir [bench::need SIGNOFF_DIR]
    set corner [bench::need SIGNOFF_CORNER]
    set temp [bench::need SIGNOFF_TEMP]
    lassign [bench::simulate blocks benches/model_blocks.sp [list ".csparam tcorner=$temp"]] - blocks
    lassign [bench::simulate core benches/model_core.sp] - core
    lassign [bench::simulate logic benches/model_logic.sp] logic_dir -
    set p [bench::parameters $blocks $core]
    set p [bench::thresholds $p [dict get [model::one $blocks "bias corner:"] vts_v]]
    set timing [model::logic_timing [wave::read [file join $logic_dir logic.dat]]]
    puts [format "logic: the controller's outputs %.3f ns after CKS, S400 reads TROR %.3f ns after its rise, S390 %.3f ns after its fall" \
        [dict get $timing phase_delay_ns] [dict get $timing sample_rise_ns] [dict get $timing sample_fall_ns]]
    set p [dict merge $p $timing]
    bench::write_parameters $p [file join $dir model.params]
    if {$mode eq "ctrl"} {
        return
    }

    if {$mode eq "step"} {
        set bench::wait_file [file join $bench::root build wait.spice]
        bench::step $dir
        return
    }
    if {$mode eq "ramps"} {
        bench::ramps $dir $temp
        return
    }

    # the model on the fixture
    bench::model $dir +scenario=frames +wave=[file join $dir model.dat]
    set m [model::figures [wave::read [file join $dir model.dat]]]
    puts [format "model at 240/50: CKO %.3f ns, code %d, trim %d, replica %.3f ns at code %d, READ to TROA %.3f ns at code %d, lock %.2f cycles" \
        [dict get $m cko_ns] [dict get $m code] [dict get $m trim] [dict get $m replica_trip_ns] \
        [dict get $m replica_code] [dict get $m read_troa_ns] [dict get $m master_code] [dict get $m lock_cycles]]
    if {$mode eq "only"} {
        puts [format "cko_190_ns = %.4f" [dict get $m cko_ns]]
        return
    }

    # supply step after lock
    set step_us 10.0
    bench::model $dir +scenario=step +cycles=[file join $dir step.txt] +vdd_from=1.8 +vdd_to=1.62 \
        +step_us=$step_us +stop_us=[expr {$step_us + 30.0}]
    set fh [open [file join $dir step.txt] r]
    set lines [split [read $fh] "\n"]
    close $fh
    set relock [model::relock $lines [expr {$step_us * 1000.0}]]

    puts [format "relock_cycles = %.2f" $relock]

    if {$corner eq "tt"} {
        lassign [bench::simulate macro benches/model_macro.sp] macro_dir -
        set macro_data [wave::read [file join $macro_dir macro.dat]]
        frames::check_logic $macro_data [frames::half_vdd $macro_data vdd_pin] [lindex [wave::column $macro_data time] 0]
        set x [model::figures $macro_data]
        puts [format "transistors at 240/50: CKO %.3f ns, code %d, trim %d, replica %.3f ns at code %d, READ to TROA %.3f ns at code %d, lock %.2f cycles" \
            [dict get $x cko_ns] [dict get $x code] [dict get $x trim] [dict get $x replica_trip_ns] \
            [dict get $x replica_code] [dict get $x read_troa_ns] [dict get $x master_code] [dict get $x lock_cycles]]
        bench::show [model::closed_diff $m $x]

        # open loop: the model driven by the transistors' code from the start
        set trace [file join $dir code_trace.txt]
        set fh [open $trace w]
        foreach change [model::code_trace $macro_data] {
            puts $fh [format "%.3f %d" {*}$change]
        }
        close $fh
        bench::model $dir +scenario=frames +wave=[file join $dir model_open.dat] +force_trace=$trace
        set open_data [wave::read [file join $dir model_open.dat]]
        set r [model::replica_at $open_data [dict get $x cki]]
        puts [format "model on the transistors' code: replica %.3f ns at code %d" \
            [dict get $r replica_trip_ns] [dict get $r replica_code]]
        bench::show [model::replica_diff $r $x]
        # the masters need the transistors' frame: without it the figure is left out, and signoff
        # fails its row as not measured while the other rows are judged
        if {[catch {
            set f [model::figures $open_data]
            puts [format "model on the transistors' code: first locked 240/50 frame at %.3f us, READ to TROA %.3f ns at code %d" \
                [expr {[dict get $f start] * 1e6}] [dict get $f read_troa_ns] [dict get $f master_code]]
            bench::show [model::master_diff $f $x]
        } message]} {
            puts "master_discharge_diff_ns not measured: $message"
        }
    }
}

if {[catch {bench::main [expr {[llength $argv] > 0 ? [lindex $argv 0] : "full"}]} message]} {
    puts stderr "model: $message"
    exit 1
}
