# Cavot search bench

source [file join [file dirname [info script]] .. tcl bench.tcl]

set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]

set search [bench::search_job]

# The codes the search can visit at 0.6 V, beside the search
# A ring whose OUT_I has no steady clock at any code the search can reach gives none whatever
# code the search sets, so the search is stopped as soon as those codes show that. A search
# over a dead ring can also end on a too-small timestep at the first code edge, which stops
# the codes with it; they are then run alone to tell a dead ring from a fault of the bench.
proc no_clock {table reason} {
    bench::print_codes [dict get $table frequencies]
    bench::say "OUT_I has no steady clock at any code the search can reach at VCONT 0.6 V: no clock ($reason)"
    puts "periods = 0"
    bench::figure error_pct 100
    exit 0
}

if {[catch {bench::code_tree 0.6 [list $search] 3 1} table]} {
    set failure $table
    set table [bench::code_tree 0.6 {} 2]
    if {![bench::any_clock [dict get $table frequencies]]} {
        no_clock $table $failure
    }
    bench::print_codes [dict get $table frequencies]
    error $failure
}
set data [lindex [dict get $table others] 0]
if {$data eq ""} {
    no_clock $table "search stopped"
}
set frequencies [dict get $table frequencies]
bench::print_codes $frequencies
if {[catch {measure::max_step_pct $frequencies} step]} {
    bench::say "no largest code step: $step"
} else {
    bench::figure max_step_pct $step
}
set time [measure::column $data time]
foreach name {out_i vco_tap en trim2 trim3} {
    set wave($name) [measure::column $data v($name)]
}

# Tap must be low while EN is
set enabled [lindex [measure::crossings $time $wave(en) $half rise] 0]
if {$enabled eq ""} {
    error "search: EN never rises"
}
set idle 0.0
foreach t $time v $wave(vco_tap) {
    if {$t >= $enabled} {
        break
    }
    set idle [expr {max($idle, $v)}]
}
bench::say "VCO_TAP before enable peaks at [format %.3f $idle] V"
if {$idle > 0.1 * $vdd} {
    error "search: VCO_TAP is not low before EN rises ($idle V)"
}

# Code and VALID from the pins
set pins [bench::search_pins $data]
set done [dict get $pins done]
if {$done eq ""} {
    error "search: DONE never rises"
}
set code [dict get $pins code]
set valid [dict get $pins valid]
bench::say "DONE at [format %.1f [expr {$done * 1e9}]] ns, code $code, VALID $valid"

bench::figure code $code
bench::figure valid $valid

# Untrimmed frequency, code 1000 during the first count
set first [lindex [measure::crossings $time $wave(trim3) $half rise] 0]
set second [lindex [measure::crossings $time $wave(trim2) $half rise] 0]
if {$first eq "" || $second eq ""} {
    error "search: the search never tries code 1000 and then 1100"
}
if {[catch {measure::frequency_window $time $wave(out_i) $vdd $first $second} result]} {
    bench::say "no untrimmed figure: $result"
} else {
    bench::figure untrimmed_pct [expr {([dict get $result frequency] / 500e6 - 1.0) * 100.0}]
}

# Frequency after DONE, 20 periods at least
# With fewer, the run gives no error figure, so the rows fail as not measured.
if {[catch {bench::after_done $data $done} result]} {
    set periods 0
    if {[lindex $::errorCode 0] eq "MEASURE" && [lindex $::errorCode 1] eq "PERIODS"} {
        set periods [lindex $::errorCode 2]
    }
    puts "periods = $periods"
    bench::say "no figure after DONE: $result"
    exit 0
}
set trimmed [dict get $result frequency]
puts "periods = [dict get $result periods]"
bench::say "after DONE [format %.2f [expr {$trimmed / 1e6}]] MHz over [dict get $result periods] periods"
set search_error [measure::error_pct $trimmed]
bench::figure search_error_pct $search_error

# Every code the search can land on
set landing [measure::landing_codes $frequencies]
bench::say "landing codes: $landing"
if {[catch {measure::worst_error_pct $frequencies $landing} landing_error]} {
    bench::say "no error_pct: $landing_error"
} else {
    bench::say "search error [format %.2f $search_error] %, worst landing code error [format %.2f $landing_error] %"
    bench::figure error_pct [expr {max($search_error, $landing_error)}]
}
