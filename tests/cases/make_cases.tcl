# Measurement test cases
#
# This script generates the synthetic wrdata files in tests/cases (every
# .txt file here except ngspice_clock.txt, which ngspice writes from
# ngspice_clock.sp). Run it as "tclsh tests/cases/make_cases.tcl ?folder?"
# and commit its output with it. The files carry no comment line because
# wrdata has none.

set folder [file dirname [file normalize [info script]]]
if {$argc > 1} {
    puts stderr "usage: tclsh make_cases.tcl ?folder?"
    exit 2
}
if {$argc == 1} {
    set folder [lindex $argv 0]
}
file mkdir $folder

set vdd 1.8
set ns 1e-9

# Write one case
proc write_case {name header rows} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    puts $channel " [join [lmap column $header {format %-15s $column}] { }]"
    foreach row $rows {
        puts $channel " [join [lmap value $row {format %.8e $value}] {  }]"
    }
    close $channel
    puts "wrote $name ([llength $rows] rows)"
}

proc write_text {name text} {
    global folder
    set channel [open [file join $folder $name] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    puts "wrote $name"
}

# Build a trapezoid wave as breakpoints. Each edge is {middle from to} in
# ns and volts, and takes 100 ps, so VDD/2 is crossed at its middle when
# from and to are symmetric about it.
proc trapezoid {edges {start 0.0}} {
    set points [list [list 0.0 $start]]
    foreach edge $edges {
        lassign $edge middle from to
        lappend points [list [expr {$middle - 0.05}] $from] \
            [list [expr {$middle + 0.05}] $to]
    }
    return $points
}

# Make a clock from rising-edge times, falling half way to the next rise
proc clock_edges {rises low high} {
    set edges {}
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        lappend edges [list $rise $low $high] \
            [list [expr {($rise + $next) / 2.0}] $high $low]
    }
    lappend edges [list [lindex $rises end] $low $high]
    return $edges
}

proc accumulate {start periods} {
    set times [list $start]
    foreach period $periods {
        lappend times [expr {[lindex $times end] + $period}]
    }
    return $times
}

# Sample a breakpoint list at time t (ns)
proc value_at {points t} {
    if {$t <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left t0 v0
        lassign $right t1 v1
        if {$t <= $t1} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end 1]
}

# Tabulate signals on their breakpoints and a 250 ps grid, so the time
# step is uneven as in a transient
proc tabulate {stop signals} {
    global ns
    set times {}
    for {set index 0} {$index * 0.25 <= $stop} {incr index} {
        lappend times [expr {$index * 0.25}]
    }
    foreach points $signals {
        foreach point $points {
            if {[lindex $point 0] >= 0 && [lindex $point 0] <= $stop} {
                lappend times [lindex $point 0]
            }
        }
    }
    set rows {}
    foreach t [lsort -real -unique $times] {
        set row [list [expr {$t * $ns}]]
        foreach points $signals {
            lappend row [value_at $points $t]
        }
        lappend rows $row
    }
    return $rows
}

# Settling after a step at 9.8 ns. The 1 ns and 0.5 ns periods just after
# the step look settled, and only the 5 ns skip rejects them.
set rises [accumulate 14.5 [concat {2.3 2.15 2.07 2.03 2.01} [lrepeat 24 2.0]]]
set rises [concat {1.0 5.0 9.0 10.0 11.0 12.0 13.0 13.5 14.0} $rises]
write_case settle.txt {time v(out_i)} \
    [tabulate 75.0 [list [trapezoid [clock_edges $rises 0.0 $vdd]]]]

# Three VCONT steps in one run, windows 0 to 34, 34 to 61.2 and 61.2 to 93 ns
set rises [accumulate 0.3 [concat {3.0 2.8 2.6} [lrepeat 10 2.5]]]
set rises [concat $rises [lrange [accumulate [lindex $rises end] \
    [concat {2.2 2.0 1.9 1.8 1.7 1.65} [lrepeat 10 1.6]]] 1 end]]
set rises [concat $rises [lrange [accumulate [lindex $rises end] \
    [concat {2.4 2.3 2.25} [lrepeat 11 2.2]]] 1 end]]
write_case windows.txt {time v(out_i)} \
    [tabulate 93.0 [list [trapezoid [clock_edges $rises 0.0 $vdd]]]]

# Start-up with one period that leaves the 5% band after entering it
set enable [trapezoid [list [list 2.0 0.0 $vdd]]]
set rises [accumulate 4.0 [concat {3.0 2.4 2.2 2.08 2.15 2.06 2.03} \
    [lrepeat 12 2.0]]]
set out [trapezoid [clock_edges $rises 0.0 $vdd]]
write_case startup.txt {time v(en) v(out_i)} [tabulate 45.0 [list $enable $out]]

# Enable that only falls
set enable [trapezoid [list [list 2.0 $vdd 0.0]] $vdd]
set rises [accumulate 4.0 [lrepeat 16 2.0]]
set out [trapezoid [clock_edges $rises 0.0 $vdd]]
write_case startup_en_falls.txt {time v(en) v(out_i)} \
    [tabulate 38.0 [list $enable $out]]

# Ring whose period alternates 10% either side
set enable [trapezoid [list [list 2.0 0.0 $vdd]]]
set rises [accumulate 4.0 [concat {*}[lrepeat 8 {1.8 2.2}]]]
set out [trapezoid [clock_edges $rises 0.0 $vdd]]
write_case startup_unsettled.txt {time v(en) v(out_i)} \
    [tabulate 38.0 [list $enable $out]]

# Ring that leaves the 5% band within its last eight periods
set enable [trapezoid [list [list 2.0 0.0 $vdd]]]
set rises [accumulate 4.0 [concat [lrepeat 10 2.0] {2.3 2.0 2.0}]]
set out [trapezoid [clock_edges $rises 0.0 $vdd]]
write_case startup_late_glitch.txt {time v(en) v(out_i)} \
    [tabulate 32.0 [list $enable $out]]

# Swing cases with an overshoot in the first six periods
proc swing_clock {rises early_low early_high late_low late_high} {
    set edges {}
    set count 0
    foreach edge [clock_edges $rises 0.0 1.0] {
        lassign $edge middle from to
        if {$count < 12} {
            lassign [list $early_low $early_high] low high
        } else {
            lassign [list $late_low $late_high] low high
        }
        if {$from < $to} {
            lappend edges [list $middle $low $high]
        } else {
            lappend edges [list $middle $high $low]
        }
        incr count
    }
    return [trapezoid $edges $early_low]
}

set rises_i [accumulate 1.0 [lrepeat 20 2.0]]
set rises_q [accumulate 1.5 [lrepeat 20 2.0]]
write_case swing_i_small.txt {time v(out_i) v(out_q)} [tabulate 43.0 [list \
    [swing_clock $rises_i -0.1 1.9 0.15 1.65] \
    [swing_clock $rises_q 0.05 1.75 0.05 1.75]]]
write_case swing_q_small.txt {time v(out_i) v(out_q)} [tabulate 43.0 [list \
    [swing_clock $rises_i 0.05 1.75 0.05 1.75] \
    [swing_clock $rises_q -0.1 1.9 0.25 1.55]]]

# Quadrature pairs on a 2 ns period. Each OUT_Q edge is offset from the
# quarter period by the rise and fall skews (ns).
proc quadrature {name rise_skew fall_skew} {
    global vdd
    set edges_i {}
    set edges_q {}
    for {set cycle 0} {$cycle < 12} {incr cycle} {
        set rise [expr {1.0 + 2.0 * $cycle}]
        lappend edges_i [list $rise 0.0 $vdd] [list [expr {$rise + 1.0}] $vdd 0.0]
        lappend edges_q [list [expr {$rise + 0.5 + $rise_skew}] 0.0 $vdd] \
            [list [expr {$rise + 1.5 + $fall_skew}] $vdd 0.0]
    }
    write_case $name {time v(out_i) v(out_q)} \
        [tabulate 26.0 [list [trapezoid $edges_i] [trapezoid $edges_q]]]
}
quadrature quad_fall_worse.txt 0.010 -0.020
quadrature quad_rise_worse.txt 0.030 -0.010
quadrature quad_lead.txt -1.0 -1.0

# Supply current with a 10 mA spike 100 ps wide every ns, sampled every
# 10 ps across each spike only
set points {}
for {set cycle 0} {$cycle < 12} {incr cycle} {
    set peak [expr {$cycle + 0.3}]
    lappend points [list [expr {$peak - 0.05}] -2e-3] [list $peak -12e-3] \
        [list [expr {$peak + 0.05}] -2e-3]
}
set points [linsert $points 0 {0.0 -2e-3}]
set rows {}
set times {}
for {set index 0} {$index * 0.25 <= 12.0} {incr index} {
    lappend times [expr {$index * 0.25}]
}
for {set cycle 0} {$cycle < 12} {incr cycle} {
    for {set step -5} {$step <= 5} {incr step} {
        lappend times [expr {$cycle + 0.3 + $step * 0.01}]
    }
}
foreach t [lsort -real -unique $times] {
    lappend rows [list [expr {$t * $ns}] [value_at $points $t]]
}
write_case current.txt {time i(vdd)} $rows

# Crossings through and onto the level, in ns. Samples at 2 ns and at 5 to
# 6 ns sit exactly on 0.9 V.
write_case crossings.txt {time v(a)} {
    {0.0 0.0} {1e-9 1.8} {2e-9 0.9} {3e-9 1.8} {4e-9 0.0} {5e-9 0.9}
    {6e-9 0.9} {7e-9 1.8} {8e-9 0.3} {9e-9 1.2} {10e-9 1.2}
}

# Broken files
set good " time            v(a)           \n\
    0.00000000e+00  0.00000000e+00 \n\
    1.00000000e-10  9.00000000e-01 \n\
    2.00000000e-10  1.80000000e+00 \n"
write_text bad_empty.txt ""
write_text bad_no_header.txt [join [lrange [split $good \n] 1 end] \n]
write_text bad_garbled.txt [string map {9.00000000e-01 9.0000000Oe-01} $good]
write_text bad_short.txt [string map {"  9.00000000e-01" ""} $good]
write_text bad_long.txt [string map {9.00000000e-01 "9.00000000e-01  1.0"} $good]
write_text bad_nan.txt [string map {9.00000000e-01 nan} $good]
write_text bad_one_row.txt [join [lrange [split $good \n] 0 1] \n]\n
write_text bad_two_scales.txt " time            v(a)            time            v(b)\n\
    0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00\n\
    1.00000000e-10  9.00000000e-01  1.00000000e-10  9.00000000e-01\n"
