#!/usr/bin/env tclsh
# Cavot decks outside signoff

set root [file normalize [file join [file dirname [info script]] ..]]

proc stop {message} {
    puts stderr "deck: $message"
    exit 1
}

# Find the kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    stop "PDK_ROOT is not set; it must name the folder that holds sky130A"
}
set kit [file join $env(PDK_ROOT) sky130A]
set spinit [file join $kit libs.tech ngspice spinit]
set models [file join $kit libs.tech combined sky130.lib.spice]
set cells [file join $kit libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
foreach file [list $spinit $models $cells] {
    if {![file exists $file]} {
        stop "the kit has no $file"
    }
}

if {$argc == 0} {
    stop "usage: tclsh tests/run_decks.tcl DECK..."
}

foreach deck $argv {
    set deck [file normalize $deck]
    set name [file rootname [file tail $deck]]

    # Prepare the run folder
    # The kit's spinit becomes .spiceinit there, because the kit needs ngspice's compatibility mode.
    set folder [file join $root build blocks $name]
    file delete -force $folder
    file mkdir $folder
    file copy $spinit [file join $folder .spiceinit]
    set handle [open [file join $folder kit.spice] w]
    puts $handle "* typical models and standard cells of the kit under PDK_ROOT"
    puts $handle ".lib $models tt"
    puts $handle ".include $cells"
    close $handle

    # Run it, echoing each line
    puts "running $name in $folder"
    flush stdout
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b $deck 2>@1" r]
    cd $here
    set output {}
    while {[gets $channel line] >= 0} {
        puts $line
        lappend output $line
    }
    set failed [catch {close $channel} message]
    set handle [open $log w]
    puts $handle [join $output \n]
    close $handle

    # Judge the run
    if {[lsearch -glob $output "*No compatibility mode selected*"] >= 0} {
        stop "$name ran without the kit's compatibility mode; see $log"
    }
    set mode [lsearch -inline -regexp $output {^compatibility mode = }]
    if {$mode eq ""} {
        stop "$name did not print its compatibility mode; see $log"
    }
    if {$failed} {
        stop "$name failed ($message); see $log"
    }
    puts "$name passed ($mode)"
}
