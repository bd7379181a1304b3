# Cavot bench decks

package require Tcl 8.6
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] jobs.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Long enough for 8 settled periods at 200 MHz after the 5 ns skip
    variable code_hold 60e-9
    # End of the search transient, which leaves about 60 ns of OUT_I after DONE
    variable search_stop 2210e-9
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
# With bypass, ngspice skips a device's evaluation while its terminal voltages hold still, which
# took a fifth off the search deck alone and far more on a crowded CI machine. It moved the
# start-up time and, with the sweep's step, f(1.0 V) at ss_cold by more than 0.2 %, so only the
# search and code decks, whose frequencies it moved by at most 0.13 %, take it.
proc bench::deck {title body control {bypass 0}} {
    variable root
    set cells [cells]
    return "$title
.include [setting HEADER]
.include [setting NETLIST]
.include $root/spice/cavot_vco.sp
.include $cells

$body
* KLU gave the same waveforms within 7 uV in a sixth less time than the default solver.
* With bypass, gmin stepping gave the ff -40 C search deck a false operating point with OUT_I
* at mid-rail, so the operating point is found by source stepping instead.
.options klu[expr {$bypass ? " bypass=1 gminsteps=0" : ""}]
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
# follow, if given, may add jobs or stop the rest early (see jobs::run_decks).
proc bench::run_many {jobs max {follow {}}} {
    return [jobs::run_decks $jobs $max $follow]
}

# The search on the whole circuit at VCONT 0.6 V, with the logic through d_cosim
# Returns the job {name text data} for bench::run_many; the transient ends at search_stop.
proc bench::search_job {} {
    variable root
    variable search_stop
    set vdd [vdd]
    set half [expr {$vdd / 2.0}]

    # Search logic on the transistors
    # The image is copied into the run folder and named there without a path, because ngspice
    # folds the case of sim_args and would miss a folder with capitals in its name.
    set built [file join $root build cavot_trim_cosim.vvp]
    if {![file exists $built]} {
        error "search: $built is missing; run make first"
    }
    file copy -force $built [file join [setting DIR] cavot_trim_cosim.vvp]
    set logic cavot_trim_cosim.vvp
    set body [fixture 0.6 "PWL(0 0 20n 0 20.1n $vdd)" ""]
    append body "
* reference clock and controls, with real edges
VREF REFS 0 PULSE(0 $vdd 16n 200p 200p 15.8n 32n)
RREF REFS REFA 50
VRST RSTS 0 PWL(0 0 40n 0 40.2n $vdd)
* START rises just after the reference edge at 112 ns, the first one at which the logic's reset
* synchroniser has released, so its edge detector samples START low once and the search
* begins at 176 ns. The bias lines settle from IREF well before that.
VSTART STARTS 0 PWL(0 0 120n 0 120.2n $vdd)

* search logic through d_cosim
* Digital nodes carry a d_ prefix, because ngspice folds case and TRIM0 would meet trim0.
* The input bridge has a 10 ps delay, because XSPICE would otherwise give it 1 ns.
* The logic's outputs follow its inputs after 100 ps: with 10 ps the ss_hot run ended on a
* too-small timestep at the trim driver's inverted bit 3 when the first code edge arrived.
ABIN \[REFA RSTS STARTS VCO_TAP\] \[d_clk_ref d_rst_n d_start d_vco_clk\] to_digital
.model to_digital adc_bridge in_low=$half in_high=$half rise_delay=10p fall_delay=10p
ALOGIC \[d_clk_ref d_rst_n d_start d_vco_clk\] \[d_trim3 d_trim2 d_trim1 d_trim0 d_done d_valid\] search
.model search d_cosim simulation=\"ivlng\" delay=100p sim_args=\[\"$logic\"\]
ABOUT \[d_trim3 d_trim2 d_trim1 d_trim0 d_done d_valid\] \[TL3 TL2 TL1 TL0 DONE VALID\] to_analog
.model to_analog dac_bridge out_low=0 out_high=$vdd t_rise=100p t_fall=100p

* code into the macro through kit buffers
XTB0 TL0 0 0 VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
XTB1 TL1 0 0 VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
XTB2 TL2 0 0 VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
XTB3 TL3 0 0 VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
"
    # A 20 ps step moved the frequency after DONE by 0.025 % and the untrimmed one by 0.03 %
    # against 10 ps (tt, extracted ring), with the same code, inside the 0.2 % a step may cost.
    # ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices, which added up to two thirds
    # more time points here and made a 40 ps step no faster. xtrtol keeps the 7 of every other deck;
    # with it and bypass the frequencies moved by at most 0.1 % (tt and ff_cold, extracted ring).
    set control "save v(OUT_I) v(VCO_TAP) v(EN) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(DONE) v(VALID)
set xtrtol=7
tran 20p [format %.6gn [expr {$search_stop * 1e9}]]
wrdata search.txt v(OUT_I) v(VCO_TAP) v(EN) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(DONE) v(VALID)"
    return [list search [deck "Cavot search at VCONT 0.6 V" $body $control 1] search.txt]
}

# Pins at the end of a search run: DONE's first rising edge (empty if none), whether DONE is
# still high, the code and VALID
proc bench::search_pins {data} {
    set half [expr {[vdd] / 2.0}]
    set time [measure::column $data time]
    set done_wave [measure::column $data v(done)]
    set code 0
    foreach bit {0 1 2 3} {
        if {[lindex [measure::column $data v(trim$bit)] end] > $half} {
            incr code [expr {1 << $bit}]
        }
    }
    return [dict create \
        done [lindex [measure::crossings $time $done_wave $half rise] 0] \
        done_high [expr {[lindex $done_wave end] > $half}] \
        code $code \
        valid [expr {[lindex [measure::column $data v(valid)] end] > $half}]]
}

# Frequency of OUT_I after DONE, over 20 periods at least
proc bench::after_done {data done} {
    variable search_stop
    return [measure::frequency_window [measure::column $data time] \
        [measure::column $data v(out_i)] [vdd] $done $search_stop -skip 0 -periods 20]
}

# The codes a search can visit, each measured at one control voltage
# Starting from code 1000, every code that a count read one high or one low leads to is
# simulated, so a corner needs about six codes instead of sixteen. Codes are queued as soon
# as the codes before them are read, beside the independent jobs in others, at most max
# ngspice runs at once. With stop_dead, the others are stopped once every code the search
# can reach is simulated and none has a steady clock, since then no code can give one.
# Returns a dict of frequencies and swings, each a list of sixteen with unmeasured for a code
# not simulated, and the others' tables, empty where they were stopped.
proc bench::code_tree {vcont others max {stop_dead 0}} {
    variable tree
    set tree [dict create vcont $vcont stop_dead $stop_dead queued {} \
        frequencies [lrepeat 16 unmeasured] swings [lrepeat 16 unmeasured]]
    set codes [measure::next_codes [dict get $tree frequencies]]
    dict set tree queued $codes
    set jobs [concat $others [lmap code $codes {code_job $vcont $code}]]
    set tables [run_many $jobs $max [namespace current]::TreeStep]
    if {[llength [dict get $tree queued]] > 0} {
        error "bench: codes [dict get $tree queued] were queued and never read"
    }
    return [dict create frequencies [dict get $tree frequencies] \
        swings [dict get $tree swings] others [lrange $tables 0 [llength $others]-1]]
}

# Read a finished code, then queue the codes it leads to
proc bench::TreeStep {name table} {
    variable tree
    if {![regexp {^code([0-9]+)$} $name -> code]} {
        return {}
    }
    set code [scan $code %d]
    lassign [code_read $code $table] frequency swing
    dict set tree frequencies [lreplace [dict get $tree frequencies] $code $code $frequency]
    dict set tree swings [lreplace [dict get $tree swings] $code $code $swing]
    set queued [lsearch -all -inline -not -exact -integer [dict get $tree queued] $code]

    set next {}
    foreach code [measure::next_codes [dict get $tree frequencies]] {
        if {$code ni $queued} {
            lappend next $code
        }
    }
    dict set tree queued [concat $queued $next]
    if {[llength $next] > 0} {
        return [dict create jobs [lmap code $next {code_job [dict get $tree vcont] $code}]]
    }
    if {[llength $queued] == 0 && [dict get $tree stop_dead]
            && ![any_clock [dict get $tree frequencies]]} {
        say "no code the search can reach has a steady clock at VCONT [dict get $tree vcont] V"
        return {stop 1}
    }
    return {}
}

# True when any simulated code has a steady clock
proc bench::any_clock {frequencies} {
    return [expr {[lsearch -all -not -regexp $frequencies {^(none|unmeasured)$}] ne ""}]
}

# One code at one control voltage, from enable
proc bench::code_job {vcont code {hold {}} {name {}}} {
    variable code_hold
    if {$hold eq ""} {
        set hold $code_hold
    }
    if {$name eq ""} {
        set name code$code
    }
    set vdd [vdd]
    set body [fixture $vcont "PWL(0 0 1n 0 1.1n $vdd)" [trim_sources $code]]
    # A 20 ps step moved no code's frequency by more than 0.05 % against 10 ps (tt,
    # extracted ring), inside the 0.2 % that a step may cost.
    set control "save v(OUT_I)
tran 20p [format %.4gn [expr {$hold * 1e9}]]
wrdata $name.txt v(OUT_I)"
    return [list $name [deck "Cavot code $code at VCONT $vcont" $body $control 1] $name.txt]
}

# Frequency, or none, and OUT_I swing of one code's run
proc bench::code_read {code data {hold {}}} {
    variable code_hold
    if {$hold eq ""} {
        set hold $code_hold
    }
    set vdd [vdd]
    set time [measure::column $data time]
    set out [measure::column $data v(out_i)]

    # Swing between the settled levels over the second half of the run, after the ring has
    # started. An output that stays on one side of VDD/2 keeps its peak-to-peak swing.
    set from [expr {$hold / 2.0}]
    if {[catch {measure::settled_swing_pct $time $out $vdd $from $hold} swing options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {MEASURE LEVELS}} {
            return -options $options $swing
        }
        lassign [Slice $time $out $from $hold] part values
        set swing [expr {([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $vdd * 100.0}]
    }

    # A code with no steady clock is kept as none; the search's count there is unknown
    if {[catch {measure::frequency_window $time $out $vdd 0.0 $hold} result]} {
        say "code $code: no steady clock ($result)"
        return [list none $swing]
    }
    return [list [dict get $result frequency] $swing]
}

# Log the simulated codes
proc bench::print_codes {frequencies} {
    for {set code 0} {$code < 16} {incr code} {
        set f [lindex $frequencies $code]
        if {$f eq "none"} {
            say "code $code at 0.6 V: no steady clock"
        } elseif {$f ne "unmeasured"} {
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
# nodes names further nodes of the whole circuit to save beside OUT_I and OUT_Q.
proc bench::sweep_jobs {code {nodes {}}} {
    set vdd [vdd]
    set vectors [concat v(OUT_I) v(OUT_Q) [lmap node $nodes {string cat v( $node )}]]
    set jobs {}
    foreach half [sweep_halves] part {a b} {
        lassign $half levels holds
        set stop [tcl::mathop::+ {*}$holds]
        set body [fixture [steps $levels $holds] "PWL(0 0 1n 0 1.1n $vdd)" [trim_sources $code]]
        # A 20 ps step moved the band edges and KVCO by at most 0.1 % against 10 ps (tt and
        # ss_cold, extracted ring), now that the swing is read from settled levels, not peaks.
        set control "save [join $vectors { }]
tran 20p [format %.6gn [expr {$stop * 1e9}]]
wrdata sweep$code$part.txt [join $vectors { }]"
        lappend jobs [list sweep$code$part [deck "Cavot VCONT sweep, code $code, [lindex $levels 0] to [lindex $levels end] V" $body $control] sweep$code$part.txt]
    }
    return $jobs
}

# Reported points of the sweep, {half vcont from to} each, the upper half's lead left out
proc bench::sweep_windows {} {
    set windows {}
    foreach half [sweep_halves] index {0 1} {
        lassign $half levels holds lead
        set to 0.0
        foreach vcont $levels hold $holds {
            set from $to
            set to [expr {$from + $hold}]
            if {$lead && $from == 0.0} {
                continue
            }
            lappend windows [list $index $vcont $from $to]
        }
    }
    return $windows
}

# Keep one finished sweep half in the dict named by pending
# Returns the code and both tables once its twin is in, else an empty list.
proc bench::sweep_pair {pending name table} {
    upvar 1 $pending halves
    if {![regexp {^sweep([0-9]+)([ab])$} $name -> code part]} {
        return {}
    }
    set code [scan $code %d]
    dict set halves $code $part $table
    if {[dict size [dict get $halves $code]] < 2} {
        return {}
    }
    set tables [list [dict get $halves $code a] [dict get $halves $code b]]
    dict unset halves $code
    return [list $code $tables]
}

# Read one code's sweep from the two tables its jobs wrote
# Returns a dict whose points are VCONT f swing, f empty where no clock settled.
proc bench::sweep_result {code tables} {
    set vdd [vdd]
    set result {}
    set columns {}
    foreach data $tables {
        lappend columns [list [measure::column $data time] [measure::column $data v(out_i)] \
            [measure::column $data v(out_q)]]
    }
    foreach window [sweep_windows] {
        lassign $window index vcont from to
        lassign [lindex $columns $index] time out_i out_q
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
