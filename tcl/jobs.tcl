# Cavot ngspice jobs side by side

package require Tcl 8.6
package provide cavot::jobs 1.0

namespace eval jobs {
    # Log lines that void a run
    variable error_pattern {^\s*error|simulation interrupted|timestep too small|failed!|unable to open|mismatched xspice}

    # Most processes that the last call had running at once
    variable peak 0

    # Calls so far, which name each call's state
    variable calls 0
}

# Run decks in the bench folder, at most max ngspice processes at once
# Each job is {name deck_text data_file}. Returns the wrdata tables in the order of the jobs.
# After each job that finishes, the command prefix enough (if given) is called with a dict of
# the finished jobs' names and tables; when it returns true the other jobs are stopped, and
# each job that did not finish gives an empty table.
proc jobs::run_decks {jobs max {enough {}}} {
    variable calls
    variable peak

    # Check the arguments
    if {![string is integer -strict $max] || $max < 1} {
        error "jobs: the process count must be a whole number above 0, not \"$max\""
    }
    set names {}
    set files {}
    foreach job $jobs {
        if {[llength $job] != 3} {
            error "jobs: a job is {name deck_text data_file}, not a list of [llength $job]"
        }
        lassign $job name text data
        if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
            error "jobs: job name \"$name\" must be letters, digits, dots, dashes or underscores"
        }
        if {$name in $names} {
            error "jobs: two jobs are named $name"
        }
        if {$data in $files} {
            error "jobs: two jobs write $data"
        }
        lappend names $name
        lappend files $data
    }
    set folder [file normalize [bench::setting DIR]]

    # Write the decks, and drop old data so that a missing file is never an old run's
    foreach job $jobs {
        lassign $job name text data
        set handle [open [file join $folder $name.sp] w]
        puts -nonewline $handle $text
        close $handle
        file delete [file join $folder $data]
    }

    # Keep this call's state in its own array, so that calls never share one
    set call [namespace current]::call[incr calls]
    upvar #0 $call state
    array set state [list folder $folder waiting $names running {} done 0 failures {} \
        total [llength $names] max $max peak 0 enough $enough finished {} files $files \
        names $names]

    # Start jobs, then wait for exits on the event loop
    Fill $call
    while {$state(done) < $state(total)} {
        vwait ${call}(done)
        if {[llength $state(failures)] == 0} {
            Fill $call
        }
    }
    set peak $state(peak)
    set failures $state(failures)
    set finished $state(finished)
    unset state
    if {[llength $failures] > 0} {
        error "jobs: [join $failures {; }]"
    }

    # Read what each job wrote
    set tables {}
    foreach job $jobs {
        lassign $job name text data
        if {![dict exists $finished $name]} {
            lappend tables {}
            continue
        }
        if {[catch {measure::read_wrdata [file join $folder $data]} table options]} {
            return -code error -errorcode [dict get $options -errorcode] \
                "jobs: $name: $table; see [file join $folder $name.log]"
        }
        lappend tables $table
    }
    return $tables
}

# Start waiting jobs while fewer than max run
proc jobs::Fill {call} {
    upvar #0 $call state
    while {[llength $state(running)] < $state(max) && [llength $state(waiting)] > 0} {
        set state(waiting) [lassign $state(waiting) name]
        Start $call $name
    }
}

# Start one ngspice in the bench folder, so that wrdata writes there
proc jobs::Start {call name} {
    upvar #0 $call state
    set deck [file join $state(folder) $name.sp]
    set log [open [file join $state(folder) $name.log] w]
    fconfigure $log -translation binary
    set here [pwd]
    cd $state(folder)
    set failed [catch {open |[list ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$failed} {
        close $log
        lappend state(failures) "ngspice did not start on $name ($channel)"
        Stop $call
        incr state(done)
        return
    }
    fconfigure $channel -blocking 0 -translation binary
    lappend state(running) $name
    set state(channel,$name) $channel
    set state(peak) [expr {max($state(peak), [llength $state(running)])}]
    bench::say "running $name ([llength $state(running)] of at most $state(max) at once)"
    fileevent $channel readable [list [namespace current]::Read $call $name $channel $log]
}

# Copy output into the log; at the end of output, collect the exit and judge the job
proc jobs::Read {call name channel log} {
    upvar #0 $call state
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }

    # A blocking close waits for the process and reports how it ended
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message options]
    close $log
    set state(running) [lsearch -all -inline -not -exact $state(running) $name]
    unset state(channel,$name)
    set path [file join $state(folder) $name.log]
    set stopped [info exists state(stopped,$name)]
    set before [llength $state(failures)]

    if {$stopped} {
        bench::say "$name stopped"
    } elseif {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "exit [lindex $code 2]"
        }
        lappend state(failures) "ngspice failed on $name ($message); see $path"
    } elseif {[set line [ErrorLine $path]] ne ""} {
        lappend state(failures) "$name: $line; see $path"
    } else {
        bench::say "$name finished"
        Judge $call $name
    }

    # Stop the others after the first failure, because the call fails anyway
    if {[llength $state(failures)] > $before} {
        bench::say "$name failed"
        Stop $call
    }
    incr state(done)
}

# Record a finished job, and stop the rest once the caller has enough
proc jobs::Judge {call name} {
    upvar #0 $call state
    dict set state(finished) $name {}
    if {[llength $state(enough)] == 0} {
        return
    }

    # Read the finished jobs' tables for the caller
    set tables {}
    foreach finished [dict keys $state(finished)] {
        set data [lindex $state(files) [lsearch -exact $state(names) $finished]]
        if {[catch {measure::read_wrdata [file join $state(folder) $data]} table]} {
            lappend state(failures) "$finished: $table"
            return
        }
        dict set tables $finished $table
    }
    if {[catch {uplevel #0 [list {*}$state(enough) $tables]} verdict]} {
        lappend state(failures) "the check after $name failed: $verdict"
    } elseif {![string is boolean -strict $verdict]} {
        lappend state(failures) "the check after $name gave \"$verdict\", not true or false"
    } elseif {$verdict} {
        bench::say "enough after $name; stopping the other jobs"
        Stop $call
    }
}

# The first log line that voids a run, or nothing
proc jobs::ErrorLine {path} {
    variable error_pattern
    set handle [open $path]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp -nocase $error_pattern $line]} {
            return $line
        }
    }
    return ""
}

# End this call's running processes by their ids and start no more
proc jobs::Stop {call} {
    upvar #0 $call state
    incr state(done) [llength $state(waiting)]
    set state(waiting) {}
    foreach name $state(running) {
        if {[info exists state(stopped,$name)]} {
            continue
        }
        set state(stopped,$name) 1
        foreach id [pid $state(channel,$name)] {
            catch {exec kill $id}
        }
    }
}
