# Cavot model bench

source [file join [file dirname [info script]] .. tcl model.tcl]

set vdd [bench::vdd]
set folder [bench::setting DIR]
set codes [model::Range 16]

# Compiled model, copied into the run folder
set built [file join $bench::root build cavot_vco.osdi]
if {![file exists $built]} {
    error "model: $built is missing; run make first"
}
file copy -force $built [file join $folder cavot_vco.osdi]

# Run the whole circuit at 0.6 V code after code, and each code's ring block sweep once its
# frequency is known
# Each run after the first of a chain is held for nine periods at the frequency of the code
# below, and a run that shows no clock in that time is run again for the full 60 ns. The
# sweep's holds follow the code's own frequency, so that a fast code is not held as long as the
# slowest code of the slow corner.
proc follow {name table} {
    global circuit sweeps holds
    if {[regexp {^code([0-9]+)(_again)?$} $name -> code again]} {
        set hold [dict get $holds $code]
        set f06 [lindex [bench::code_read $code $table $hold] 0]
        if {$f06 eq "none" && $hold < $bench::code_hold} {
            bench::say "code $code: no clock in [format %.1f [expr {$hold * 1e9}]] ns, run again for [format %.0f [expr {$bench::code_hold * 1e9}]] ns"
            dict set holds $code $bench::code_hold
            return [dict create jobs [list [bench::code_job 0.6 $code $bench::code_hold code${code}_again]]]
        }
        dict set circuit $code $f06
        set sweep_holds [model::holds $code $f06]
        dict set sweeps $code holds $sweep_holds
        set jobs [list [model::sweep_job $code $sweep_holds]]
        set next [expr {$code + 1}]
        if {$next < 16 && $next ni $model::chain_heads} {
            dict set holds $next [model::comparison_hold $f06]
            lappend jobs [bench::code_job 0.6 $next [dict get $holds $next]]
        }
        return [dict create jobs $jobs]
    }
    if {[regexp {^block([0-9]+)$} $name -> code]} {
        dict set sweeps $code points [model::sweep_read $code $table [dict get $sweeps $code holds]]
    }
    return {}
}
set circuit {}
set sweeps {}
set holds {}
foreach code $model::chain_heads {
    dict set holds $code $bench::code_hold
}
bench::run_many [lmap code $model::chain_heads {bench::code_job 0.6 $code}] 3 follow
foreach code $codes {
    if {![dict exists $circuit $code]} {
        error "model: the whole circuit was never run at code $code"
    }
}

# Collect the fit points
set points {}
foreach code $codes {
    if {![dict exists $sweeps $code points]} {
        error "model: code $code was never swept"
    }
    foreach {vcont f} [dict get $sweeps $code points] {
        if {[string is double -strict $f]} {
            lappend points [list $code $vcont $f]
        }
    }
}
set circuit [lmap code $codes {dict get $circuit $code}]

# Fit the law and keep its parameters
lassign [model::fit $points $vdd] params rms
set names [model::parameter_names]
set handle [open [file join $folder cavot_vco_fit.txt] w]
puts $handle "* parameters of cavot_vco fitted at [bench::setting CORNER] to [llength $points] ring block points"
puts $handle ".model cavot_vco_fit cavot_vco [model::model_line $params]"
close $handle
bench::say "fit over [llength $points] points, rms [format %.3f [expr {$rms * 100}]] %"

# Run the model at 0.6 V, every code
set model_f [model::run_model $params 0.6 $codes]

# Compare at every code whose OUT_I has a clock
set worst 0.0
set worst_code ""
set left {}
foreach code $codes f_circuit $circuit f_model $model_f {
    if {$f_circuit eq "none"} {
        bench::say "code $code: OUT_I of the whole circuit has no steady clock at 0.6 V; model [format %.2f [expr {$f_model / 1e6}]] MHz, not compared"
        lappend left $code
        continue
    }
    set error [expr {abs($f_model / $f_circuit - 1.0) * 100.0}]
    bench::say "code $code: circuit [format %.2f [expr {$f_circuit / 1e6}]] MHz, model [format %.2f [expr {$f_model / 1e6}]] MHz, [format %.2f $error] %"
    if {$error >= $worst} {
        set worst $error
        set worst_code $code
    }
}
if {$worst_code eq ""} {
    error "model: no code of the whole circuit has a clock at 0.6 V"
}
bench::say "worst code $worst_code, [format %.2f $worst] %; codes left out: [expr {$left eq {} ? {none} : $left}]"
bench::figure compared_codes [expr {16 - [llength $left]}]
bench::figure fit_rms_pct [expr {$rms * 100.0}]
foreach name $names value $params {
    bench::figure $name $value
}
bench::figure freq_error_pct $worst
