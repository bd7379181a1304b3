# Measurement test runner

set root [file normalize [file join [file dirname [info script]] .. ..]]
set here [file join $root tests tcl]

namespace eval harness {
    variable tests {}
}

# Register a test
proc test {name body} {
    if {[dict exists $harness::tests $name]} {
        error "test $name is defined twice"
    }
    dict set harness::tests $name $body
}

# Checks used by the tests

proc case {name} {
    return [file join $::root tests cases $name]
}

proc expect_equal {actual expected {what value}} {
    if {$actual ne $expected} {
        error "$what is \"$actual\", expected \"$expected\""
    }
}

proc expect_near {actual expected tolerance {what value}} {
    if {![string is double -strict $actual]
            || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc expect_relative {actual expected tolerance {what value}} {
    expect_near $actual $expected [expr {abs($expected) * $tolerance}] $what
}

# Run a script that must fail with a measure error of the given kind
proc expect_error {kind script} {
    if {![catch {uplevel 1 $script} message options]} {
        error "no error, the result was \"$message\""
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "MEASURE" || [lindex $code 1] ne $kind} {
        error "expected a MEASURE $kind error, got \"$message\" ($code)"
    }
    return $code
}

# Load the library, the tests and the known misses
if {[catch {
    source [file join $root tcl measure.tcl]
    source [file join $root tcl bench.tcl]
    source [file join $root tcl model.tcl]
    source [file join $here test_measure.tcl]
    source [file join $here test_jobs.tcl]
    source [file join $here test_model.tcl]
    source [file join $here test_sweep.tcl]
} message]} {
    puts "cannot load the tests: $message"
    exit 1
}
if {[dict size $harness::tests] == 0} {
    puts "no tests found"
    exit 1
}

set misses [dict create]
if {[catch {open [file join $here known_misses.txt]} channel]} {
    puts "cannot read the known misses: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line eq {} || [string index $line 0] eq "#"} {
        continue
    }
    set name [lindex [split $line] 0]
    if {![dict exists $harness::tests $name]} {
        puts "known_misses.txt lists $name, which is no test"
        exit 1
    }
    dict set misses $name [string trim [string range $line [string length $name] end]]
}
close $channel
if {[dict size $misses] == 0} {
    puts "known misses: none"
} else {
    puts "known misses:"
    dict for {name reason} $misses {
        puts "  $name: $reason"
    }
}

# Run every test in its own frame
set passed 0
set failed 0
set unlisted 0
dict for {name body} $harness::tests {
    if {[catch {apply [list {} $body]} message]} {
        incr failed
        if {[dict exists $misses $name]} {
            puts "MISS  $name: $message"
        } else {
            incr unlisted
            puts "FAIL  $name: $message"
        }
    } else {
        incr passed
        if {[dict exists $misses $name]} {
            puts "pass  $name (listed as a known miss)"
        } else {
            puts "pass  $name"
        }
    }
    flush stdout
}

puts "$passed passed, $failed failed"
if {$unlisted > 0} {
    puts "failures not listed as known misses: $unlisted"
    exit 1
}
exit 0
