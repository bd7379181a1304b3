# Cavot search bench

source [file join [file dirname [info script]] .. tcl bench.tcl]

set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]
set stop 2210e-9

# Search logic on the transistors
# The image is copied into the run folder and named there without a path, because ngspice
# folds the case of sim_args and would miss a folder with capitals in its name.
set built [file join $bench::root build cavot_trim_cosim.vvp]
if {![file exists $built]} {
    error "search: $built is missing; run make first"
}
file copy -force $built [file join [bench::setting DIR] cavot_trim_cosim.vvp]
set logic cavot_trim_cosim.vvp
set body [bench::fixture 0.6 "PWL(0 0 20n 0 20.1n $vdd)" ""]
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
tran 20p [format %.6gn [expr {$stop * 1e9}]]
wrdata search.txt v(OUT_I) v(VCO_TAP) v(EN) v(TRIM0) v(TRIM1) v(TRIM2) v(TRIM3) v(DONE) v(VALID)"
set search [list search [bench::deck "Cavot search at VCONT 0.6 V" $body $control 1] search.txt]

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
foreach name {out_i vco_tap en trim0 trim1 trim2 trim3 done valid} {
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
set done [lindex [measure::crossings $time $wave(done) $half rise] 0]
if {$done eq ""} {
    error "search: DONE never rises"
}
set code 0
foreach bit {0 1 2 3} {
    if {[lindex $wave(trim$bit) end] > $half} {
        incr code [expr {1 << $bit}]
    }
}
set valid [expr {[lindex $wave(valid) end] > $half}]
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
if {[catch {measure::frequency_window $time $wave(out_i) $vdd $done $stop -skip 0 -periods 20} result]} {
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
