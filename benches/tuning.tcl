# Cavot tuning bench

source [file join [file dirname [info script]] .. tcl bench.tcl]

set vdd [bench::vdd]
set half [expr {$vdd / 2.0}]

# Codes the search can visit, beside the segment gates' steps
# At most two ngspice runs at once, because signoff already runs one job a core. One at a time
# made the jobs longer and the whole CI run no shorter.
set table [bench::code_tree 0.6 [list [bench::gate_job]] 2]
bench::figure gate_settle_ns [expr {[bench::gate_settle [lindex [dict get $table others] 0]] * 1e9}]
set frequencies [dict get $table frequencies]
bench::print_codes $frequencies
set landing [measure::landing_codes $frequencies]
bench::say "landing codes: $landing"
if {[catch {measure::visited_max $frequencies} visited]} {
    bench::say "highest frequency the search visits is unknown: $visited"
} else {
    bench::say "highest frequency the search visits [format %.1f [expr {$visited / 1e6}]] MHz"
    bench::figure visited_max_mhz [expr {$visited / 1e6}]
}

# OUT_I swing at every code the search visits
# A code with no steady clock keeps what is left of its swing, so a dead code fails the row.
set smallest inf
foreach code [measure::visited_codes $frequencies] {
    set swing [lindex [dict get $table swings] $code]
    bench::say "visited code $code: OUT_I swing [format %.1f $swing] %"
    set smallest [expr {min($smallest, $swing)}]
}
bench::figure visited_swing_pct $smallest

# Judge only landing codes with a steady clock at 0.6 V
set judged {}
foreach code $landing {
    if {[lindex $frequencies $code] eq "none"} {
        bench::say "landing code $code has no steady clock at 0.6 V, so the band rows cannot be judged"
    } else {
        lappend judged $code
    }
}
set complete [expr {[llength $judged] == [llength $landing]}]

# With no code to judge, sweep the one nearest 500 MHz, or 15, for the record only
set sweeps $judged
if {[llength $sweeps] == 0} {
    set nearest 15
    set best inf
    for {set code 0} {$code < 16} {incr code} {
        set f [lindex $frequencies $code]
        if {$f ni {none unmeasured} && abs($f - 500e6) < $best} {
            set best [expr {abs($f - 500e6)}]
            set nearest $code
        }
    }
    set sweeps $nearest
    bench::say "sweeping code $nearest for the record; it is not judged"
}

set worst [dict create f_top inf f_bottom 0 kvco 0 swing inf start 0]

# Swing clamp of the cell, as drawn in its netlist
proc clamp_device {} {
    set file [file join $bench::root spice cavot_delay_cell.sp]
    set handle [open $file]
    set text [read $handle]
    close $handle
    if {![regexp -line {^XDIP\s+OUTP\s+OUTP\s+VDD\s+VDD\s+(\S+)\s+(.*)$} $text -> model sizes]} {
        error "tuning: no swing clamp XDIP in $file"
    }
    return [list $model $sizes]
}

# Clamp current against its drop, from a DC sweep of the device alone
proc clamp_job {} {
    lassign [clamp_device] model sizes
    set body "VDD VDD 0 {vdd}
VOUT OUT 0 {vdd}
XCLAMP OUT OUT VDD VDD $model $sizes"
    set control "dc VOUT 0 [bench::vdd] 0.005
let drop = [bench::vdd] - v(OUT)
let current = i(VOUT)
wrdata clamp.txt drop current"
    return [list clamp [bench::deck "Cavot swing clamp alone" $body $control] clamp.txt]
}

proc clamp_current {drop} {
    global clamp_drops clamp_currents
    set index [lsearch -sorted -real -decreasing -bisect $clamp_drops $drop]
    set index [expr {max(0, min($index, [llength $clamp_drops] - 2))}]
    set d0 [lindex $clamp_drops $index]
    set d1 [lindex $clamp_drops $index+1]
    set i0 [lindex $clamp_currents $index]
    set i1 [lindex $clamp_currents $index+1]
    return [expr {$i0 + ($drop - $d0) * ($i1 - $i0) / ($d1 - $d0)}]
}

# Mean clamp current at each sweep point, from OUT2P over the second half of the point
proc clamp_points {tables} {
    global vdd
    set nodes [lmap data $tables {list [measure::column $data time] [measure::column $data v(xdut.out2p)]}]
    set result {}
    foreach window [bench::sweep_windows] {
        lassign $window index vcont from to
        lassign [lindex $nodes $index] time node
        lassign [bench::Slice $time $node [expr {($from + $to) / 2.0}] $to] part values
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + [clamp_current [expr {$vdd - $value}]]}]
        }
        lappend result $vcont [expr {abs($sum / max(1, [llength $values]))}]
    }
    return $result
}
set all_measured $complete
set start_failed 0

# VCONT where a sweep first reaches a frequency, 0.2 V if it starts below it
proc edge_vcont {sweep target} {
    set vcont 0.2
    foreach {v1 f1} [lrange $sweep 0 end-2] {v2 f2} [lrange $sweep 2 end] {
        if {$v2 eq ""} {
            break
        }
        if {($f1 - $target) * ($f2 - $target) <= 0 && $f1 != $f2} {
            return [format %.4f [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]]
        }
        if {$f2 > $target} {
            set vcont $v2
        }
    }
    return [format %.4f $vcont]
}

# Judge one code's sweep once both halves are in, then queue its enable steps
# The enable steps run as soon as their VCONT is known, beside the other codes' sweeps.
proc swept {name table} {
    global halves worst all_measured starts vdd
    set pair [bench::sweep_pair halves $name $table]
    if {$pair eq {}} {
        return {}
    }
    lassign $pair code tables
    set result [bench::sweep_result $code $tables]
    set clamp [clamp_points $tables]
    set sweep {}
    foreach {vcont f swing} [dict get $result points] {
        dict set worst swing [expr {min([dict get $worst swing], $swing)}]
        if {$f eq ""} {
            set all_measured 0
        } else {
            lappend sweep $vcont $f
        }
    }
    if {[llength $sweep] < 4} {
        bench::say "code $code gives fewer than two measured sweep points"
        set all_measured 0
        return {}
    }

    # Band, KVCO
    if {[llength $sweep] == 34} {
        set pairs [lmap {vcont f} $sweep {list $vcont $f}]
        set edges [measure::band_edges $pairs]
        dict set worst f_top [expr {min([dict get $worst f_top], [dict get $edges f_top])}]
        dict set worst f_bottom [expr {max([dict get $worst f_bottom], [dict get $edges f_bottom])}]
        set ratio [measure::kvco_ratio $pairs]
        dict set worst kvco [expr {max([dict get $worst kvco], $ratio)}]
        bench::say "code $code: f(0.2 V) [format %.1f [expr {[dict get $edges f_top] / 1e6}]] MHz, f(1.0 V) [format %.1f [expr {[dict get $edges f_bottom] / 1e6}]] MHz, KVCO ratio [format %.3f $ratio]"

        # What the ring keeps of its loads' tuning, and what the clamp carries in band
        set f06 [dict get [dict create {*}$sweep] 0.60]
        set top [expr {[dict get $edges f_top] / $f06}]
        set bottom [expr {[dict get $edges f_bottom] / $f06}]
        set in_band 0.0
        foreach {vcont f} $sweep {
            if {$f >= 350e6 && $f <= 700e6} {
                set in_band [expr {max($in_band, [dict get $clamp $vcont])}]
            }
        }
        bench::say "code $code: f(0.2 V)/f(0.6 V) [format %.3f $top], f(1.0 V)/f(0.6 V) [format %.3f $bottom], clamp current in band at most [format %.2f [expr {$in_band * 1e6}]] uA"
        dict set worst ratio_top [expr {[dict exists $worst ratio_top] ? min([dict get $worst ratio_top], $top) : $top}]
        dict set worst ratio_bottom [expr {[dict exists $worst ratio_bottom] ? max([dict get $worst ratio_bottom], $bottom) : $bottom}]
        dict set worst clamp [expr {[dict exists $worst clamp] ? max([dict get $worst clamp], $in_band) : $in_band}]
    }

    # Enable steps at the VCONT of each band edge
    set jobs {}
    foreach target {700e6 350e6} {
        set vcont [edge_vcont $sweep $target]
        set name start[expr {int($target / 1e6)}]_$code
        lappend starts [list $code $target $vcont]
        set body [bench::fixture $vcont "PWL(0 0 5n 0 5.1n $vdd)" [bench::trim_sources $code]]
        set control "save v(OUT_I) v(EN) i(VDD)
tran 10p 60n
wrdata $name.txt v(OUT_I) v(EN) i(VDD)"
        lappend jobs [list $name [bench::deck "Cavot enable at VCONT $vcont, code $code" $body $control] $name.txt]
    }
    return [dict create jobs $jobs]
}

# Sweep 0.2 to 1.0 V, each code in two halves, then the enable steps
set halves {}
set starts {}
set clamp_data [bench::run clamp [lindex [clamp_job] 1] clamp.txt]
set clamp_drops [measure::column $clamp_data drop]
set clamp_currents [lmap current [measure::column $clamp_data current] {expr {abs($current)}}]
# OUT2P is saved for the clamp current
set sweep_jobs [concat {*}[lmap code $sweeps {bench::sweep_jobs $code XDUT.OUT2P}]]
set tables [lrange [bench::run_many $sweep_jobs 2 swept] [llength $sweep_jobs] end]
foreach start $starts data $tables {
    lassign $start code target vcont
    set time [measure::column $data time]
    set out [measure::column $data v(out_i)]
    if {[catch {measure::startup_time $time [measure::column $data v(en)] $out $vdd} start]} {
        bench::say "code $code, enable at $vcont V: no start-up time ($start)"
        set start_failed 1
        continue
    }
    dict set worst start [expr {max([dict get $worst start], $start)}]
    bench::say "code $code, enable at $vcont V ([expr {int($target / 1e6)}] MHz): starts in [format %.2f [expr {$start * 1e9}]] ns"
    if {$target == 700e6} {
        lassign [measure::last_periods $time $out $vdd 8] from to
        set idd [expr {-[measure::mean $time [measure::column $data i(vdd)] $from $to]}]
        bench::say "code $code: supply current [format %.3f [expr {$idd * 1e3}]] mA at $vcont V"
        if {![dict exists $worst idd] || $idd > [dict get $worst idd]} {
            dict set worst idd $idd
        }
    }
}

# Worst over the landing codes
if {$all_measured && $complete && [dict get $worst kvco] > 0} {
    bench::figure f_top_mhz [expr {[dict get $worst f_top] / 1e6}]
    bench::figure f_bottom_mhz [expr {[dict get $worst f_bottom] / 1e6}]
    bench::figure kvco_ratio [dict get $worst kvco]
    bench::figure ratio_top [dict get $worst ratio_top]
    bench::figure ratio_bottom [dict get $worst ratio_bottom]
    bench::figure clamp_band_ua [expr {[dict get $worst clamp] * 1e6}]
} else {
    bench::say "a sweep point gave no settled clock, so band and KVCO are not printed"
}
if {!$complete} {
    bench::say "not every landing code was judged, so no figure of the band rows is printed"
    exit 0
}
if {[dict exists $worst idd]} {
    bench::figure idd_700_ma [expr {[dict get $worst idd] * 1e3}]
}
if {!$start_failed} {
    bench::figure t_start_ns [expr {[dict get $worst start] * 1e9}]
}
bench::figure min_swing_pct [dict get $worst swing]
