# the known-answer tests' checks: check compares a script's result, within tolerance when one is
# given; fails expects an error matching pattern; counts in the globals passed and failed

set passed 0
set failed 0

proc check {name script expected {tolerance 0}} {
    global passed failed
    if {[catch {uplevel 1 $script} got]} {
        puts "FAIL $name: error $got"
        incr failed
        return
    }
    if {$tolerance > 0} {
        set ok [expr {abs($got - $expected) <= $tolerance}]
    } else {
        set ok [expr {$got eq $expected}]
    }
    if {$ok} {
        incr passed
    } else {
        puts "FAIL $name: got $got, expected $expected"
        incr failed
    }
}

proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
        } else {
            puts "FAIL $name: wrong error '$message'"
            incr failed
        }
    } else {
        puts "FAIL $name: no error"
        incr failed
    }
}
