# Cavot flow bench

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_dir [file join $root flow]

# Time each corner with its own Liberty and VCO_CLK period
set corners {
    ss_100C_1v60 1.4
    ss_n40C_1v60 1.4
    ff_n40C_1v95 0.65
}

proc say {text} {
    puts stderr "flow: $text"
    flush stderr
}

proc fail {text} {
    say "FAILED: $text"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc need_file {path} {
    if {![file isfile $path]} {
        fail "missing $path"
    }
    return $path
}

proc read_text {path} {
    set channel [open [need_file $path]]
    set text [read $channel]
    close $channel
    return $text
}

# Sum the CPU time of the children this bench has waited for
proc child_cpu {} {
    set stat [read_text /proc/[pid]/stat]
    set fields [split [string range $stat [expr {[string last ")" $stat] + 2}] end]]
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

# Run a tool with its output in a log, and show the log's end if it fails
proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file exists $log]} {
            set lines [split [string trimright [read_text $log]] \n]
            puts stderr [join [lrange $lines end-30 end] \n]
        }
        fail "[file tail [lindex $args 0]] stopped ($message); log in $log"
    }
}

# Check the tools and the kit
set flow_home [need_env FLOW_HOME]
set pdk_root [need_env PDK_ROOT]
foreach tool {make yosys openroad sta} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set lib_dir [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd lib]

# Start a clean work folder, since benches share no results
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file join $::env(SIGNOFF_DIR) flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work
cd $work
set ::env(TMPDIR) /tmp

# Run the flow's make on its own, one job at a time
# Under make test the parent's jobserver reaches this bench through MAKEFLAGS, and the stock
# flow run in parallel asked for 2_1_floorplan.sdc before it was written.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain ::env($name)
}

# Run the stock flow stage by stage
set start [clock milliseconds]
set make [list make -j1 -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $flow_dir config.mk] WORK_HOME=$work]
foreach stage {synth floorplan place cts route finish} {
    say "$stage"
    run [file join $work make_$stage.log] {*}$make $stage
}
set results [file join $work results sky130hd cavot_trim base]
set flow_reports [file join $work reports sky130hd cavot_trim base]
set flow_logs [file join $work logs sky130hd cavot_trim base]
say [format "flow done in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

# Count the cells
set usage [split [read_text [file join $flow_logs 6_report.log]] \n]
set start_line [lsearch -glob $usage "Cell type report:*"]
if {$start_line < 0} {
    fail "no cell type report in 6_report.log"
}
array set cells {}
foreach line [lrange $usage [expr {$start_line + 1}] end] {
    if {![regexp {^\s+([A-Za-z][A-Za-z -]*[a-z])\s+(\d+)\s+[0-9.]+$} $line -> kind count]} {
        break
    }
    set cells($kind) $count
}
foreach kind {Total {Fill cell} {Tap cell}} {
    if {![info exists cells($kind)]} {
        fail "no $kind line in the cell type report of 6_report.log"
    }
}
say "$cells(Total) cells, of which $cells(Fill\ cell) fill and $cells(Tap\ cell) tap"

# Time the routed design at each corner alone
set ::env(TIMING_NETLIST) [need_file [file join $results 6_final.v]]
set ::env(TIMING_SPEF) [need_file [file join $results 6_final.spef]]
set ::env(TIMING_SDC) [file join $flow_dir cavot_trim.sdc]
set setup_worst ""
set hold_worst ""
foreach {corner period} $corners {
    set reports [file join $work timing $corner]
    file mkdir $reports
    set ::env(TIMING_REPORTS) $reports
    set ::env(TIMING_LIB) [need_file [file join $lib_dir sky130_fd_sc_hd__$corner.lib]]
    set ::env(VCO_PERIOD_NS) $period
    set log [file join $reports timing.log]
    run $log sta -no_init -exit [file join $flow_dir timing.tcl]
    set warnings [regexp -all -inline -line {^(?:Warning|Error).*$} [read_text $log]]
    if {[llength $warnings] > 0} {
        fail "$corner: OpenSTA warns\n[join $warnings \n]"
    }

    set checks [string trim [read_text [file join $reports setup_check.rpt]]]
    if {$checks ne ""} {
        fail "$corner: check_setup reports\n$checks"
    }
    set slack [read_text [file join $reports slack.rpt]]
    if {![regexp {worst slack max (-?[0-9.]+)} $slack -> setup]
            || ![regexp {worst slack min (-?[0-9.]+)} $slack -> hold]} {
        fail "$corner: no worst slack in $reports/slack.rpt"
    }
    say "$corner, VCO_CLK $period ns: setup slack $setup ns, hold slack $hold ns"
    if {$setup_worst eq "" || $setup < $setup_worst} {
        set setup_worst $setup
    }
    if {$hold_worst eq "" || $hold < $hold_worst} {
        set hold_worst $hold
    }
}

# Count the router's violations
set drc_text [read_text [file join $flow_reports 5_route_drc.rpt]]
set drc [regexp -all -line {^\s*violation type:} $drc_text]
set route_log [read_text [file join $flow_logs 5_2_route.log]]
set counts [regexp -all -inline {Number of violations = (\d+)} $route_log]
if {[llength $counts] == 0} {
    fail "no violation count in 5_2_route.log"
}
if {[lindex $counts end] != $drc} {
    fail "5_route_drc.rpt lists $drc violations, 5_2_route.log ends with [lindex $counts end]"
}

# Check antennas on the final database
set antenna_dir [file join $work antenna]
file mkdir $antenna_dir
set ::env(ANTENNA_ODB) [need_file [file join $results 6_final.odb]]
set ::env(ANTENNA_REPORT) [file join $antenna_dir antenna.rpt]
set antenna_log [file join $antenna_dir openroad.log]
run $antenna_log openroad -no_init -exit -threads 1 [file join $flow_dir antennas.tcl]
if {![regexp {Found (\d+) net violations} [read_text $antenna_log] -> antenna]} {
    fail "no antenna count in $antenna_log"
}
say "$drc router violations, $antenna antenna violations"
say [format "%.0f s wall, %.0f s CPU" [expr {([clock milliseconds] - $start) / 1000.0}] [child_cpu]]

puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
puts "violations = [expr {$drc + $antenna}]"
