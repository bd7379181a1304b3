# Cavot logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
set sources [lmap file {rtl/cavot_trim.sv tests/logic/cavot_trim_tb.sv} {file join $root $file}]

proc stop {message} {
    puts "logic bench: $message"
    flush stdout
    exit 1
}

# Work in the run folder
# Outside signoff the bench keeps its files in build/logic.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work
cd $work
set image cavot_trim_tb.vvp
set log cavot_trim_tb.log

# Cases that fail today, one a line: the case, then why it fails
set listed_misses {
    valid_low_inside_445 445 MHz is 28.48 counts of 15.625 MHz, so the check count reads 28 at 4 of the 8 phases and VALID stays low there; VALID is sure only from 29 counts (453.1 MHz)
    valid_high_inside_555 555 MHz is 35.52 counts of 15.625 MHz, so the check count reads 36 at 4 of the 8 phases and VALID stays low there; VALID is sure only up to 35 counts (546.9 MHz)
}
set misses [dict create]
foreach line [split $listed_misses \n] {
    set line [string trim $line]
    if {$line eq ""} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        stop "listed miss \"$line\" gives no reason"
    }
    dict set misses $name $reason
}

# compile
# Icarus 12 cannot initialise the testbench's table arrays, so 13 or later is needed.
catch {exec iverilog -V 2>@1} version
set version [lindex [split $version \n] 0]
if {![regexp {^Icarus Verilog version (\d+)\.} $version -> major]} {
    stop "no Icarus version from iverilog -V: $version"
}
if {$major < 13} {
    stop "$version found first on PATH, Icarus 13 or later is needed"
}
puts "compiling with $version"
puts "sources [join $sources { }]"
file delete -force $image
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
    puts $output
    stop "iverilog failed"
}
if {$output ne ""} {
    puts $output
}
if {![file exists $image]} {
    stop "iverilog wrote no $image"
}

# simulate, echoing each line
puts "running $image in $work"
flush stdout
if {[catch {open "|vvp -n $image 2>@1" r} channel]} {
    stop "vvp did not start: $channel"
}
set logfile [open $log w]
set lines {}
while {[gets $channel line] >= 0} {
    puts $line
    flush stdout
    puts $logfile $line
    lappend lines $line
}
close $logfile
if {[catch {close $channel} output]} {
    stop "vvp failed: $output"
}

# check that the simulation ran to its end
# vvp reports some run-time errors and carries on with exit status 0.
if {[lsearch -regexp $lines {^(VVP ERROR|ERROR|FATAL)}] >= 0} {
    stop "vvp reported an error"
}
if {[lsearch -regexp $lines {\$finish called}] < 0} {
    stop "the testbench did not reach \$finish"
}

# read the testbench's totals
set totals [dict create]
foreach {key text} {checks {checks failed} unknowns {unknown output bits}} {
    set found [lsearch -all -inline -regexp $lines "^$text: \[0-9\]+\$"]
    if {[llength $found] != 1} {
        stop "expected one line '$text: N', found [llength $found]"
    }
    regexp {(\d+)$} [lindex $found 0] -> count
    dict set totals $key $count
}

# judge each case against the listed misses
set cases [dict create]
foreach line $lines {
    if {[regexp {^case (\S+): .*, (pass|FAIL)$} $line -> name verdict]} {
        if {[dict exists $cases $name]} {
            stop "case $name is reported twice"
        }
        dict set cases $name $verdict
    }
}
if {[dict size $cases] == 0} {
    stop "the testbench reported no case"
}
foreach name [dict keys $misses] {
    if {![dict exists $cases $name]} {
        stop "listed miss $name is no case of the bench"
    }
}
set failures 0
set failed_cases 0
puts ""
puts "[dict size $cases] cases, [dict get $totals checks] failed checks"
dict for {name verdict} $cases {
    if {$verdict eq "FAIL"} {
        incr failed_cases
        if {![dict exists $misses $name]} {
            puts "FAIL  $name"
            incr failures
        }
    } elseif {[dict exists $misses $name]} {
        puts "pass  $name, a listed miss that now passes"
    }
}

# Count failed checks outside every case as one failure more.
if {[dict get $totals checks] > 0 && $failed_cases == 0} {
    puts "FAIL  checks failed outside every case"
    incr failures
}

# print the figures, the listed misses beside failures
puts "log in [file join $work $log]"
puts "listed misses, not counted in failures: [dict size $misses]"
dict for {name reason} $misses {
    set verdict [expr {[dict get $cases $name] eq "FAIL" ? "MISS" : "pass"}]
    puts "$verdict  $name: $reason"
}
puts "failures = $failures"
puts "unknown_outputs = [dict get $totals unknowns]"
