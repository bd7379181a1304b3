# Measurement library tests

set ns 1e-9
set vdd 1.8

proc read_case {name} {
    return [measure::read_wrdata [case $name]]
}

proc signal {data name} {
    return [measure::column $data $name]
}

# Frequencies in window counts of 15.625 MHz
proc code_table {counts} {
    return [lmap count $counts {expr {$count * 15.625e6}}]
}

# Waveform files

test read_ngspice_file {
    set data [read_case ngspice_clock.txt]
    expect_equal [dict keys $data] {time v(en) v(out_i) v(out_q) i(vsup)} header
    set time [signal $data time]
    expect_equal [llength $time] 1126 rows
    expect_near [lindex $time 0] 0.0 1e-30 "first time"
    expect_relative [lindex $time end] 16e-9 1e-12 "last time"
    expect_relative [lindex [signal $data i(vsup)] 0] -1e-3 1e-9 "supply current"
}

test read_generated_file {
    set data [read_case crossings.txt]
    expect_equal [dict keys $data] {time v(a)} header
    expect_equal [llength [signal $data v(a)]] 11 rows
    expect_near [lindex [signal $data v(a)] 8] 0.3 1e-12 "ninth value"
}

test column_lookup {
    set data [read_case ngspice_clock.txt]
    expect_equal [signal $data V(OUT_I)] [signal $data v(out_i)] "column by case"
    expect_error COLUMN {signal $data v(out)}
}

test read_missing_file {
    expect_error FILE {read_case no_such_case.txt}
}

test read_empty_file {
    expect_error HEADER {read_case bad_empty.txt}
}

test read_no_header {
    expect_error HEADER {read_case bad_no_header.txt}
}

test read_garbled_line {
    expect_error ROW {read_case bad_garbled.txt}
}

test read_short_line {
    expect_error ROW {read_case bad_short.txt}
}

test read_long_line {
    expect_error ROW {read_case bad_long.txt}
}

test read_nan {
    expect_error ROW {read_case bad_nan.txt}
}

test read_one_row {
    expect_error ROWS {read_case bad_one_row.txt}
}

test read_repeated_scale {
    expect_error HEADER {read_case bad_two_scales.txt}
}

# Crossings

test crossings_rise {
    set data [read_case crossings.txt]
    set edges [measure::crossings [signal $data time] [signal $data v(a)] 0.9 rise]
    expect_equal [llength $edges] 3 "rising crossings"
    foreach edge $edges expected {0.5e-9 5e-9 8.666666666666667e-9} {
        expect_near $edge $expected 1e-18 "rising crossing"
    }
}

test crossings_fall {
    set data [read_case crossings.txt]
    set edges [measure::crossings [signal $data time] [signal $data v(a)] 0.9 fall]
    expect_equal [llength $edges] 2 "falling crossings"
    foreach edge $edges expected {3.5e-9 7.6e-9} {
        expect_near $edge $expected 1e-18 "falling crossing"
    }
}

test crossings_window {
    set data [read_case crossings.txt]
    set edges [measure::crossings [signal $data time] [signal $data v(a)] 0.9 \
        rise 1e-9 9e-9]
    expect_equal [llength $edges] 2 "rising crossings in the window"
    expect_near [lindex $edges 0] 5e-9 1e-18 "first crossing in the window"
}

test crossings_bad_arguments {
    expect_error ARGUMENT {measure::crossings {0 1 2} {0 1 0} 0.5 up}
    expect_error ARGUMENT {measure::crossings {0 1 2} {0 1} 0.5 rise}
    expect_error ARGUMENT {measure::crossings {0 2 1} {0 1 0} 0.5 rise}
}

# Frequency

test frequency_after_settling {
    global vdd ns
    set data [read_case settle.txt]
    set result [measure::frequency [signal $data time] [signal $data v(out_i)] \
        $vdd -step [expr {9.8 * $ns}]]
    expect_relative [dict get $result frequency] 500e6 1e-9 frequency
    expect_equal [dict get $result periods] 23 periods
    expect_near [dict get $result start] [expr {27.06 * $ns}] 1e-18 "first edge"
}

test frequency_too_few_periods {
    global vdd ns
    set data [read_case settle.txt]
    set code [expect_error PERIODS {
        measure::frequency [signal $data time] [signal $data v(out_i)] $vdd \
            -step [expr {9.8 * $ns}] -periods 24
    }]
    expect_equal [lrange $code 2 3] {23 24} "periods found and needed"
}

test frequency_never_settles {
    global vdd
    set data [read_case startup_unsettled.txt]
    set code [expect_error PERIODS {
        measure::frequency [signal $data time] [signal $data v(out_i)] $vdd
    }]
    expect_equal [lindex $code 2] 0 "periods found"
}

test frequency_windows {
    global vdd ns
    set data [read_case windows.txt]
    set time [signal $data time]
    set out [signal $data v(out_i)]
    foreach {from to frequency periods} {0 34 400e6 9 34 61.2 625e6 9 61.2 93 454.5454545454545e6 10} {
        set result [measure::frequency_window $time $out $vdd \
            [expr {$from * $ns}] [expr {$to * $ns}]]
        expect_relative [dict get $result frequency] $frequency 1e-9 \
            "frequency from $from ns"
        expect_equal [dict get $result periods] $periods "periods from $from ns"
    }
}

test frequency_window_too_short {
    global vdd ns
    set data [read_case windows.txt]
    expect_error PERIODS {
        measure::frequency_window [signal $data time] [signal $data v(out_i)] \
            $vdd [expr {61.2 * $ns}] [expr {80 * $ns}]
    }
    expect_error WINDOW {
        measure::frequency_window [signal $data time] [signal $data v(out_i)] \
            $vdd [expr {61.2 * $ns}] [expr {34 * $ns}]
    }
}

test frequency_ngspice_file {
    global vdd
    set data [read_case ngspice_clock.txt]
    set result [measure::frequency [signal $data time] [signal $data v(out_i)] $vdd]
    expect_relative [dict get $result frequency] 1e9 1e-6 frequency
    expect_equal [dict get $result periods] 9 periods
}

# Start-up time

test startup_known {
    global vdd ns
    set data [read_case startup.txt]
    set startup [measure::startup_time [signal $data time] [signal $data v(en)] \
        [signal $data v(out_i)] $vdd]
    expect_near $startup [expr {13.83 * $ns}] 1e-18 "start-up time"
}

# The RC output crosses VDD/2 34.688 ps into its 50 ps input ramp
test startup_ngspice_file {
    global vdd ns
    set data [read_case ngspice_clock.txt]
    set startup [measure::startup_time [signal $data time] [signal $data v(en)] \
        [signal $data v(out_i)] $vdd]
    expect_near $startup [expr {(3.0 + 0.034688 - 1.05) * $ns}] 0.5e-12 \
        "start-up time"
}

test startup_enable_only_falls {
    global vdd
    set data [read_case startup_en_falls.txt]
    expect_error EDGE {
        measure::startup_time [signal $data time] [signal $data v(en)] \
            [signal $data v(out_i)] $vdd
    }
}

test startup_never_settles {
    global vdd
    set data [read_case startup_unsettled.txt]
    expect_error SETTLE {
        measure::startup_time [signal $data time] [signal $data v(en)] \
            [signal $data v(out_i)] $vdd
    }
}

test startup_unsettled_at_end {
    global vdd
    set data [read_case startup_late_glitch.txt]
    expect_error SETTLE {
        measure::startup_time [signal $data time] [signal $data v(en)] \
            [signal $data v(out_i)] $vdd
    }
}

# Swing

test swing_out_i_smaller {
    global vdd
    set data [read_case swing_i_small.txt]
    set time [signal $data time]
    set swings [measure::swing $time [signal $data v(out_i)] \
        [signal $data v(out_q)] $vdd]
    expect_near [dict get $swings out_i] [expr {1.5 / 1.8 * 100}] 1e-9 "OUT_I swing"
    expect_near [dict get $swings out_q] [expr {1.7 / 1.8 * 100}] 1e-9 "OUT_Q swing"
    expect_near [measure::min_swing_pct $time [signal $data v(out_i)] \
        [signal $data v(out_q)] $vdd] [expr {1.5 / 1.8 * 100}] 1e-9 "smaller swing"
}

test swing_out_q_smaller {
    global vdd
    set data [read_case swing_q_small.txt]
    expect_near [measure::min_swing_pct [signal $data time] \
        [signal $data v(out_i)] [signal $data v(out_q)] $vdd] \
        [expr {1.3 / 1.8 * 100}] 1e-9 "smaller swing"
}

test swing_ngspice_file {
    global vdd
    set data [read_case ngspice_clock.txt]
    expect_near [measure::min_swing_pct [signal $data time] \
        [signal $data v(out_i)] [signal $data v(out_q)] $vdd] 100.0 0.01 \
        "smaller swing"
}

test swing_too_few_periods {
    global vdd
    set data [read_case swing_i_small.txt]
    expect_error PERIODS {
        measure::min_swing_pct [signal $data time] [signal $data v(out_i)] \
            [signal $data v(out_q)] $vdd -periods 21
    }
}

# Clock of 2 ns period from 0.1 to 1.7 V with 100 ps edges, whose each edge overshoots
# by 0.3 V for 60 ps, sampled every step seconds; OUT_Q is the same clock
proc overshoot_clock {step} {
    set time {}
    set out {}
    for {set index 0} {$index * $step <= 24e-9} {incr index} {
        set t [expr {$index * $step}]
        set phase [expr {fmod($t, 2e-9)}]
        if {$phase < 0.1e-9} {
            set v [expr {0.1 + 1.6 * $phase / 0.1e-9}]
        } elseif {$phase < 0.16e-9} {
            set v 2.0
        } elseif {$phase < 1.0e-9} {
            set v 1.7
        } elseif {$phase < 1.1e-9} {
            set v [expr {1.7 - 1.6 * ($phase - 1.0e-9) / 0.1e-9}]
        } elseif {$phase < 1.16e-9} {
            set v -0.2
        } else {
            set v 0.1
        }
        lappend time $t
        lappend out $v
    }
    return [list $time $out]
}

test swing_settled_levels {
    # The overshoot is passed over, and a step twice as long gives the same swing
    global vdd
    foreach step {10e-12 20e-12} {
        lassign [overshoot_clock $step] time out
        expect_near [measure::min_swing_pct $time $out $out $vdd] [expr {1.6 / 1.8 * 100}] 1e-9 \
            "swing at a $step s step"
    }
    lassign [overshoot_clock 10e-12] time out
    expect_near [measure::settled_swing_pct $time $out $vdd 4e-9 20e-9] [expr {1.6 / 1.8 * 100}] \
        1e-9 "settled swing in a window"
    expect_error LEVELS {measure::settled_swing_pct $time [lmap v $out {expr {$v + 1.5}}] $vdd 0 20e-9}
    expect_error ARGUMENT {measure::settled_swing_pct $time $out garbled 0 20e-9}
    expect_error LEVELS {
        measure::min_swing_pct $time $out [lmap v $out {expr {$v * 0.1}}] $vdd
    }
}

# Quadrature phase

proc phase_case {name} {
    set data [read_case $name]
    return [list [signal $data time] [signal $data v(out_i)] [signal $data v(out_q)]]
}

test phase_falling_edges_worse {
    global vdd
    lassign [phase_case quad_fall_worse.txt] time out_i out_q
    set errors [measure::phase_errors $time $out_i $out_q $vdd]
    expect_near [dict get $errors rise] 1.8 1e-6 "rising-edge error"
    expect_near [dict get $errors fall] -3.6 1e-6 "falling-edge error"
    expect_near [measure::phase_error_deg $time $out_i $out_q $vdd] 3.6 1e-6 \
        "phase error"
}

test phase_rising_edges_worse {
    global vdd
    lassign [phase_case quad_rise_worse.txt] time out_i out_q
    set errors [measure::phase_errors $time $out_i $out_q $vdd]
    expect_near [dict get $errors rise] 5.4 1e-6 "rising-edge error"
    expect_near [dict get $errors fall] -1.8 1e-6 "falling-edge error"
    expect_near [measure::phase_error_deg $time $out_i $out_q $vdd] 5.4 1e-6 \
        "phase error"
}

test phase_q_leads {
    global vdd
    lassign [phase_case quad_lead.txt] time out_i out_q
    set errors [measure::phase_errors $time $out_i $out_q $vdd]
    expect_near [dict get $errors rise] 180.0 1e-6 "rising-edge error"
    expect_near [dict get $errors fall] 180.0 1e-6 "falling-edge error"
    expect_near [measure::phase_error_deg $time $out_i $out_q $vdd] 180.0 1e-6 \
        "phase error"
}

test phase_ngspice_file {
    global vdd
    set data [read_case ngspice_clock.txt]
    set errors [measure::phase_errors [signal $data time] [signal $data v(out_i)] \
        [signal $data v(out_q)] $vdd]
    expect_near [dict get $errors rise] 3.6 0.01 "rising-edge error"
    expect_near [dict get $errors fall] -1.8 0.01 "falling-edge error"
}

test phase_q_stopped {
    global vdd
    lassign [phase_case quad_fall_worse.txt] time out_i
    expect_error EDGE {
        measure::phase_error_deg $time $out_i [lrepeat [llength $time] 0.0] $vdd
    }
}

test phase_too_few_periods {
    global vdd
    lassign [phase_case quad_fall_worse.txt] time out_i out_q
    expect_error PERIODS {measure::phase_error_deg $time $out_i $out_q $vdd -periods 12}
}

# Supply current

test mean_uneven_steps {
    global ns
    set data [read_case current.txt]
    expect_relative [measure::mean [signal $data time] [signal $data i(vdd)] \
        [expr {1.1 * $ns}] [expr {9.1 * $ns}]] -2.5e-3 1e-9 "mean current"
}

test mean_window_between_samples {
    global ns
    set data [read_case current.txt]
    expect_relative [measure::mean [signal $data time] [signal $data i(vdd)] \
        [expr {1.275 * $ns}] [expr {1.325 * $ns}]] -9.5e-3 1e-9 "mean current"
}

test mean_ngspice_file {
    global vdd
    set data [read_case ngspice_clock.txt]
    set time [signal $data time]
    lassign [measure::last_periods $time [signal $data v(out_i)] $vdd 8] from to
    expect_near [expr {($to - $from) * 1e9}] 8.0 1e-6 "window in ns"
    expect_relative [measure::mean $time [signal $data i(vsup)] $from $to] \
        -1e-3 1e-9 "mean current"
}

test mean_bad_window {
    global ns
    set data [read_case current.txt]
    set time [signal $data time]
    set current [signal $data i(vdd)]
    expect_error WINDOW {measure::mean $time $current [expr {11 * $ns}] [expr {13 * $ns}]}
    expect_error WINDOW {measure::mean $time $current [expr {5 * $ns}] [expr {4 * $ns}]}
}

# Tuning curve, VCONT in V and frequency in MHz

proc sweep {points} {
    return [lmap {vcont frequency} $points {list $vcont [expr {$frequency * 1e6}]}]
}

test kvco_steepest_at_top {
    set points [sweep {0.2 900 0.3 770 0.4 640 0.5 560 0.6 500 0.7 440 0.8 380 0.9 340 1.0 320}]
    expect_equal [llength [measure::kvco_segments $points]] 6 "segments in band"
    expect_relative [measure::kvco_ratio $points] 3.25 1e-9 "KVCO ratio"
}

test kvco_steepest_at_bottom {
    set points [sweep {0.2 900 0.3 710 0.4 700 0.5 660 0.6 600 0.7 540 0.8 480 0.9 380 1.0 250}]
    expect_equal [llength [measure::kvco_segments $points]] 6 "segments in band"
    expect_relative [measure::kvco_ratio $points] 3.25 1e-9 "KVCO ratio"
}

test kvco_one_segment {
    expect_error SEGMENTS {measure::kvco_ratio [sweep {0.2 900 0.6 800 1.0 600}]}
}

test kvco_flat_segment {
    expect_error SEGMENTS {measure::kvco_ratio [sweep {0.2 800 0.6 600 0.8 600 1.0 400}]}
}

test kvco_unordered {
    expect_error ARGUMENT {measure::kvco_ratio [sweep {0.2 900 0.6 500 0.4 600 1.0 300}]}
}

test band_edges {
    set edges [measure::band_edges [sweep {0.2 900 0.6 500 1.0 250}]]
    expect_relative [dict get $edges f_top] 900e6 1e-12 f_top
    expect_relative [dict get $edges f_bottom] 250e6 1e-12 f_bottom
}

# Trim search

test counts_from_frequency {
    expect_equal [measure::counts 500e6] 32 "counts at 500 MHz"
    expect_equal [measure::counts 515.625e6] 33 "counts at 515.625 MHz"
    expect_equal [measure::counts 520e6] {33 34} "counts at 520 MHz"
    expect_equal [measure::counts 0] 0 "counts of a stopped ring"
}

test too_fast_limits {
    foreach count {11 12 33 34} expected {1 0 0 1} {
        expect_equal [measure::too_fast $count] $expected "too fast at $count"
    }
}

test landing_split_at_last_bit {
    set table [code_table {20 21.5 23 24.5 26 27.5 29 30.5 32 33.5 35 36.5 38 39.5 41 42.5}]
    expect_equal [measure::landing_codes $table] {8 9} "landing codes"
    expect_relative [measure::visited_max $table] 593.75e6 1e-12 "highest visited"
}

test landing_three_codes {
    set table [code_table {10 12 14 16 25 30 33.2 36 33.5 35 36 38 40 42 44 46}]
    expect_equal [measure::landing_codes $table] {5 6 8} "landing codes"
    expect_relative [measure::visited_max $table] 625e6 1e-12 "highest visited"
}

test landing_stopped_ring {
    set table [code_table [concat 9.6 [lrepeat 15 6.4]]]
    expect_equal [measure::landing_codes $table] 0 "landing codes"
    expect_relative [measure::visited_max $table] 150e6 1e-12 "highest visited"
}

test landing_unknown_code {
    set table [code_table {10 12 14 16 18 20 22 24 29 33.4 36 38 40 42 44 46}]
    lset table 12 none
    expect_equal [measure::landing_codes $table] {8 9 12} "landing codes"
    expect_error UNKNOWN {measure::visited_max $table}
    lset table 9 none
    expect_equal [measure::landing_codes $table] {8 9 12} "landing codes"
    expect_error UNKNOWN {measure::worst_error_pct $table {8 9}}
    expect_error ARGUMENT {measure::landing_codes [concat none [lrepeat 15 garbled]]}
}

test worst_code_last {
    set table [code_table {20 21.5 23 24.5 26 27.5 29 30.5 32 33.5 35 36.5 38 39.5 41 42.5}]
    set codes [measure::landing_codes $table]
    expect_equal [measure::worst_code $table $codes] 9 "worst code"
    expect_near [measure::worst_error_pct $table $codes] 4.6875 1e-9 "worst error"
}

test worst_code_first {
    set table [code_table {10 12 14 16 18 20 22 24 29 33.4 36 38 40 42 44 46}]
    set codes [measure::landing_codes $table]
    expect_equal $codes {8 9} "landing codes"
    expect_equal [measure::worst_code $table $codes] 8 "worst code"
    expect_near [measure::worst_error_pct $table $codes] 9.375 1e-9 "worst error"
}

test error_pct_both_sides {
    expect_near [measure::error_pct 460e6] 8.0 1e-9 "error at 460 MHz"
    expect_near [measure::error_pct 540e6] 8.0 1e-9 "error at 540 MHz"
    expect_near [measure::error_pct 500e6] 0.0 1e-12 "error at 500 MHz"
}

test visited_codes_paths {
    # Code 1000 reads 33 or 34, so both bit-3 decisions follow
    set table [code_table {10 12 14 16 18 20 22 24 33.5 36 38 40 42 44 46 48}]
    expect_equal [measure::visited_codes $table] {4 6 7 8 9 10 12} "visited codes"
    set table [code_table {20 21.5 23 24.5 26 27.5 29 30.5 32 33.5 35 36.5 38 39.5 41 42.5}]
    expect_equal [measure::visited_codes $table] {8 9 10 12} "visited codes"
    expect_error ARGUMENT {measure::visited_codes [lrepeat 15 500e6]}
}

test max_step_either_end {
    # Largest step at the low end, then at the high end, so the worst is picked in both orders
    set table [code_table {10 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27}]
    expect_near [measure::max_step_pct $table] 30.0 1e-9 "largest step first"
    set table [code_table {10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 32}]
    expect_near [measure::max_step_pct $table] [expr {100.0 / 3.0}] 1e-9 "largest step last"
    lset table 15 none
    expect_near [measure::max_step_pct $table] 10.0 1e-9 "unknown code skipped"
    expect_error UNKNOWN {measure::max_step_pct [concat 10e6 [lrepeat 15 none]]}
    expect_error ARGUMENT {measure::max_step_pct [concat [lrepeat 15 500e6] garbled]}
}

# Fill a table code by code as the search tree asks, from a complete one
proc grow_table {complete} {
    set table [lrepeat 16 unmeasured]
    set rounds 0
    while {[llength [set next [measure::next_codes $table]]] > 0} {
        foreach code $next {
            lset table $code [lindex $complete $code]
        }
        incr rounds
    }
    return [list $table $rounds]
}

test next_codes_first_code {
    expect_equal [measure::next_codes [lrepeat 16 unmeasured]] 8 "first code"
    # Code 1000 reads 33 or 34, so both 1100 and 0100 follow
    set table [lrepeat 16 unmeasured]
    lset table 8 [expr {33.5 * 15.625e6}]
    expect_equal [measure::next_codes $table] {4 12} "second codes"
    expect_error UNMEASURED {measure::landing_codes $table}
    expect_error UNMEASURED {measure::visited_max $table}
    expect_error ARGUMENT {measure::next_codes [lrepeat 15 unmeasured]}
    expect_error ARGUMENT {measure::next_codes [concat garbled [lrepeat 15 unmeasured]]}
}

test next_codes_grow_to_visited {
    # Growing the table reaches exactly the visited codes, and the same landing codes
    foreach counts {
        {10 12 14 16 18 20 22 24 33.5 36 38 40 42 44 46 48}
        {20 21.5 23 24.5 26 27.5 29 30.5 32 33.5 35 36.5 38 39.5 41 42.5}
        {10 12 14 16 25 30 33.2 36 33.5 35 36 38 40 42 44 46}
    } {
        set complete [code_table $counts]
        lassign [grow_table $complete] table rounds
        set measured {}
        for {set code 0} {$code < 16} {incr code} {
            if {[lindex $table $code] ne "unmeasured"} {
                lappend measured $code
            }
        }
        expect_equal $measured [measure::visited_codes $complete] "measured codes"
        expect_equal [measure::landing_codes $table] [measure::landing_codes $complete] "landing codes"
        if {$rounds > 5} {
            error "$rounds rounds, at most 5 are needed"
        }
    }
}

test unmeasured_final_code_fails {
    # Every trial code reads too fast, so the search ends on 0000, which was not simulated
    set table [lrepeat 16 unmeasured]
    foreach code {1 2 4 8} {
        lset table $code [expr {40 * 15.625e6}]
    }
    expect_equal [measure::next_codes $table] 0 "final code"
    expect_equal [measure::landing_codes $table] 0 "landing codes"
    expect_error UNMEASURED {measure::visited_max $table}
    expect_error UNMEASURED {measure::worst_error_pct $table 0}
}

test next_codes_dead_ring_needs_all {
    # With no clock anywhere, either decision follows every count, so every code is simulated
    lassign [grow_table [lrepeat 16 none]] table rounds
    expect_equal [lsearch -all -exact $table unmeasured] {} "unmeasured codes"
    expect_equal $rounds 5 rounds
}

test max_step_skips_unmeasured {
    set table [lrepeat 16 unmeasured]
    lset table 4 400e6
    lset table 5 440e6
    lset table 6 460e6
    lset table 8 600e6
    expect_near [measure::max_step_pct $table] 10.0 1e-9 "measured neighbours"
    lset table 5 unmeasured
    expect_error UNKNOWN {measure::max_step_pct $table}
}

test landing_bad_table {
    expect_error ARGUMENT {measure::landing_codes [lrepeat 15 500e6]}
    expect_error ARGUMENT {measure::visited_max [concat [lrepeat 15 500e6] fast]}
}

# Case files

proc scratch_folder {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base cavot_measure_[pid]_[incr ::scratch_count]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc file_text {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

test cases_match_generator {
    set folder [scratch_folder]
    try {
        exec [info nameofexecutable] [case make_cases.tcl] $folder
        set generated [lsort [glob -tails -directory $folder *.txt]]
        set committed [lsort [glob -tails -directory [case {}] *.txt]]
        expect_equal $committed [lsort [concat $generated ngspice_clock.txt]] \
            "case files"
        foreach name $generated {
            if {[file_text [file join $folder $name]] ne [file_text [case $name]]} {
                error "$name differs from the generator's output"
            }
        }
    } finally {
        file delete -force $folder
    }
}

test ngspice_writes_same_file {
    global vdd
    set folder [scratch_folder]
    set here [pwd]
    try {
        file copy [case ngspice_clock.sp] $folder
        cd $folder
        exec ngspice -b ngspice_clock.sp >& ngspice.log
        cd $here
        set written [file join $folder ngspice_clock.txt]
        if {[file_text $written] ne [file_text [case ngspice_clock.txt]]} {
            error "ngspice_clock.txt differs from what ngspice writes now"
        }
        set data [measure::read_wrdata $written]
        set result [measure::frequency [signal $data time] [signal $data v(out_i)] $vdd]
        expect_relative [dict get $result frequency] 1e9 1e-6 frequency
    } finally {
        cd $here
        file delete -force $folder
    }
}
