# Cavot frequency and KVCO against VCONT, every code

source [file join [file dirname [info script]] .. tcl bench.tcl]

namespace eval sweep {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Table file in the run folder, its codes written so far, and halves waiting for their twin
    variable path ""
    variable written {}
    variable halves {}
}

# Stop with one line, which signoff repeats from command.log
proc sweep::stop {message} {
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "?"}]
    puts stderr "sweep $corner: error: [string map {\n " "} $message]"
    exit 1
}

# Codes from CODES, all sixteen when it is empty
proc sweep::codes {text} {
    set codes {}
    foreach code [split [string trim $text] " ,"] {
        if {$code eq ""} {
            continue
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "CODES must list codes 0 to 15, not \"$text\""
        }
        set code [expr {$code}]
        if {$code in $codes} {
            error "CODES lists code $code twice"
        }
        lappend codes $code
    }
    if {[llength $codes] == 0} {
        for {set code 0} {$code < 16} {incr code} {
            lappend codes $code
        }
    }
    return $codes
}

# Table rows of one code from its VCONT f swing points, missing values as -
# KVCO is the slope from the point before, so it starts again after a point with no clock.
proc sweep::rows {code points} {
    set rows {}
    set previous {}
    foreach {vcont f swing} $points {
        if {$f eq ""} {
            lappend rows "$code $vcont - -"
            set previous {}
            continue
        }
        set kvco -
        if {$previous ne ""} {
            lassign $previous v0 f0
            set kvco [format %.2f [expr {abs($f - $f0) / ($vcont - $v0) / 1e6}]]
        }
        lappend rows "$code $vcont [format %.3f [expr {$f / 1e6}]] $kvco"
        set previous [list $vcont $f]
    }
    return $rows
}

# Append a code's rows once both halves of its sweep are read
# Each code goes out in one write, so that a reader following the file never sees half a code.
proc sweep::follow {name table} {
    variable path
    variable written
    variable halves
    if {![regexp {^sweep[0-9]+[ab]$} $name]} {
        error "job $name is no sweep half"
    }
    set pair [bench::sweep_pair halves $name $table]
    if {$pair eq {}} {
        return {}
    }
    lassign $pair code tables
    set result [bench::sweep_result $code $tables]

    set rows [rows $code [dict get $result points]]
    set handle [open $path a]
    puts $handle [join $rows \n]
    close $handle
    lappend written $code
    bench::say "code $code: [llength $rows] rows appended to $path"
    return {}
}

proc sweep::main {} {
    variable root
    variable path
    variable written

    # Pick the codes and count the processes, one a core unless JOBS says
    # signoff sets OMP_NUM_THREADS to 1 for its jobs, and nproc obeys it, so it is cleared here.
    set codes [codes [expr {[info exists ::env(CODES)] ? $::env(CODES) : ""}]]
    if {[info exists ::env(JOBS)] && $::env(JOBS) ne ""} {
        set jobs $::env(JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "JOBS must be a whole number above 0, not \"$jobs\""
        }
    } elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} jobs]} {
        error "nproc failed ($jobs); set JOBS"
    }
    set jobs [expr {min($jobs, 2 * [llength $codes])}]

    # Name the run for the plot title
    set corner [bench::setting CORNER]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        set commit "unknown commit"
    } elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        set commit "$commit with local changes"
    }
    # A layout key in the configuration makes signoff simulate the extracted cell
    set handle [open [file join $root benches sweep.toml]]
    set config [read $handle]
    close $handle
    set netlist [expr {[regexp -line {^\s*layout\s*=} $config] ? "extracted layout" : "schematic"}]

    # Start the table in the run folder; the codes' rows follow as they finish
    set path [file join [file normalize [bench::setting DIR]] sweep_table.txt]
    set handle [open $path w]
    puts $handle "# Cavot tuning sweep, written by benches/sweep.tcl"
    puts $handle "# corner: $corner"
    puts $handle "# netlist: $netlist"
    set swept [expr {[llength $codes] == 16 ? "all 16 codes" : "codes [join $codes { }]"}]
    puts $handle "# run: signoff sim benches/sweep.toml sweep --corner $corner, $swept,\
        [clock format [clock seconds] -format %Y-%m-%d], $commit"
    puts $handle "code vcont_v f_mhz kvco_mhz_per_v"
    close $handle
    bench::say "table in $path"

    # Run every code's sweep side by side
    bench::say "sweeping codes [join $codes { }], at most $jobs ngspice runs at once"
    bench::run_many [concat {*}[lmap code $codes {bench::sweep_jobs $code}]] $jobs [namespace current]::follow

    # Check that every code reached the table
    set missing {}
    foreach code $codes {
        if {$code ni $written} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "codes [join $missing { }] finished without rows in $path"
    }
    bench::say "table complete in $path"
    bench::figure codes_swept [llength $written]
}

# Run only as a bench, not when a test sources the procedures
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch sweep::main message]} {
        sweep::stop $message
    }
}
