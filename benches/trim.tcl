# Cavot production trim

source [file join [file dirname [info script]] .. tcl bench.tcl]

set corner [bench::setting CORNER]

# Write the closing line into the run folder for make trim, then stop
# A failure goes into its own file, because make trim prints trim.txt only after signoff's exit 0.
proc report {line status} {
    set name [expr {$status == 0 ? "trim.txt" : "trim_error.txt"}]
    set handle [open [file join [bench::setting DIR] $name] w]
    puts $handle $line
    close $handle
    puts $line
    exit $status
}

proc main {} {
    global corner
    set stop $bench::search_stop

    # Run the search deck alone
    bench::say "search at VCONT 0.6 V, one ngspice run"
    if {[catch {bench::run_many [list [bench::search_job]] 1} tables]} {
        report "trim $corner: error: the search did not run ([string map {\n " "} $tables])" 1
    }
    set data [lindex $tables 0]

    # Read DONE, the code and VALID from the pins
    set pins [bench::search_pins $data]
    set done [dict get $pins done]
    if {$done eq "" || ![dict get $pins done_high]} {
        report "trim $corner: error: DONE is not high at the end of the\
            [format %.0f [expr {$stop * 1e9}]] ns search, so no code is read" 1
    }
    set bits [format %04b [dict get $pins code]]
    set valid [dict get $pins valid]
    bench::say "DONE at [format %.1f [expr {$done * 1e9}]] ns, code $bits, VALID $valid"
    bench::figure code [dict get $pins code]
    bench::figure valid $valid
    if {$valid} {
        set meaning "check count within 29 to 35, about 437 to 563 MHz: the search did not fail"
    } else {
        set meaning "check count outside 29 to 35, about 437 to 563 MHz: the search failed"
    }
    set line "trim $corner: code $bits, VALID $valid ($meaning; not a +-8 % screen)"

    # Measure OUT_I over 20 periods after DONE, as the search bench does
    if {[catch {bench::after_done $data $done} measured]} {
        report "$line, error: no frequency after DONE ([string map {\n " "} $measured])" 1
    }
    set frequency [expr {[dict get $measured frequency] / 1e6}]
    bench::say "after DONE [format %.2f $frequency] MHz over [dict get $measured periods] periods"
    bench::figure done_mhz $frequency
    report "$line, [format %.1f $frequency] MHz after DONE" 0
}

if {[catch main message]} {
    report "trim $corner: error: [string map {\n " "} $message]" 1
}
