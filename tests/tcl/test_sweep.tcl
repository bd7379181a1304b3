# Tuning sweep table tests

source [file join $::root benches sweep.tcl]

# OUT_I and OUT_Q of one sweep half, a clipped sine whose frequency follows VCONT
# frequency_of is a command prefix that takes VCONT and gives Hz, or 0 for a flat output.
proc sweep_half {half frequency_of} {
    lassign $half levels holds
    set vdd 1.8
    set step 20e-12
    set time {}
    set out_i {}
    set out_q {}
    set phase 0.0
    set t 0.0
    set to 0.0
    foreach vcont $levels hold $holds {
        set to [expr {$to + $hold}]
        set f [{*}$frequency_of $vcont]
        while {$t < $to - $step / 2} {
            set phase [expr {$phase + 2 * acos(-1) * $f * $step}]
            set t [expr {$t + $step}]
            lappend time $t
            if {$f == 0} {
                lappend out_i 0.2
                lappend out_q 1.6
                continue
            }
            lappend out_i [expr {$vdd / 2 + 0.8 * max(-1.0, min(1.0, 2 * sin($phase)))}]
            lappend out_q [expr {$vdd / 2 + 0.8 * max(-1.0, min(1.0, 2 * cos($phase)))}]
        }
    }
    return [dict create time $time v(out_i) $out_i v(out_q) $out_q]
}

# 700 MHz at 0.2 V falling 400 MHz a volt, with no clock at 1.0 V
proc falling_line {vcont} {
    if {$vcont > 0.975} {
        return 0
    }
    return [expr {700e6 - 400e6 * ($vcont - 0.2)}]
}

# Run script with the settings the sweep reads and a table file of its own
proc with_sweep_table {name script} {
    set folder [file join $::root build tests sweep $name]
    file delete -force $folder
    file mkdir $folder
    set saved {}
    foreach setting {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {[info exists ::env($setting)]} {
            dict set saved $setting $::env($setting)
        }
    }
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_CORNER "sweep test $name" SIGNOFF_VDD 1.8]
    set sweep::path [file join $folder sweep_table.txt]
    set sweep::written {}
    set sweep::halves {}
    set failed [catch {uplevel 1 $script} result options]
    foreach setting {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {[dict exists $saved $setting]} {
            set ::env($setting) [dict get $saved $setting]
        } else {
            unset ::env($setting)
        }
    }
    return -options $options $result
}

proc table_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

test sweep_codes {
    expect_equal [sweep::codes ""] {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} "empty CODES"
    expect_equal [sweep::codes " 5, 12 0"] {5 12 0} "listed CODES"
    foreach bad {16 -1 x 08 "5 5"} {
        if {![catch {sweep::codes $bad}]} {
            error "CODES \"$bad\" was taken"
        }
    }
}

test sweep_rows_kvco_and_gaps {
    set points {0.20 600e6 90 0.25 580e6 90 0.30 {} 40 0.35 560e6 90 0.40 550e6 90}
    set expected [list "5 0.20 600.000 -" "5 0.25 580.000 400.00" "5 0.30 - -" \
        "5 0.35 560.000 -" "5 0.40 550.000 200.00"]
    expect_equal [sweep::rows 5 $points] $expected rows
}

test sweep_code_written_after_both_halves {
    with_sweep_table halves {
        set handle [open $sweep::path w]
        puts $handle "code vcont_v f_mhz kvco_mhz_per_v"
        close $handle
        lassign [bench::sweep_halves] lower upper

        # The lower half alone writes nothing
        sweep::follow sweep7a [sweep_half $lower falling_line]
        expect_equal [llength [table_lines $sweep::path]] 1 "lines after the lower half"
        expect_equal $sweep::written {} "codes written after the lower half"

        # The upper half completes the code
        sweep::follow sweep7b [sweep_half $upper falling_line]
        set lines [lrange [table_lines $sweep::path] 1 end]
        expect_equal [llength $lines] 17 "rows of code 7"
        expect_equal $sweep::written 7 "codes written"
        foreach line [lrange $lines 0 end-1] {
            lassign $line code vcont f kvco
            expect_equal $code 7 "code in \"$line\""
            expect_relative $f [expr {[falling_line $vcont] / 1e6}] 0.002 "f at $vcont V"
            if {$vcont != 0.20} {
                expect_relative $kvco 400.0 0.01 "KVCO at $vcont V"
            }
        }
        expect_equal [lindex $lines end] "7 1.00 - -" "row with no clock"
    }
}
