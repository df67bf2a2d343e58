# compiles and runs a controller bench in Icarus (iverilog -g2012, four-state) and reads its
# "checks = N" and "failures = N" lines; a bench that can't compile, run or print them fails

namespace eval ctrl_sim {}

# the folder for a bench's build: the signoff run's own, else build/NAME
proc ctrl_sim::folder {name} {
    global env
    if {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir [file join build $name]
    }
    file mkdir $dir
    return $dir
}

# the one "name = integer" line of a log
proc ctrl_sim::count {log name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] '$name' lines in the log"
    }
    set value [lindex $found 1]
    if {![string is integer -strict $value] || $value < 0} {
        error "unparsed $name: $value"
    }
    return $value
}

# the enable wait in cycles, from rtl/kt_ctrl.sv, where alone it is set
proc ctrl_sim::wait_cycles {{rtl rtl/kt_ctrl.sv}} {
    if {![file readable $rtl]} {
        error "no $rtl"
    }
    set channel [open $rtl r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*parameter int unsigned WAIT_CYCLES = ([0-9]+)$} $text -> cycles] || $cycles == 0} {
        error "$rtl sets no WAIT_CYCLES"
    }
    return $cycles
}

# parameters: name value pairs for the top module (iverilog -P)
proc ctrl_sim::run {name top sources {plusargs {}} {parameters {}}} {
    set dir [folder $name]
    set vvp [file join $dir $name.vvp]
    file delete -force $vvp
    set options {}
    foreach {key value} $parameters {
        lappend options -P$top.$key=$value
    }
    if {[catch {exec -ignorestderr iverilog -g2012 -s $top {*}$options -o $vvp {*}$sources 2>@1} message]} {
        error "iverilog: $message"
    }
    set status [catch {exec -ignorestderr vvp -n $vvp {*}$plusargs 2>@1} log]
    set channel [open [file join $dir $name.log] w]
    puts $channel $log
    close $channel
    if {$status} {
        error "vvp failed: [string range $log end-2000 end]"
    }
    set checks [count $log checks]
    if {$checks == 0} {
        error "no check ran"
    }
    return [dict create checks $checks failures [count $log failures] log $log]
}
