# readers of the controller flow's reports in build/flow (make flow)

namespace eval flow_report {}

# "name = number" lines of a report: a dict; comments (#) and blank lines
# are skipped, and any other line fails
proc flow_report::figures {path} {
    if {![file exists $path]} {
        error "no report $path (make flow)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z_ ]+[a-z_]) = (\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "unparsed line in $path: $line"
        }
        if {[dict exists $found $name]} {
            error "$name twice in $path"
        }
        dict set found $name $value
    }
    return $found
}

proc flow_report::require {found name path} {
    if {![dict exists $found $name]} {
        error "no $name in $path"
    }
    return [dict get $found $name]
}

# worst setup and hold slack over the slow and fast corners, in ns; an endpoint with no
# constraint fails, since no slack covers it
proc flow_report::slack {path} {
    set found [figures $path]
    set result [dict create]
    foreach kind {setup hold} {
        set worst {}
        foreach corner {slow fast} {
            set value [require $found "$corner ${kind}_slack_ns" $path]
            if {$worst eq {} || $value < $worst} {
                set worst $value
            }
        }
        dict set result $kind $worst
    }
    set unconstrained [require $found unconstrained_endpoints $path]
    if {![string is integer -strict $unconstrained] || $unconstrained < 0} {
        error "unparsed unconstrained_endpoints in $path: $unconstrained"
    }
    if {$unconstrained > 0} {
        error "$unconstrained unconstrained endpoints in $path: the slack leaves them out"
    }
    return $result
}

# violations left by the router: the detailed router's last count, which
# must agree with its drc report, plus the nets its antenna check found
proc flow_report::route {log drc} {
    if {![file exists $log]} {
        error "no route log $log (make flow)"
    }
    if {![file exists $drc]} {
        error "no drc report $drc (make flow)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $text]
    if {[llength $counts] == 0} {
        error "no final violation count in $log"
    }
    set violations [lindex $counts end]
    set antennas [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.$} $text]
    if {[llength $antennas] == 0} {
        error "no antenna check in $log"
    }
    set antenna [lindex $antennas end]
    set channel [open $drc r]
    set listed [regexp -all -line {^\s*violation type:} [read $channel]]
    close $channel
    if {$listed != $violations} {
        error "$drc lists $listed violations, $log counts $violations"
    }
    return [dict create drc $violations antenna $antenna]
}

# the controller's current at tt in uA, from the power report
proc flow_report::current_ua {path} {
    set found [figures $path]
    set total [require $found total_w $path]
    set current [require $found current_ua $path]
    if {$total <= 0 || abs($current - $total / 1.8 * 1e6) > 0.01} {
        error "current_ua $current does not match total_w $total at 1.8 V in $path"
    }
    return $current
}
