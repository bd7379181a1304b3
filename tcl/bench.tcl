# Cavot bench decks

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] jobs.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Long enough for 8 settled periods at 200 MHz after the 5 ns skip
    variable code_hold 60e-9
}

# Read the corner that signoff sets
proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set; run this bench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc bench::vdd {} {
    return [measure::Number [setting VDD] VDD]
}

proc bench::say {text} {
    puts stderr "[setting CORNER]: $text"
    flush stderr
}

# PWL text for a piecewise-constant level with 100 ps edges
# hold is one time for every level, or a list with one time a level
proc bench::steps {levels hold} {
    if {[llength $hold] == 1} {
        set hold [lrepeat [llength $levels] $hold]
    }
    set points [list 0 [lindex $levels 0]]
    set time 0.0
    foreach level [lrange $levels 1 end] length [lrange $hold 0 end-1] {
        set time [expr {$time + $length}]
        lappend points [format %.4gn [expr {$time * 1e9}]] [lindex $points end]
        lappend points [format %.4gn [expr {($time + 100e-12) * 1e9}]] $level
    }
    set text "PWL("
    foreach {t v} $points {
        append text "$t $v "
    }
    return "[string trimright $text])"
}

# Whole circuit around cavot_vco
# Sources come in through real impedance and every output drives its next stage.
proc bench::fixture {vcont en trim} {
    set vdd [vdd]
    set text "* supplies and reference
VDD VDD 0 {vdd}
VLOAD VDDL 0 {vdd}
IREF VDD IREF 100u
CREF IREF 0 0.5p

* control voltage from a loop filter
VCTL VCTLS 0 $vcont
RCTL VCTLS VCONT 1k
CCTL VCONT 0 2p

* enable, with the pin's capacitance
* Without it the stiff source branch stopped one ss_hot search on a too-small timestep.
VEN ENS 0 $en
REN ENS EN 50
CEN EN 0 50f
"
    if {$trim ne ""} {
        append text "\n* trim code through kit buffers\n"
        foreach bit {0 1 2 3} source $trim {
            append text "VT$bit TS$bit 0 $source\n"
            append text "XTB$bit TS$bit 0 0 VDD VDD TRIM$bit sky130_fd_sc_hd__buf_2\n"
        }
    }
    append text "
* macro
XDUT VDD 0 VCONT IREF EN TRIM0 TRIM1 TRIM2 TRIM3 OUT_I OUT_Q VCO_TAP cavot_vco

* output loads, each clock buffer on its own supply
CLI OUT_I 0 20f
XLI OUT_I 0 0 VDDL VDDL LOADI sky130_fd_sc_hd__clkbuf_4
CLQ OUT_Q 0 20f
XLQ OUT_Q 0 0 VDDL VDDL LOADQ sky130_fd_sc_hd__clkbuf_4
* The tap drives the search logic's clock input.
CLT VCO_TAP 0 5f
XLT VCO_TAP 0 0 VDD VDD LOADT sky130_fd_sc_hd__clkbuf_1
"
    return $text
}

# Kit standard cells, from the kit under PDK_ROOT
proc bench::cells {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "bench: PDK_ROOT is not set; it must name the folder that holds sky130A"
    }
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file exists $cells]} {
        error "bench: no standard cells at $cells"
    }
    return $cells
}

# Complete deck: signoff's header and cells, the upper levels, the bench
proc bench::deck {title body control} {
    variable root
    set cells [cells]
    return "$title
.include [setting HEADER]
.include [setting NETLIST]
.include $root/spice/cavot_vco.sp
.include $cells

$body
* KLU gave the same waveforms within 7 uV in a sixth less time than the default solver.
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
$control
.endc
.end
"
}

# Run one deck in the bench folder and read what it wrote
proc bench::run {name text data} {
    set folder [setting DIR]
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    say "running $name"
    # Run in the bench folder, so that wrdata writes there
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "bench: ngspice failed on $name ($message); see $log"
    }
    set line [jobs::ErrorLine $log]
    if {$line ne ""} {
        error "bench: $name: $line; see $log"
    }
    return [measure::read_wrdata [file join $folder $data]]
}

# Run decks side by side, at most max ngspice processes at once
# Each job is {name text data}, as bench::run takes them; the tables come back in that order.
# enough, if given, may stop the rest early (see jobs::run_decks).
proc bench::run_many {jobs max {enough {}}} {
    return [jobs::run_decks $jobs $max $enough]
}

# Frequency of every code at one control voltage
proc bench::code_frequencies {vcont} {
    return [dict get [code_table $vcont] frequencies]
}

# Every code at one control voltage, as a dict of frequencies, OUT_I rising edges and
# OUT_I swing in each code's window
proc bench::code_table {vcont} {
    return [code_result [run_many [code_jobs $vcont] 2]]
}

# Codes 0 to 7 and 8 to 15 as two jobs, each stepping its codes in one transient
# The two halves run side by side, because one transient of sixteen codes set the bench's
# wall time.
proc bench::code_jobs {vcont} {
    variable code_hold
    set vdd [vdd]
    set jobs {}
    foreach half {0 1} {
        set codes {}
        for {set code [expr {8 * $half}]} {$code < 8 * $half + 8} {incr code} {
            lappend codes $code
        }
        set trim {}
        foreach bit {0 1 2 3} {
            set levels {}
            foreach code $codes {
                lappend levels [expr {($code >> $bit) & 1 ? $vdd : 0}]
            }
            lappend trim [steps $levels $code_hold]
        }
        set stop [expr {8 * $code_hold}]
        set body [fixture $vcont "PWL(0 0 1n 0 1.1n $vdd)" $trim]
        # A 20 ps step moved no code's frequency by more than 0.05 % against 10 ps (tt,
        # extracted ring), inside the 0.2 % that a step may cost.
        set control "save v(OUT_I)
tran 20p [format %.4gn [expr {$stop * 1e9}]]
wrdata codes$half.txt v(OUT_I)"
        lappend jobs [list codes$half [deck "Cavot codes [lindex $codes 0] to [lindex $codes end] at VCONT $vcont" $body $control] codes$half.txt]
    }
    return $jobs
}

# Read the two halves
proc bench::code_result {tables} {
    variable code_hold
    set vdd [vdd]
    set frequencies {}
    set edges {}
    set swings {}
    foreach data $tables half {0 1} {
        set time [measure::column $data time]
        set out [measure::column $data v(out_i)]
        for {set slot 0} {$slot < 8} {incr slot} {
            set code [expr {8 * $half + $slot}]
            set from [expr {$slot * $code_hold}]
            set to [expr {$from + $code_hold}]
            lappend edges [llength [measure::crossings $time $out [expr {$vdd / 2.0}] rise $from $to]]

            # Swing over the second half of the window, after the code has settled
            lassign [Slice $time $out [expr {$from + $code_hold / 2.0}] $to] part values
            lappend swings [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $vdd * 100.0}]

            # A code with no steady clock is kept as none; the search's count there is unknown
            if {[catch {measure::frequency_window $time $out $vdd $from $to} result]} {
                say "code $code: no steady clock ($result)"
                lappend frequencies none
            } else {
                lappend frequencies [dict get $result frequency]
            }
        }
    }
    return [dict create frequencies $frequencies edges $edges swings $swings]
}

# Log the code table
proc bench::print_codes {frequencies} {
    for {set code 0} {$code < 16} {incr code} {
        set f [lindex $frequencies $code]
        if {$f eq "none"} {
            say "code $code at 0.6 V: no steady clock"
        } else {
            say "code $code at 0.6 V: [format %.2f [expr {$f / 1e6}]] MHz"
        }
    }
}

# Print one figure as signoff reads it
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
    flush stdout
}

# Trim pins for one code
proc bench::trim_sources {code} {
    set sources {}
    foreach bit {0 1 2 3} {
        lappend sources [expr {($code >> $bit) & 1 ? [vdd] : 0}]
    }
    return $sources
}

proc bench::Slice {time values from to} {
    set first [expr {max([lsearch -sorted -real -bisect $time $from], 0)}]
    set last [lsearch -sorted -real -bisect $time $to]
    return [list [lrange $time $first $last] [lrange $values $first $last]]
}

# Sweep points and the time each is held
# Points from 0.75 V up get more time, for 8 settled periods down to 150 MHz
# At ss_cold the ring runs near 250 MHz at 0.75 V, where 45 ns held only 6 settled periods.
proc bench::sweep_steps {} {
    set points {}
    set holds {}
    for {set step 0} {$step <= 16} {incr step} {
        set vcont [expr {0.2 + 0.05 * $step}]
        lappend points [format %.2f $vcont]
        lappend holds [expr {$vcont < 0.725 ? 45e-9 : 75e-9}]
    }
    return [list $points $holds]
}

# The two halves of the sweep, 0.2 to 0.7 V and 0.75 to 1.0 V, each {levels holds lead}
# The upper half starts with 30 ns at 0.7 V that is not reported (lead 1), so that the ring has
# started before 0.75 V and the step from 0.7 V is timed as in one transient.
proc bench::sweep_halves {} {
    lassign [sweep_steps] points holds
    return [list [list [lrange $points 0 10] [lrange $holds 0 10] 0] \
        [list [concat 0.70 [lrange $points 11 end]] [concat 30e-9 [lrange $holds 11 end]] 1]]
}

# One code's sweep as two jobs {name text data}, for bench::run_many
proc bench::sweep_jobs {code} {
    set vdd [vdd]
    set jobs {}
    foreach half [sweep_halves] part {a b} {
        lassign $half levels holds
        set stop [tcl::mathop::+ {*}$holds]
        set body [fixture [steps $levels $holds] "PWL(0 0 1n 0 1.1n $vdd)" [trim_sources $code]]
        set control "save v(OUT_I) v(OUT_Q)
tran 10p [format %.6gn [expr {$stop * 1e9}]]
wrdata sweep$code$part.txt v(OUT_I) v(OUT_Q)"
        lappend jobs [list sweep$code$part [deck "Cavot VCONT sweep, code $code, [lindex $levels 0] to [lindex $levels end] V" $body $control] sweep$code$part.txt]
    }
    return $jobs
}

# Read one code's sweep from the two tables its jobs wrote
# Returns a dict whose points are VCONT f swing, f empty where no clock settled.
proc bench::sweep_result {code tables} {
    set vdd [vdd]
    set result {}
    foreach half [sweep_halves] data $tables {
        lassign $half levels holds lead
        set time [measure::column $data time]
        set out_i [measure::column $data v(out_i)]
        set out_q [measure::column $data v(out_q)]
        set to 0.0
        set first 1
        foreach vcont $levels hold $holds {
            set from $to
            set to [expr {$from + $hold}]
            if {$lead && $first} {
                set first 0
                continue
            }

            lassign [Slice $time $out_i $from $to] t_i w_i
            if {[catch {dict get [measure::frequency_window $time $out_i $vdd $from $to] frequency} f]} {
                # A stopped clock keeps only what is left of its swing
                say "code $code, VCONT $vcont: no settled clock ($f)"
                set f ""
                set swing [expr {([tcl::mathfunc::max {*}$w_i] - [tcl::mathfunc::min {*}$w_i]) / $vdd * 100.0}]
            } else {
                lassign [Slice $time $out_q $from $to] t_q w_q
                set swing [measure::min_swing_pct $t_i $w_i $w_q $vdd]
                say "code $code, VCONT $vcont: [format %.2f [expr {$f / 1e6}]] MHz, swing [format %.1f $swing] %"
            }
            lappend result $vcont $f $swing
        }
    }
    return [dict create points $result]
}

# VCONT steps of 50 mV from 0.2 to 1.0 V at code 1111, for the segment gates
# Each gate line has its own driver and load, so with every segment enabled each gate lags
# VCONT as it does at any code that enables it. The first level also holds the start-up.
proc bench::gate_steps {} {
    set levels [lindex [sweep_steps] 0]
    set holds [concat 20e-9 [lrepeat [expr {[llength $levels] - 1}] 10e-9]]
    return [list $levels $holds]
}

proc bench::gate_job {} {
    set vdd [vdd]
    lassign [gate_steps] levels holds
    set stop [tcl::mathop::+ {*}$holds]
    set body [fixture [steps $levels $holds] "PWL(0 0 1n 0 1.1n $vdd)" [trim_sources 15]]
    set control "save v(VCONT) v(XDUT.G0) v(XDUT.G1) v(XDUT.G2) v(XDUT.G3)
tran 10p [format %.6gn [expr {$stop * 1e9}]]
wrdata gates.txt v(VCONT) v(XDUT.G0) v(XDUT.G1) v(XDUT.G2) v(XDUT.G3)"
    return [list gates [deck "Cavot segment gates, VCONT steps at code 1111" $body $control] gates.txt]
}

# Longest time, over every gate and step, for a gate to come within 2 mV of VCONT and stay
# A gate still outside at the end of its step counts the whole step.
proc bench::gate_settle {data} {
    set holds [lindex [gate_steps] 1]
    set time [measure::column $data time]
    set control_node [measure::column $data v(vcont)]
    set worst 0.0
    foreach bit {0 1 2 3} {
        set gate [measure::column $data v(xdut.g$bit)]
        set to 0.0
        foreach hold $holds {
            set from $to
            set to [expr {$from + $hold}]
            if {$from == 0.0} {
                continue
            }
            set settled $to
            foreach t [lreverse $time] g [lreverse $gate] c [lreverse $control_node] {
                if {$t > $to} {
                    continue
                }
                if {$t < $from || abs($g - $c) > 2e-3} {
                    break
                }
                set settled $t
            }
            set worst [expr {max($worst, $settled - $from)}]
        }
    }
    return $worst
}
