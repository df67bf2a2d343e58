# the datasheet's plots from recorded runs, drawn by gnuplot into doc/plots
# usage: tclsh benches/plots.tcl KIND INPUT OUTPUT.png LABEL
#   sweep     INPUT: a sweep run's sweep.dat          CKO error against tCKA - tCKB
#   search    INPUT: a subtract run's subtract.dat    code and trim a cycle from the reset release
#   mismatch  INPUT: a signoff run's spec/values.csv  CKO of every mismatch sample
# LABEL names the run (command, corner, commit, date) and is printed on the plot

source [file join [file dirname [info script]] frames.tcl]

namespace eval plots {}

proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (make plots installs it)"
    }
    exec gnuplot << $script
}

proc plots::write {path lines} {
    set fh [open $path w]
    puts $fh [join $lines "\n"]
    close $fh
}

# one {difference error} pair a sweep case, in ns, from the sweep bench's own post script
proc plots::sweep_points {waveform} {
    set post [file join [file dirname [info script]] sweep_post.tcl]
    set out [exec tclsh $post $waveform]
    set points {}
    foreach line [split $out "\n"] {
        if {[regexp {difference ([-0-9.]+) ns, CKO [-0-9.]+ ns, error ([-+0-9.]+) ns} $line -> x e]} {
            lappend points [list $x $e]
        }
    }
    if {[llength $points] != 13} {
        error "the sweep gave [llength $points] cases, not 13"
    }
    return $points
}

# code and trim in every replica cycle from the reset release: {cycle code trim}
proc plots::search_points {waveform} {
    set data [wave::read $waveform]
    set t [wave::column $data time]
    set release [lindex [wave::crossings $t [wave::column $data rst_n_pin] \
        [frames::half_vdd $data vdd_pin] rise] 0]
    if {$release eq ""} {
        error "RST_N never rises"
    }
    set roles [frames::pin_roles 1]
    set trace [frames::trace $data prer [dict get $roles code] [dict get $roles trim] vdd_pin $release]
    set points {}
    set cycle 0
    foreach pair $trace {
        lappend points [list $cycle {*}$pair]
        incr cycle
    }
    return $points
}

# the figures of every sample of the two mismatch rows: {row value}
proc plots::mismatch_points {csv} {
    if {![file readable $csv]} {
        error "no values file $csv"
    }
    set fh [open $csv r]
    set lines [split [string trim [read $fh]] "\n"]
    close $fh
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$csv: unexpected header"
    }
    set points {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {$row in {cko_190_mismatch cko_10_mismatch}} {
            if {![string is double -strict $value]} {
                error "$csv: '$value' is not a number"
            }
            lappend points [list $row $value]
        }
    }
    if {[llength $points] == 0} {
        error "$csv holds no mismatch sample"
    }
    return $points
}

proc plots::draw {kind input output label} {
    set folder [file join build plots]
    file mkdir $folder
    set dat [file join $folder $kind.dat]
    set head "set terminal pngcairo size 640,400 font ',10'\nset output '$output'\nset grid\nset key off\n"
    append head "set label 1 \"$label\" at screen 0.02,0.02 font ',8'\nset bmargin 5\n"
    switch -- $kind {
        sweep {
            plots::write $dat [lmap p [plots::sweep_points $input] {join $p " "}]
            plots::gnuplot "$head
set title 'CKO error against tCKA - tCKB'
set xlabel 'tCKA - tCKB (ns)'
set ylabel 'CKO - (tCKA - tCKB) (ns)'
plot '$dat' using 1:2 with linespoints pt 7"
        }
        search {
            plots::write $dat [lmap p [plots::search_points $input] {join $p " "}]
            plots::gnuplot "$head
set key top right
set title 'code and trim search from the reset release'
set xlabel 'calibration cycle'
set ylabel 'code'
set y2label 'trim'
set ytics nomirror
set y2tics
set yrange \[0:127\]
set y2range \[0:63\]
plot '$dat' using 1:2 with steps lw 2 title 'CODE', '' using 1:3 axes x1y2 with steps lw 2 title 'TRIM'"
        }
        mismatch {
            set lines {}
            foreach p [plots::mismatch_points $input] {
                lassign $p row value
                set target [expr {$row eq "cko_190_mismatch" ? 190.0 : 10.0}]
                lappend lines [format "%d %.4f" [expr {$row eq "cko_190_mismatch"}] [expr {$value - $target}]]
            }
            plots::write $dat $lines
            plots::gnuplot "$head
set key top right
set title 'CKO error of the mismatch samples'
set xlabel 'CKO - nominal (ns), 0.1 ns bins'
set ylabel 'samples'
set style fill solid 0.6
set boxwidth 0.04
bin(x) = 0.1 * floor(x / 0.1) + 0.05
plot '$dat' using (\$1 == 1 ? bin(\$2) - 0.021 : 1/0):(1) smooth frequency with boxes title '240/50 ns', \
     '' using (\$1 == 0 ? bin(\$2) + 0.021 : 1/0):(1) smooth frequency with boxes title '110/100 ns'"
        }
        default {
            error "unknown plot $kind"
        }
    }
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh benches/plots.tcl sweep|search|mismatch INPUT OUTPUT.png LABEL"
    exit 2
}
if {[catch {plots::draw {*}$argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
