# Cavot trim timing at one corner

set reports $::env(TIMING_REPORTS)

proc write_report {name script} {
    sta::redirect_file_begin [file join $::reports $name]
    set failed [catch {uplevel #0 $script} message]
    sta::redirect_file_end
    if {$failed} {
        error $message
    }
}

# read the routed design
read_liberty $::env(TIMING_LIB)
read_verilog $::env(TIMING_NETLIST)
link_design cavot_trim
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# apply the sign-off derate whatever the constraints say
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# check the VCO period of this corner
set period [get_property [get_clocks vco_clk] period]
if {abs($period - $::env(VCO_PERIOD_NS)) > 1e-6} {
    error "timing: vco_clk period is $period ns, not $::env(VCO_PERIOD_NS)"
}
set divided [get_clocks -quiet vco_div4]
if {[llength $divided] != 1} {
    error "timing: no vco_div4 clock"
}

# check that every loaded net has parasitics
# Unloaded outputs (half-adder sums, tie outputs, the tree's dummy loads) get
# no parasitics from extraction, so only drivers with a load count.
write_report annotation.rpt {report_parasitic_annotation -report_unannotated}
set annotation [open [file join $reports annotation.rpt]]
set text [read $annotation]
close $annotation
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers} \
        $text -> count names partial]} {
    error "timing: annotation.rpt is not understood"
}
if {$partial > 0} {
    error "timing: $partial drivers are partly without parasitics"
}
set names [split [string trim $names] \n]
if {[llength $names] != $count} {
    error "timing: annotation.rpt lists [llength $names] of $count unannotated drivers"
}
set missing {}
foreach name $names {
    set net [get_nets -of_objects [get_pins [string trim $name]]]
    if {$net eq "NULL"} {
        continue
    }
    set loads [get_pins -of_objects $net -filter "direction == input"]
    if {[llength $loads] > 0 || [llength [get_ports -quiet -of_objects $net]] > 0} {
        lappend missing [string trim $name]
    }
}
if {[llength $missing] > 0} {
    error "timing: loaded nets without parasitics at [join $missing {, }]"
}

# write the reports
write_report setup_check.rpt {check_setup -verbose}
write_report slack.rpt {
    report_worst_slack -max -digits 3
    report_worst_slack -min -digits 3
}
write_report setup.rpt {report_checks -path_delay max -group_path_count 3 -digits 3 -format full_clock_expanded}
write_report hold.rpt {report_checks -path_delay min -group_path_count 3 -digits 3 -format full_clock_expanded}

# check the divided clock
# OpenSTA gives a generated clock its period only once timing is updated, so
# this follows the reports.
set divided_period [get_property $divided period]
if {abs($divided_period - 4.0 * $period) > 1e-6} {
    error "timing: vco_div4 period is $divided_period ns, not four VCO periods"
}
