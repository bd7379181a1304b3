# Cavot frequency and KVCO against VCONT, every code

source [file join [file dirname [info script]] .. tcl bench.tcl]

proc stop {message} {
    puts stderr "sweep: $message"
    exit 1
}

# Pick the codes, all sixteen unless CODES lists some
set codes {}
if {[info exists env(CODES)] && [string trim $env(CODES)] ne ""} {
    foreach code [split [string trim $env(CODES)] " ,"] {
        if {$code eq ""} {
            continue
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            stop "CODES must list codes 0 to 15, not \"$env(CODES)\""
        }
        if {$code in $codes} {
            stop "CODES lists code $code twice"
        }
        lappend codes [expr {$code}]
    }
} else {
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
    }
}

# Count the processes, one a core unless JOBS says
# signoff sets OMP_NUM_THREADS to 1 for its jobs, and nproc obeys it, so it is cleared here.
if {[info exists env(JOBS)] && $env(JOBS) ne ""} {
    set jobs $env(JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        stop "JOBS must be a whole number above 0, not \"$jobs\""
    }
} elseif {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} jobs]} {
    stop "nproc failed ($jobs); set JOBS"
}
set jobs [expr {min($jobs, 2 * [llength $codes])}]

# Run every code's sweep side by side
bench::say "sweeping codes [join $codes { }], at most $jobs ngspice runs at once"
set tables [bench::run_many [concat {*}[lmap code $codes {bench::sweep_jobs $code}]] $jobs]

# Measure each sweep, dropping its table once read
set rows {}
foreach code $codes {
    set tables [lassign $tables lower upper]
    set previous {}
    foreach {vcont f swing} [dict get [bench::sweep_result $code [list $lower $upper]] points] {
        if {$f eq ""} {
            lappend rows [list $code $vcont "" ""]
            set previous {}
            continue
        }
        set kvco ""
        if {$previous ne ""} {
            lassign $previous v0 f0
            set kvco [expr {abs($f - $f0) / ($vcont - $v0) / 1e6}]
        }
        lappend rows [list $code $vcont [expr {$f / 1e6}] $kvco]
        set previous [list $vcont $f]
    }
    unset lower upper
}

# Print the table
puts "code  VCONT_V  f_MHz  KVCO_MHz_per_V"
foreach row $rows {
    lassign $row code vcont f kvco
    if {$f eq ""} {
        puts [format "%4d  %7.2f  %s" $code $vcont "no clock"]
    } else {
        if {$kvco ne ""} {
            set kvco [format %8.1f $kvco]
        }
        puts [format "%4d  %7.2f  %7.1f  %s" $code $vcont $f $kvco]
    }
}
flush stdout

# Name the run for the plot title
set root [file normalize [file join [file dirname [info script]] ..]]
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

# Write the table into the run folder, missing values as -
set table [file join [bench::setting DIR] sweep_table.txt]
set handle [open $table w]
puts $handle "# Cavot tuning sweep, written by benches/sweep.tcl"
puts $handle "# corner: $corner"
puts $handle "# netlist: $netlist"
set swept [expr {[llength $codes] == 16 ? "all 16 codes" : "codes [join $codes { }]"}]
puts $handle "# run: signoff sim benches/sweep.toml sweep --corner $corner, $swept,\
    [clock format [clock seconds] -format %Y-%m-%d], $commit"
puts $handle "code vcont_v f_mhz kvco_mhz_per_v"
foreach row $rows {
    lassign $row code vcont f kvco
    set f [if {$f eq ""} {string cat -} {format %.3f $f}]
    set kvco [if {$kvco eq ""} {string cat -} {format %.2f $kvco}]
    puts $handle "$code $vcont $f $kvco"
}
close $handle
bench::say "table written to $table"
