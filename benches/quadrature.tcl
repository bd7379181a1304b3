# Cavot quadrature bench

source [file join [file dirname [info script]] .. tcl bench.tcl]

set vdd [bench::vdd]
# The code that the search sets at tt, so that 500 MHz falls near VCONT 0.6 V as in use
set code 5
set target 500e6
# 20 ns of settling moved the phase by at most 0.003 deg against 30 ns (tt, extracted ring, two seeds).
set settle 20e-9
set cycles 10

# One run at a control voltage: frequency, then the phase over the last cycles
proc run_at {vcont attempt} {
    global vdd code settle cycles
    set stop [expr {$settle + ($cycles + 2) * 2.2e-9}]
    set body [bench::fixture $vcont "PWL(0 0 1n 0 1.1n $vdd)" [bench::trim_sources $code]]
    # A 10 ps step moved the I-to-Q delay by at most 0.04 ps and the frequency by 0.01 %
    # against 5 ps (tt, extracted ring, two seeds).
    set control "save v(OUT_I) v(OUT_Q)
tran 10p [format %.6gn [expr {$stop * 1e9}]]
wrdata quadrature$attempt.txt v(OUT_I) v(OUT_Q)"
    set data [bench::run quadrature$attempt [bench::deck "Cavot quadrature at VCONT $vcont" $body $control] quadrature$attempt.txt]
    set time [measure::column $data time]
    set out_i [measure::column $data v(out_i)]
    set out_q [measure::column $data v(out_q)]
    set f [dict get [measure::frequency $time $out_i $vdd] frequency]
    lassign [measure::last_periods $time $out_i $vdd $cycles] from to
    set phase [measure::phase_errors $time $out_i $out_q $vdd -from $from -periods [expr {$cycles - 1}]]
    return [list $f $phase]
}

# Frequency at two control voltages in one transient, to aim the phase runs
# Four periods a level, settled within 0.5 %, are enough here, because only the first phase
# run's VCONT comes from them and the phase runs measure their own frequency. The period
# glides for about 10 ns after each step, as VCONT and the segment gate follow.
proc probe {levels} {
    global vdd code
    set holds [lrepeat [llength $levels] 25e-9]
    set stop [tcl::mathop::+ {*}$holds]
    set body [bench::fixture [bench::steps $levels $holds] "PWL(0 0 1n 0 1.1n $vdd)" [bench::trim_sources $code]]
    set control "save v(OUT_I)
tran 20p [format %.6gn [expr {$stop * 1e9}]]
wrdata probe.txt v(OUT_I)"
    set data [bench::run probe [bench::deck "Cavot frequency at VCONT [join $levels {, }]" $body $control] probe.txt]
    set time [measure::column $data time]
    set out_i [measure::column $data v(out_i)]
    set points {}
    set to 0.0
    foreach vcont $levels hold $holds {
        set from $to
        set to [expr {$from + $hold}]
        set f [dict get [measure::frequency_window $time $out_i $vdd $from $to -skip 5e-9 -tolerance 0.005 -periods 4] frequency]
        bench::say "probe at VCONT $vcont V: [format %.2f [expr {$f / 1e6}]] MHz"
        lappend points $vcont $f
    }
    return $points
}

# VCONT where a line through two points reaches the target, kept inside 0.2 to 1.0 V
proc aim {v1 f1 v2 f2} {
    global target
    if {$f2 == $f1} {
        error "quadrature: frequency does not move with VCONT"
    }
    set next [expr {$v2 + ($target - $f2) * ($v2 - $v1) / ($f2 - $f1)}]
    return [format %.4f [expr {min(1.0, max(0.2, $next))}]]
}

# Aim along the line through the two probe points
# No third level is probed: in the clean-clone CI run of commit 34a8699, 500 MHz lay between
# 0.55 and 0.65 V at all 30 seeds, where the aim used those two points alone.
lassign [probe {0.55 0.65}] v1 f1 v2 f2

# Set VCONT to 500 MHz within 1%, at most three phase runs
set attempt 0
while 1 {
    incr attempt
    if {$attempt > 3} {
        error "quadrature: VCONT does not reach 500 MHz within 1% in three runs"
    }
    set vcont [aim $v1 $f1 $v2 $f2]
    lassign [run_at $vcont $attempt] f phase
    bench::say "VCONT $vcont V: [format %.2f [expr {$f / 1e6}]] MHz"
    if {abs($f / $target - 1.0) <= 0.01} {
        break
    }
    set v1 $v2
    set f1 $f2
    set v2 $vcont
    set f2 $f
}
set f1 $f
bench::say "phase error rising [format %.3f [dict get $phase rise]] deg, falling [format %.3f [dict get $phase fall]] deg"
bench::figure frequency_mhz [expr {$f1 / 1e6}]
bench::figure phase_rise_deg [dict get $phase rise]
bench::figure phase_fall_deg [dict get $phase fall]
bench::figure phase_error_deg [expr {max(abs([dict get $phase rise]), abs([dict get $phase fall]))}]
