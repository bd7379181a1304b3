# Cavot model fit

package require Tcl 8.6
source [file join [file dirname [info script]] bench.tcl]

namespace eval model {
    # Control voltages of the fit, never the 0.6 V of the comparison
    # The ring starts at 0.55 V, as the macro starts from EN, and the strongest load comes last,
    # because a ring that stops stays balanced in a transient with no noise and never restarts.
    variable points {0.55 0.65 1.0 0.2}
    # Longest hold of each level, for 8 settled periods at the slowest code of the slow corner
    variable holds {55e-9 50e-9 65e-9 40e-9}
    # Each level's least frequency as a share of the code's frequency at 0.6 V, and the time
    # the ring takes to start or to settle after the step, which set a faster code's holds
    variable least_share {1.0 0.8 0.42 1.0}
    variable settling {20e-9 17e-9 17e-9 17e-9}
    # A 40 ps step moved the fit points by up to 0.31 % against 20 ps (ff -40 C, code 8)
    variable step 20p
    # Codes swept over every level; the others take the first level alone, which cut the fit's
    # transients by a third and moved no corner's model error at 0.6 V above 1.8 %
    variable band_codes {0 5 10 15}
    # Codes whose whole-circuit run starts a chain; each later code of a chain is held for nine
    # periods at the frequency of the code below it, which runs slower
    variable chain_heads {0 6 11}
    # Time from the start of a whole-circuit run to its first settled period
    variable start_time 25e-9
    # Fixed parameters of the law, as in model/cavot_vco.va: the base's units, the reference
    # VCONT and the overdrive's smoothing
    variable base_units 4.0
    variable vcont_ref 0.6
    variable smoothing 0.04
    # A ring node whose differential swing stays under this share of VDD has stopped
    # A ring near its stop at ff -40 C runs steadily with 0.11 to 0.18 V of differential swing.
    variable stopped_swing 0.02
}

# Fit levels of one code
proc model::levels {code} {
    variable points
    variable band_codes
    if {$code in $band_codes} {
        return $points
    }
    return [lrange $points 0 0]
}

# Ring block: cavot_vco without its converters and tap buffers
# The block is assembled from the lines of spice/cavot_vco.sp, so that it follows the macro.
# Stages 2 and 4 get copies of the dummy converter inputs that load stages 1 and 3, which are
# copies of the converter's own input stage.
proc model::block_subckt {} {
    set file [file join $bench::root spice cavot_vco.sp]
    if {[catch {open $file r} handle]} {
        error "model: cannot read $file: $handle"
    }
    set lines [split [read $handle] \n]
    close $handle

    set body {}
    set loads {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [string toupper [lindex $words 0]]
        if {$name eq ".SUBCKT" && [string tolower [lindex $words 1]] eq "cavot_vco"} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} {
            continue
        }
        if {$name eq ".ENDS"} {
            set inside 0
            continue
        }
        if {$name eq "" || [string index $name 0] eq "*"} {
            continue
        }
        if {$name in {XD2SI XD2SQ XTAPI XTAPQ CWI CWQ}} {
            continue
        }
        lappend body [join $words " "]

        # Copy stage 1's and stage 3's converter inputs onto stages 2 and 4
        if {[regexp {^XD[TCR]?[13][PN]?$} $name]} {
            set copy {}
            foreach word $words {
                if {[regexp {^(XDT|XDC|XDR|XD|DCASC|DTAIL|DRAIN|OUT)([13])([PN]?)$} $word -> head stage tail]} {
                    set word $head[expr {$stage + 1}]$tail
                }
                lappend copy $word
            }
            lappend loads [join $copy " "]
        }
    }
    if {![info exists ports]} {
        error "model: $file holds no subcircuit cavot_vco"
    }
    foreach needed {VDD VSS VCONT IREF EN TRIM0 TRIM1 TRIM2 TRIM3} {
        if {$needed ni $ports} {
            error "model: cavot_vco has no port $needed"
        }
    }
    if {[llength $loads] != 12} {
        error "model: expected 12 dummy converter input devices on stages 1 and 3 in $file, found [llength $loads]"
    }
    return ".subckt cavot_ring_block VDD VSS VCONT IREF EN TRIM0 TRIM1 TRIM2 TRIM3 OUT2P OUT2N
[join $body \n]
* converter inputs on stages 2 and 4
[join $loads \n]
.ends cavot_ring_block
"
}

# Length of a code's whole-circuit run at 0.6 V, for a code whose neighbour below runs at f_below
proc model::comparison_hold {f_below} {
    variable start_time
    if {![string is double -strict $f_below] || $f_below <= 0.0} {
        return $bench::code_hold
    }
    return [expr {min($bench::code_hold, $start_time + 9.0 / $f_below)}]
}

# Holds of a code's fit levels, for a code whose whole circuit runs at f06 at 0.6 V
# Each level gets its settling time and 9 periods at its least frequency, never more than the
# longest hold. A code with no clock at 0.6 V gets the longest holds.
proc model::holds {code f06} {
    variable holds
    variable least_share
    variable settling
    set count [llength [levels $code]]
    if {![string is double -strict $f06] || $f06 <= 0.0} {
        return [lrange $holds 0 $count-1]
    }
    return [lrange [lmap longest $holds share $least_share settle $settling {
        expr {min($longest, $settle + 9.0 / ($share * $f06))}
    }] 0 $count-1]
}

# One code of the ring block with VCONT stepped through the fit points
proc model::sweep_job {code holds} {
    variable step
    set points [levels $code]
    set vdd [bench::vdd]
    set stop [tcl::mathop::+ {*}$holds]
    set text "* supplies and reference
VDD VDD 0 {vdd}
IREF VDD IREF 100u
CREF IREF 0 0.5p

* control voltage from a loop filter
VCTL VCTLS 0 [bench::steps $points $holds]
RCTL VCTLS VCONT 1k
CCTL VCONT 0 2p

* enable
VEN ENS 0 PWL(0 0 1n 0 1.1n $vdd)
REN ENS EN 50
CEN EN 0 50f

* trim code through kit buffers
"
    foreach bit {0 1 2 3} source [bench::trim_sources $code] {
        append text "VT$bit TS$bit 0 $source\n"
        append text "XTB$bit TS$bit 0 0 VDD VDD TRIM$bit sky130_fd_sc_hd__buf_2\n"
    }
    append text "
[block_subckt]
XBLOCK VDD 0 VCONT IREF EN TRIM0 TRIM1 TRIM2 TRIM3 OUT2P OUT2N cavot_ring_block
"
    set control "save v(OUT2P) v(OUT2N)
tran $step [format %.6gn [expr {$stop * 1e9}]]
let ring = v(out2p) - v(out2n) + [expr {$vdd / 2.0}]
wrdata block$code.txt ring"
    return [list block$code [bench::deck "Cavot ring block, code $code, VCONT [join $points {, }] V" $text $control 1] block$code.txt]
}

# Frequency at each fit point of one code's sweep: a number, or stopped, or unsettled
# The ring node is read as its differential, shifted by VDD/2, so that it crosses VDD/2.
proc model::sweep_read {code data holds} {
    variable stopped_swing
    set points [levels $code]
    set vdd [bench::vdd]
    set time [measure::column $data time]
    set ring [measure::column $data ring]
    set result {}
    set to 0.0
    foreach vcont $points hold $holds {
        set from $to
        set to [expr {$from + $hold}]
        lassign [bench::Slice $time $ring [expr {$from + $hold / 2.0}] $to] part values
        set swing [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$swing < $stopped_swing * $vdd} {
            bench::say "code $code, VCONT $vcont: stopped (differential swing [format %.3f $swing] V)"
            lappend result $vcont stopped
            continue
        }
        if {[catch {dict get [measure::frequency_window $time $ring $vdd $from $to] frequency} f]} {
            bench::say "code $code, VCONT $vcont: no settled clock ($f)"
            lappend result $vcont unsettled
            continue
        }
        bench::say "code $code, VCONT $vcont: [format %.2f [expr {$f / 1e6}]] MHz"
        lappend result $vcont $f
    }
    return $result
}

# Levenberg-Marquardt on the log of the frequency
# residual is a command that takes the parameter list and returns one residual a point.
# Returns the parameters and the root-mean-square residual.
proc model::least_squares {residual start {iterations 200}} {
    set params $start
    set r [{*}$residual $params]
    set cost [SumSquares $r]
    set damping 1e-3
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set jacobian [Jacobian $residual $params $r]
        lassign [Normal $jacobian $r] matrix gradient
        set improved 0
        while {$damping < 1e12} {
            set damped {}
            foreach row $matrix i [Range [llength $params]] {
                lappend damped [lreplace $row $i $i [expr {[lindex $row $i] * (1.0 + $damping)}]]
            }
            # A singular system or a trial where the law fails counts as a rejected step
            if {[catch {Solve $damped [lmap g $gradient {expr {-$g}}]} step]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial [lmap p $params s $step {expr {$p + $s}}]
            if {![catch {{*}$residual $trial} rt]} {
                set ct [SumSquares $rt]
                if {$ct < $cost} {
                    set improved 1
                    break
                }
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved} {
            break
        }
        set change [expr {($cost - $ct) / max($cost, 1e-300)}]
        set params $trial
        set r $rt
        set cost $ct
        set damping [expr {max($damping / 10.0, 1e-12)}]
        if {$change < 1e-10} {
            break
        }
    }
    return [list $params [expr {sqrt($cost / [llength $r])}]]
}

proc model::Range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc model::SumSquares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return $sum
}

# Forward differences, each parameter moved by a part in a million
proc model::Jacobian {residual params r} {
    set columns {}
    foreach p $params i [Range [llength $params]] {
        set delta [expr {1e-6 * max(abs($p), 1e-3)}]
        if {[catch {{*}$residual [lreplace $params $i $i [expr {$p + $delta}]]} moved]} {
            set delta [expr {-$delta}]
            set moved [{*}$residual [lreplace $params $i $i [expr {$p + $delta}]]]
        }
        lappend columns [lmap a $moved b $r {expr {($a - $b) / $delta}}]
    }
    return $columns
}

# J'J and J'r from the columns of J
proc model::Normal {columns r} {
    set matrix {}
    set gradient {}
    foreach a $columns {
        set row {}
        foreach b $columns {
            set sum 0.0
            foreach x $a y $b {
                set sum [expr {$sum + $x * $y}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach x $a y $r {
            set sum [expr {$sum + $x * $y}]
        }
        lappend gradient $sum
    }
    return [list $matrix $gradient]
}

# Gaussian elimination with partial pivoting
proc model::Solve {matrix vector} {
    set size [llength $vector]
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row $value]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "model: singular system in the fit"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $pivot]
        lset rows $pivot $swap
        set head [lindex $rows $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $head $column]}]
            lset rows $row [lmap a [lindex $rows $row] b $head {expr {$a - $factor * $b}}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $solution
}

# Frequency law, the same as model/cavot_vco.va
# params: f_top u_half steepness f_clamp v_threshold exponent sharpness clamp_slope
proc model::frequency {params vcont code vdd} {
    variable base_units
    variable vcont_ref
    lassign $params f_top u_half steepness f_clamp v_threshold exponent sharpness clamp_slope
    set load [expr {($base_units + $code) * pow([Overdrive $vdd $vcont $v_threshold] / [Overdrive $vdd $vcont_ref $v_threshold], $exponent)}]
    set ring [expr {$f_top * pow($load, $steepness) / (pow($load, $steepness) + pow($u_half, $steepness))}]
    set floor [expr {$f_clamp * exp($clamp_slope * ($vcont - $vcont_ref))}]
    return [expr {pow(pow($ring, $sharpness) + pow($floor, $sharpness), 1.0 / $sharpness)}]
}

# Gate overdrive of a load, smoothed through its threshold
proc model::Overdrive {vdd vcont threshold} {
    variable smoothing
    set x [expr {($vdd - $vcont - $threshold) / $smoothing}]
    return [expr {$smoothing * ($x > 30 ? $x : log(1.0 + exp($x)))}]
}

proc model::parameter_names {} {
    return {f_top u_half steepness f_clamp v_threshold exponent sharpness clamp_slope}
}

# Parameters as they go on the model card
proc model::model_line {params} {
    set words {}
    foreach name [parameter_names] value $params {
        lappend words [format %s=%.8g $name $value]
    }
    return [join $words " "]
}

# Fit the law to points {code vcont frequency}
# The fit works on the logarithm of the frequency and of the positive parameters, from a few
# starting thresholds and exponents, and keeps the best. Returns the parameters and the rms
# relative error.
proc model::fit {points vdd} {
    if {[llength $points] < 16} {
        error "model: only [llength $points] fit points; at least 16 are needed"
    }
    foreach point $points {
        lassign $point code vcont f
        if {[llength $point] != 3 || ![string is integer -strict $code]
                || ![string is double -strict $vcont] || ![string is double -strict $f] || $f <= 0.0} {
            error "model: fit point \"$point\" is not a code, a VCONT and a frequency"
        }
    }
    set best {}
    foreach threshold {0.4 0.55 0.7} {
        foreach exponent {1.0 1.5 2.0} {
            set start [list [expr {log(2e9)}] [expr {log(30.0)}] 0.0 [expr {log(2e8)}] \
                $threshold [expr {log($exponent)}] [expr {log(3.0)}] 0.0]
            # A start from which the law gives no frequency at some point is dropped
            if {[catch {least_squares [list [namespace current]::Residuals $points $vdd] $start} result]} {
                continue
            }
            lassign $result inner rms
            if {$best eq {} || $rms < [lindex $best 1]} {
                set best [list $inner $rms]
            }
        }
    }
    if {$best eq {}} {
        error "model: the fit failed from every start"
    }
    lassign $best inner rms
    return [list [Outer $inner] $rms]
}

# Law parameters from the fit's own
proc model::Outer {inner} {
    lassign $inner top half steep clamp threshold exponent sharp slope
    return [list [expr {exp($top)}] [expr {exp($half)}] [expr {exp($steep)}] [expr {exp($clamp)}] \
        $threshold [expr {exp($exponent)}] [expr {1.0 + exp($sharp)}] $slope]
}

proc model::Residuals {points vdd inner} {
    set params [Outer $inner]
    set residuals {}
    foreach point $points {
        lassign $point code vcont measured
        set f [frequency $params $vcont $code $vdd]
        if {!($f > 0.0) || $f == Inf} {
            error "model: the law gives no frequency at code $code, VCONT $vcont"
        }
        lappend residuals [expr {log($f / $measured)}]
    }
    return $residuals
}

# The model at one control voltage, one instance a code, in one transient
# Returns one frequency a code, measured on OUT_I as on the circuit.
proc model::run_model {params vcont codes} {
    set vdd [bench::vdd]
    set text "Cavot model at VCONT $vcont V
.control
pre_osdi cavot_vco.osdi
.endc

VDD VDD 0 $vdd
VCTL VCONT 0 $vcont
VEN EN 0 PWL(0 0 1n 0 1.1n $vdd)
VHIGH HIGH 0 $vdd
.model cavot_vco_fit cavot_vco [model_line $params]
"
    set saved {}
    foreach code $codes {
        set pins {}
        foreach bit {0 1 2 3} {
            lappend pins [expr {($code >> $bit) & 1 ? "HIGH" : "0"}]
        }
        append text "NVCO$code VDD 0 VCONT EN [join $pins { }] OUTI$code OUTQ$code cavot_vco_fit\n"
        lappend saved v(OUTI$code)
    }
    append text "
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save [join $saved { }]
tran 10p 60n
wrdata model.txt [join $saved { }]
.endc
.end
"
    set data [bench::run model $text model.txt]
    set time [measure::column $data time]
    set result {}
    foreach code $codes {
        lappend result [dict get [measure::frequency $time [measure::column $data v(outi$code)] $vdd] frequency]
    }
    return $result
}
