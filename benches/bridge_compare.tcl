# design-review R7: the same subtract run with the logic's bridge delays at 0.05 ns (the product)
# and at 1 ns must give the same search: the code and trim words of every cycle, and lock_cycles
# usage: tclsh benches/bridge_compare.tcl fast.dat slow.dat

source [file join [file dirname [info script]] frames.tcl]

set codes {code0_pin code1_pin code2_pin code3_pin code4_pin code5_pin code6_pin}
set trims {trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin trim5_pin}

if {[catch {
    if {$argc != 2} {
        error "usage: bridge_compare.tcl fast.dat slow.dat"
    }
    set traces {}
    set locks {}
    foreach path $argv {
        set data [wave::read $path]
        set t [wave::column $data time]
        set release [lindex [wave::crossings $t [wave::column $data rst_n_pin] \
            [expr {0.5 * [lindex [wave::column $data vdd_pin] 0]}] rise] 0]
        if {$release eq ""} {
            error "RST_N never rises in $path"
        }
        lappend traces [frames::trace $data prer $codes $trims vdd_pin $release]
        lappend locks [frames::lock_cycles $data rst_n_pin lock_pin vdd_pin]
    }
    lassign $traces fast slow
    # the runs stop on the bench's frame counter, so their last cycle may differ by one
    set n [expr {min([llength $fast], [llength $slow])}]
    if {abs([llength $fast] - [llength $slow]) > 1 || $n < 8} {
        error "traces of [llength $fast] and [llength $slow] cycles"
    }
    set first -1
    for {set i 0} {$i < $n} {incr i} {
        if {[lindex $fast $i] ne [lindex $slow $i]} {
            set first $i
            break
        }
    }
} message]} {
    puts stderr "bridge_compare: $message"
    exit 1
}

foreach name {fast slow} trace [list $fast $slow] {
    puts "$name bridge, code/trim a cycle: [join [lmap pair [lrange $trace 0 [expr {$n - 1}]] {join $pair /}] { }]"
}
puts [format "lock_cycles_fast = %.4f" [lindex $locks 0]]
puts [format "lock_cycles_slow = %.4f" [lindex $locks 1]]
puts "cycles_compared = $n"
puts "first_difference_cycle = $first"
puts "same_search = [expr {$first < 0 && abs([lindex $locks 0] - [lindex $locks 1]) < 0.05}]"
