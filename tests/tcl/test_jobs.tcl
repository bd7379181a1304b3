# ngspice job runner tests

# Make a fresh run folder with the kit's spinit, then run script with SIGNOFF_DIR there
proc in_run_folder {name script} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's spinit cannot be copied"
    }
    set folder [file join $::root build tests jobs $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] \
        [file join $folder .spiceinit]

    # Save the settings the runner reads, and put them back afterwards
    set saved {}
    foreach setting {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {[info exists ::env($setting)]} {
            dict set saved $setting $::env($setting)
        }
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) "jobs test $name"
    set failed [catch {uplevel 1 $script} result options]
    foreach setting {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {[dict exists $saved $setting]} {
            set ::env($setting) [dict get $saved $setting]
        } else {
            unset ::env($setting)
        }
    }
    return -options $options $result
}

# Deck text around a circuit and its control lines
proc small_deck {title circuit control} {
    return "$title
$circuit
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

# Divider from 1 V through 1k over a lower resistor, as a job
proc divider_job {name lower} {
    set circuit "V1 IN 0 1
R1 IN OUT 1k
R2 OUT 0 $lower"
    set control "tran 1n 10n
wrdata $name.txt v(OUT)"
    return [list $name [small_deck "Divider, $lower below 1k" $circuit $control] $name.txt]
}

# RC of 1 us charged from a 1 V step, as a job
proc rc_job {name} {
    set circuit "V1 IN 0 PWL(0 0 1n 1)
R1 IN OUT 1k
C1 OUT 0 1n"
    set control "tran 10n 3u
wrdata $name.txt v(OUT)"
    return [list $name [small_deck "RC charge, 1 us" $circuit $control] $name.txt]
}

# Check that every value of a divider's output is its ratio
proc expect_divider {table lower_ohms what} {
    set expected [expr {$lower_ohms / (1e3 + $lower_ohms)}]
    foreach value [measure::column $table v(out)] {
        expect_near $value $expected 1e-9 $what
    }
}

# Run a script that must fail with a message matching pattern
proc expect_failure {pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error, the result was \"[string range $message 0 200]\""
    }
    if {![regexp -- $pattern $message]} {
        error "the error \"$message\" does not match \"$pattern\""
    }
    return $message
}

test jobs_two_side_by_side {
    in_run_folder two {
        set tables [bench::run_many [list [divider_job low 3k] [divider_job high 1k]] 2]
        expect_equal [llength $tables] 2 tables
        expect_divider [lindex $tables 0] 3e3 "first output"
        expect_divider [lindex $tables 1] 1e3 "second output"
        expect_equal $jobs::peak 2 "processes at once"
    }
}

test jobs_three_on_two {
    in_run_folder three {
        set jobs [list [divider_job three 3k] [rc_job charge] [divider_job nine 9k]]
        set tables [bench::run_many $jobs 2]
        expect_equal [llength $tables] 3 tables
        expect_divider [lindex $tables 0] 3e3 "first output"
        expect_divider [lindex $tables 2] 9e3 "third output"

        # V(OUT) after one time constant, from the middle of the 1 ns ramp
        set time [measure::column [lindex $tables 1] time]
        set out [measure::column [lindex $tables 1] v(out)]
        set index [lsearch -sorted -real -bisect $time 1.0005e-6]
        expect_near [lindex $out $index] [expr {1.0 - exp(-1.0)}] 2e-3 "RC output at 1 us"
        expect_equal $jobs::peak 2 "processes at once"
    }
}

test jobs_one_at_a_time {
    in_run_folder single {
        set tables [jobs::run_decks [list [divider_job first 1k] [divider_job second 3k]] 1]
        expect_divider [lindex $tables 1] 3e3 "second output"
        expect_equal $jobs::peak 1 "processes at once"
    }
}

# Divider whose control lines read a vector that does not exist, as a job
# ngspice exits 0 on it, so only the log's error line can fail the run.
proc broken_job {name} {
    set circuit "V1 IN 0 1
R1 IN OUT 1k
R2 OUT 0 1k"
    set control "tran 1n 10n
let broken = v(nosuch)
wrdata $name.txt v(OUT)"
    return [list $name [small_deck "Divider with a bad vector" $circuit $control] $name.txt]
}

test jobs_error_line_fails {
    in_run_folder error_line {
        set broken [broken_job broken]
        expect_failure {broken: Error: .*see .*broken\.log} {
            bench::run_many [list [divider_job fine 1k] $broken] 2
        }
    }
}

test jobs_exit_fails {
    in_run_folder exit {
        set circuit "V1 IN 0 1
R1 IN OUT 1k
X1 OUT 0 nosuch"
        set unknown [list unknown [small_deck "Divider with an unknown subcircuit" $circuit "tran 1n 10n
wrdata unknown.txt v(OUT)"] unknown.txt]
        expect_failure {ngspice failed on unknown \(exit 1\); see .*unknown\.log} {
            bench::run_many [list $unknown [divider_job fine 1k] [divider_job other 3k]] 2
        }
    }
}

test jobs_missing_data_fails {
    in_run_folder missing {
        lassign [divider_job elsewhere 1k] name text
        expect_error FILE {
            bench::run_many [list [divider_job fine 1k] [list elsewhere $text missing.txt]] 2
        }
    }
}

test jobs_bad_arguments_fail {
    in_run_folder arguments {
        expect_failure {process count} {bench::run_many [list [divider_job fine 1k]] 0}
        expect_failure {process count} {bench::run_many [list [divider_job fine 1k]] 1.5}
        expect_failure {two jobs are named} {
            bench::run_many [list [divider_job same 1k] [divider_job same 3k]] 2
        }
        expect_failure {two jobs write} {
            bench::run_many [list [divider_job one 1k] [lreplace [divider_job two 3k] 2 2 one.txt]] 2
        }
        expect_failure {a job is} {bench::run_many [list {only two}] 2}
    }
}

test jobs_bench_run_reads_error_lines {
    in_run_folder bench_run {
        expect_failure {bench: single: Error: .*see .*single\.log} {
            bench::run {*}[broken_job single]
        }
    }
}

# RC whose transient runs at a 1 ps step for 20 us, far longer than a divider
proc long_job {name} {
    set circuit "V1 IN 0 PWL(0 0 1n 1)
R1 IN OUT 1k
C1 OUT 0 1n"
    set control "tran 1p 20u 0 1p
wrdata $name.txt v(OUT)"
    return [list $name [small_deck "RC charge at a 1 ps step" $circuit $control] $name.txt]
}

test jobs_follow_stops_the_rest {
    in_run_folder follow_stop {
        set check [list apply {{name table} {
            return [dict create stop [expr {$name eq "quick"}]]
        }}]
        set tables [bench::run_many [list [divider_job quick 1k] [long_job long]] 2 $check]
        expect_equal [llength $tables] 2 tables
        expect_divider [lindex $tables 0] 1e3 "finished output"
        expect_equal [lindex $tables 1] {} "stopped job's table"
    }
}

test jobs_follow_false_runs_all {
    in_run_folder follow_false {
        set tables [bench::run_many [list [divider_job first 1k] [divider_job second 3k]] 1 \
            [list apply {{name table} {return {stop 0}}}]]
        expect_divider [lindex $tables 1] 3e3 "second output"
    }
}

test jobs_follow_adds_jobs {
    # Each divider adds the next with a larger lower resistor, up to three
    in_run_folder follow_add {
        set check [list apply {{name table} {
            expect_divider $table [dict get {one 1e3 two 2e3 three 3e3} $name] "$name output"
            if {$name eq "one"} {
                return [dict create jobs [list [divider_job two 2k]]]
            }
            if {$name eq "two"} {
                return [dict create jobs [list [divider_job three 3k]]]
            }
            return {}
        }}]
        set tables [bench::run_many [list [divider_job one 1k]] 2 $check]
        expect_equal [llength $tables] 3 tables
        expect_divider [lindex $tables 2] 3e3 "added last"
    }
}

test jobs_follow_errors_fail {
    in_run_folder follow_error {
        expect_failure {the check after quick failed: no table} {
            bench::run_many [list [divider_job quick 1k] [long_job slow]] 2 \
                [list apply {{name table} {error "no table"}}]
        }
        expect_failure {gave stop "maybe", not true or false} {
            bench::run_many [list [divider_job again 1k] [long_job slower]] 2 \
                [list apply {{name table} {return {stop maybe}}}]
        }
        expect_failure {gave an unknown key "halt"} {
            bench::run_many [list [divider_job third 1k] [long_job slowest]] 2 \
                [list apply {{name table} {return {halt 1}}}]
        }
        expect_failure {gave "one two three", not a dict} {
            bench::run_many [list [divider_job fifth 1k]] 2 \
                [list apply {{name table} {return {one two three}}}]
        }
        expect_failure {a job added after fourth: jobs: two jobs are named fourth} {
            bench::run_many [list [divider_job fourth 1k]] 2 \
                [list apply {{name table} {return [dict create jobs [list [divider_job fourth 2k]]]}}]
        }
    }
}

test sweep_halves_cover_every_point {
    # Every sweep point once, in order, with its hold, after the upper half's lead-in
    lassign [bench::sweep_steps] points holds
    lassign [bench::sweep_halves] lower upper
    lassign $lower lower_levels lower_holds lower_lead
    lassign $upper upper_levels upper_holds upper_lead
    expect_equal $lower_lead 0 "lower half's lead-in"
    expect_equal $upper_lead 1 "upper half's lead-in"
    expect_equal [lindex $upper_levels 0] [lindex $lower_levels end] "lead-in level"
    expect_equal [concat $lower_levels [lrange $upper_levels 1 end]] $points "points"
    expect_equal [concat $lower_holds [lrange $upper_holds 1 end]] $holds "holds"
}

test gate_settle_worst_gate_and_step {
    # G3 stays 10 mV off VCONT for 3 ns after the step at 120 ns; the others follow at once
    lassign [bench::gate_steps] levels holds
    set file [file join $::root build tests gates.txt]
    file mkdir [file dirname $file]
    set handle [open $file w]
    puts $handle "time v(vcont) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)"
    set stop [tcl::mathop::+ {*}$holds]
    for {set step 0} {$step * 0.1e-9 <= $stop + 1e-15} {incr step} {
        set t [expr {$step * 0.1e-9}]
        # Each level takes over just after its step's first time point, as the PWL ramps do
        set index [expr {$t <= 20e-9 + 1e-15 ? 0 : min(16, int(ceil(($t - 20e-9) / 10e-9 - 1e-6)))}]
        set vcont [lindex $levels $index]
        set g3 [expr {$t > 120e-9 + 1e-15 && $t < 123e-9 - 1e-15 ? $vcont - 0.01 : $vcont}]
        puts $handle [format "%.6e %s %s %s %s %s" $t $vcont $vcont $vcont $vcont $g3]
    }
    close $handle
    expect_near [bench::gate_settle [measure::read_wrdata $file]] 3e-9 1e-12 "worst settling"
}
