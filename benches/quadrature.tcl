# Cavot quadrature bench

source [file join [file dirname [info script]] .. tcl bench.tcl]

set vdd [bench::vdd]
set code 8
set target 500e6
set settle 30e-9
set cycles 10

# One run at a control voltage: frequency, then the phase over the last cycles
proc run_at {vcont attempt} {
    global vdd code settle cycles
    set stop [expr {$settle + ($cycles + 2) * 2.2e-9}]
    set body [bench::fixture $vcont "PWL(0 0 1n 0 1.1n $vdd)" [bench::trim_sources $code]]
    set control "save v(OUT_I) v(OUT_Q)
tran 5p [format %.6gn [expr {$stop * 1e9}]]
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

# Set VCONT to 500 MHz within 1%, at most four runs
set v1 0.60
lassign [run_at $v1 1] f1 phase
bench::say "VCONT $v1 V: [format %.2f [expr {$f1 / 1e6}]] MHz"
set v2 [expr {$f1 > $target ? 0.65 : 0.55}]
set attempt 1
while {abs($f1 / $target - 1.0) > 0.01} {
    incr attempt
    if {$attempt > 4} {
        error "quadrature: VCONT does not reach 500 MHz within 1% in four runs"
    }
    lassign [run_at [format %.4f $v2] $attempt] f2 phase
    bench::say "VCONT [format %.4f $v2] V: [format %.2f [expr {$f2 / 1e6}]] MHz"
    if {$f2 == $f1} {
        error "quadrature: frequency does not move with VCONT"
    }
    set next [expr {$v2 + ($target - $f2) * ($v2 - $v1) / ($f2 - $f1)}]
    set v1 $v2
    set f1 $f2
    set v2 [expr {min(1.0, max(0.2, $next))}]
}
bench::say "phase error rising [format %.3f [dict get $phase rise]] deg, falling [format %.3f [dict get $phase fall]] deg"
bench::figure frequency_mhz [expr {$f1 / 1e6}]
bench::figure phase_rise_deg [dict get $phase rise]
bench::figure phase_fall_deg [dict get $phase fall]
bench::figure phase_error_deg [expr {max(abs([dict get $phase rise]), abs([dict get $phase fall]))}]
