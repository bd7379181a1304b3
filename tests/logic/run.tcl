#!/usr/bin/env tclsh
# Cavot trim logic bench

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

# A run under signoff keeps its files in its own folder.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build $env(SIGNOFF_DIR)
} else {
    set build build/logic
}
file mkdir $build
set image [file join $build cavot_trim_tb.vvp]
set log [file join $build cavot_trim_tb.log]

proc stop {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# compile
puts "compiling rtl/cavot_trim.sv and tests/logic/cavot_trim_tb.sv"
file delete -force $image
if {[catch {exec iverilog -g2012 -o $image rtl/cavot_trim.sv tests/logic/cavot_trim_tb.sv 2>@1} output]} {
    puts $output
    stop "iverilog failed"
}
if {$output ne ""} {
    puts $output
}

# simulate, echoing each line
puts "running $image"
if {[catch {open "|vvp -n $image 2>@1" r} channel]} {
    stop "vvp did not start: $channel"
}
set logfile [open $log w]
set lines {}
while {[gets $channel line] >= 0} {
    puts $line
    puts $logfile $line
    lappend lines $line
}
close $logfile
if {[catch {close $channel} output]} {
    stop "vvp failed: $output"
}

# collect the two figures
set figures {}
foreach name {failures unknown_outputs} {
    set found [lsearch -all -regexp -inline $lines "^$name = \[0-9\]+\$"]
    if {[llength $found] != 1} {
        stop "expected one line '$name = N', found [llength $found]"
    }
    lappend figures [lindex $found 0]
}

puts "logic bench finished, log in $log"
foreach figure $figures {
    puts $figure
}
