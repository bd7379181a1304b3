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
# Each job is {name deck_text data_file}. Returns the wrdata tables in the order of the jobs,
# those that follow added after the ones given.
# After each job that finishes, the command prefix follow (if given) is called with the job's
# name and table. It returns a dict that may hold jobs, more jobs to queue, and stop, true to
# stop every other job; each job that did not finish gives an empty table.
proc jobs::run_decks {jobs max {follow {}}} {
    variable calls
    variable peak

    if {![string is integer -strict $max] || $max < 1} {
        error "jobs: the process count must be a whole number above 0, not \"$max\""
    }

    # Keep this call's state in its own array, so that calls never share one
    set call [namespace current]::call[incr calls]
    upvar #0 $call state
    array set state [list folder [file normalize [bench::setting DIR]] waiting {} running {} \
        done 0 failures {} errorcode NONE total 0 max $max peak 0 follow $follow \
        finished {} files {} names {}]
    if {[catch {
        foreach job $jobs {
            Queue $call $job
        }
    } message]} {
        unset state
        error $message
    }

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
    set names $state(names)
    set errorcode $state(errorcode)
    unset state
    if {[llength $failures] > 0} {
        return -code error -errorcode $errorcode "jobs: [join $failures {; }]"
    }

    # Finished jobs were read as they ended
    set tables {}
    foreach name $names {
        if {[dict exists $finished $name]} {
            lappend tables [dict get $finished $name]
        } else {
            lappend tables {}
        }
    }
    return $tables
}

# Check one job, write its deck, and put it at the end of the queue
# Old data is dropped, so that a missing file is never an old run's.
proc jobs::Queue {call job} {
    upvar #0 $call state
    if {[llength $job] != 3} {
        error "jobs: a job is {name deck_text data_file}, not a list of [llength $job]"
    }
    lassign $job name text data
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        error "jobs: job name \"$name\" must be letters, digits, dots, dashes or underscores"
    }
    if {$name in $state(names)} {
        error "jobs: two jobs are named $name"
    }
    if {$data in $state(files)} {
        error "jobs: two jobs write $data"
    }
    set handle [open [file join $state(folder) $name.sp] w]
    puts -nonewline $handle $text
    close $handle
    file delete [file join $state(folder) $data]
    lappend state(names) $name
    lappend state(files) $data
    lappend state(waiting) $name
    incr state(total)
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

# Read a finished job's table, and hand it to the caller's follow command
proc jobs::Judge {call name} {
    upvar #0 $call state
    set data [lindex $state(files) [lsearch -exact $state(names) $name]]
    set path [file join $state(folder) $data]
    if {[catch {measure::read_wrdata $path} table options]} {
        lappend state(failures) "$name: $table; see [file join $state(folder) $name.log]"
        set state(errorcode) [dict get $options -errorcode]
        return
    }
    dict set state(finished) $name $table
    if {[llength $state(follow)] == 0} {
        return
    }

    if {[catch {uplevel #0 [list {*}$state(follow) $name $table]} answer]} {
        lappend state(failures) "the check after $name failed: $answer"
        return
    }
    if {[catch {dict size $answer}]} {
        lappend state(failures) "the check after $name gave \"$answer\", not a dict"
        return
    }
    foreach key [dict keys $answer] {
        if {$key ni {jobs stop}} {
            lappend state(failures) "the check after $name gave an unknown key \"$key\""
            return
        }
    }
    if {[dict exists $answer jobs]} {
        foreach job [dict get $answer jobs] {
            if {[catch {Queue $call $job} message]} {
                lappend state(failures) "a job added after $name: $message"
                return
            }
        }
    }
    if {[dict exists $answer stop]} {
        set stop [dict get $answer stop]
        if {![string is boolean -strict $stop]} {
            lappend state(failures) "the check after $name gave stop \"$stop\", not true or false"
        } elseif {$stop} {
            bench::say "enough after $name; stopping the other jobs"
            Stop $call
        }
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
