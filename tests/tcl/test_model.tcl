# Model fit tests

# Points of the law itself at the fit's control voltages, every code
proc law_points {params vdd} {
    set points {}
    foreach vcont {0.55 0.65 1.0 0.2} {
        for {set code 0} {$code < 16} {incr code} {
            lappend points [list $code $vcont [model::frequency $params $vcont $code $vdd]]
        }
    }
    return $points
}

# A corner like tt and one like ss at -40 C, with the clamp floor well inside the band
set model_tt {4.29e9 188.0 0.667 2.99e8 0.555 1.066 4.99 -0.195}
set model_ss {1.27e9 28.2 1.20 2.29e8 0.708 1.21 5.21 -0.180}

test model_law_by_hand {
    # code 5 at the reference voltage: load of 9 units, ring and floor joined
    set ring [expr {4.29e9 * pow(9.0, 0.667) / (pow(9.0, 0.667) + pow(188.0, 0.667))}]
    set floor 2.99e8
    set expected [expr {pow(pow($ring, 4.99) + pow($floor, 4.99), 1.0 / 4.99)}]
    expect_relative [model::frequency $::model_tt 0.6 5 1.8] $expected 1e-12 "f at code 5"
}

test model_law_follows_code_and_vcont {
    set previous 0.0
    for {set code 0} {$code < 16} {incr code} {
        set f [model::frequency $::model_tt 0.6 $code 1.8]
        if {$f <= $previous} {
            error "code $code runs at $f, not above code [expr {$code - 1}] at $previous"
        }
        set previous $f
    }
    if {[model::frequency $::model_tt 0.2 8 1.8] <= [model::frequency $::model_tt 1.0 8 1.8]} {
        error "the frequency does not fall as VCONT rises"
    }
}

# Fit the law's own points and check the frequency at 0.6 V
proc check_recovery {params vdd} {
    lassign [model::fit [law_points $params $vdd] $vdd] fitted rms
    expect_near $rms 0.0 1e-4 "rms residual"
    foreach code {0 7 15} {
        expect_relative [model::frequency $fitted 0.6 $code $vdd] \
            [model::frequency $params 0.6 $code $vdd] 1e-3 "f at code $code"
    }
}

test model_fit_recovers_tt {
    check_recovery $::model_tt 1.8
}

test model_fit_recovers_ss {
    check_recovery $::model_ss 1.62
}

test model_fit_sees_a_halved_code {
    # code 9 read at half its frequency must leave a visible residual
    set points {}
    foreach point [law_points $::model_tt 1.8] {
        lassign $point code vcont f
        if {$code == 9} {
            set f [expr {$f / 2.0}]
        }
        lappend points [list $code $vcont $f]
    }
    lassign [model::fit $points 1.8] params rms
    if {$rms < 0.05} {
        error "rms residual $rms hides a code at half its frequency"
    }
}

test model_fit_refuses_few_points {
    if {![catch {model::fit [lrange [law_points $::model_tt 1.8] 0 9] 1.8} message]} {
        error "a fit of 10 points passed"
    }
    if {![string match "*at least 16*" $message]} {
        error "unexpected message: $message"
    }
}

test model_fit_refuses_garbled_point {
    set points [law_points $::model_tt 1.8]
    lset points 3 2 "fast"
    if {![catch {model::fit $points 1.8} message]} {
        error "a fit with a frequency of \"fast\" passed"
    }
}

test model_holds_follow_frequency {
    set slow [model::holds 5 250e6]
    set fast [model::holds 5 1e9]
    expect_equal [model::holds 5 none] $model::holds "holds of a code with no clock"
    expect_equal [llength [model::holds 6 1e9]] 1 "levels of a code outside the band codes"
    foreach a $slow b $fast longest $model::holds {
        if {$b >= $a || $a > $longest} {
            error "holds $fast at 1 GHz are not shorter than $slow at 250 MHz within $model::holds"
        }
    }
    # 1 GHz at 0.55 V: 20 ns to start and 9 periods
    expect_near [lindex $fast 0] 29e-9 1e-12 "hold at 0.55 V"
}

test model_block_has_loads_on_every_stage {
    set text [model::block_subckt]
    foreach device {XD1P XD2P XD3P XD4N XDR2P XDR4N XDT2 XDC4} {
        if {![regexp -line "^$device " $text]} {
            error "the ring block has no $device"
        }
    }
    foreach device {XD2SI XD2SQ XTAPI XTAPQ} {
        if {[regexp -line "^$device " $text]} {
            error "the ring block keeps $device"
        }
    }
    if {![regexp -line {^XD2P DRAIN2N OUT2P DTAIL2 } $text]} {
        error "stage 2's load is not wired to OUT2P"
    }
}

test model_sweep_read {
    # ring differential at 400 MHz for the first level, flat for the others
    set vdd 1.8
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_VDD) $vdd
    set ::env(SIGNOFF_CORNER) "model test"
    set holds {50e-9 40e-9 40e-9 40e-9}
    set time {}
    set ring {}
    for {set step 0} {$step <= 17000} {incr step} {
        set t [expr {$step * 10e-12}]
        lappend time $t
        set v [expr {$t < 50e-9 ? 0.4 * sin(2 * 3.141592653589793 * 400e6 * $t) : 0.001 * sin(2 * 3.141592653589793 * 3e9 * $t)}]
        lappend ring [expr {$vdd / 2.0 + $v}]
    }
    set result [model::sweep_read 5 [dict create time $time ring $ring] $holds]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    expect_equal [llength $result] 8 "values read"
    expect_relative [lindex $result 1] 400e6 1e-3 "f at 0.55 V"
    expect_equal [lrange $result 2 end] {0.65 stopped 1.0 stopped 0.2 stopped} "stopped levels"
}

test model_sweep_job_deck {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_VDD) 1.8
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    set failed [catch {
        lassign [model::sweep_job 6 {40e-9}] name text data
        lassign [model::sweep_job 10 {50e-9 40e-9 60e-9 30e-9}] band_name band_text
    } message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$failed} {
        error $message
    }
    expect_equal $name block6 "job name"
    expect_equal $data block6.txt "data file"
    foreach wanted {{tran 20p 40n} {VCTL VCTLS 0 PWL(0 0.55)} {wrdata block6.txt ring} {VT1 TS1 0 1.8} {VT0 TS0 0 0}} {
        if {[string first $wanted $text] < 0} {
            error "the deck of code 6 has no \"$wanted\""
        }
    }
    foreach wanted {{tran 20p 180n} {150n 1.0 150.1n 0.2}} {
        if {[string first $wanted $band_text] < 0} {
            error "the deck of code 10 has no \"$wanted\""
        }
    }
}

test model_comparison_hold {
    # 25 ns to the first settled period and nine periods at 500 MHz
    expect_near [model::comparison_hold 500e6] 43e-9 1e-12 "hold after a 500 MHz code"
    expect_equal [model::comparison_hold none] $bench::code_hold "hold after a code with no clock"
    expect_near [model::comparison_hold 100e6] $bench::code_hold 1e-15 "hold after a slow code"
}
