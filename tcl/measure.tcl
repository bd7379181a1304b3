# Cavot waveform measurements

package require Tcl 8.6

namespace eval measure {
    namespace export read_wrdata column crossings frequency frequency_window \
        last_periods startup_time swing min_swing_pct settled_swing_pct phase_errors \
        phase_error_deg mean kvco_segments kvco_ratio band_edges counts \
        too_fast landing_codes next_codes visited_max error_pct worst_code \
        worst_error_pct

    # Search constants
    variable window_per_count 15625000.0
    variable count_high 33
    variable count_low 12
    variable target_frequency 500e6

    # Plain decimals only, because Tcl also accepts nan, inf and hex as doubles
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Error helpers

proc measure::Fail {kind message args} {
    return -code error -level 2 -errorcode [list MEASURE $kind {*}$args] \
        "measure: $message"
}

proc measure::IsNumber {text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

proc measure::Number {value what} {
    if {![IsNumber $value]} {
        Fail ARGUMENT "$what is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

proc measure::Count {value what} {
    if {![string is integer -strict $value] || $value < 1} {
        Fail ARGUMENT "$what must be a whole number above 0, not \"$value\""
    }
    return [expr {int($value)}]
}

# Period counts take whole numbers and every other option a real number
proc measure::Options {defaults arguments} {
    set options $defaults
    if {[llength $arguments] % 2} {
        Fail ARGUMENT "options must come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            Fail ARGUMENT "unknown option $name, expected one of\
                [join [dict keys $defaults] {, }]"
        }
        if {$name eq "-periods"} {
            dict set options $name [Count $value "option $name"]
        } else {
            dict set options $name [Number $value "option $name"]
        }
    }
    return $options
}

proc measure::Trace {time values} {
    if {[llength $time] != [llength $values]} {
        Fail ARGUMENT "time has [llength $time] samples and the signal\
            [llength $values]"
    }
    if {[llength $time] < 2} {
        Fail ARGUMENT "a signal needs at least 2 samples"
    }
}

# Waveform files

proc measure::read_wrdata {file} {
    if {![file isfile $file]} {
        Fail FILE "no waveform file $file"
    }
    if {[catch {open $file r} channel]} {
        Fail FILE "cannot open $file: $channel"
    }
    set text [read $channel]
    close $channel
    set lines [split [string trimright $text] \n]

    # Check the header
    if {[string trim $text] eq {}} {
        Fail HEADER "$file is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] == 0} {
        Fail HEADER "$file begins with a blank line instead of a header"
    }
    foreach name $names {
        if {[IsNumber $name]} {
            Fail HEADER "$file has no header of vector names\
                (set wr_vecnames before wrdata)"
        }
    }
    set seen {}
    foreach name $names {
        set key [string tolower $name]
        if {[dict exists $seen $key]} {
            Fail HEADER "$file repeats column $name\
                (set wr_singlescale before wrdata)"
        }
        dict set seen $key 1
    }

    # Read the rows
    set width [llength $names]
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            Fail ROW "$file line $row has [llength $fields] fields\
                instead of $width"
        }
        set index 0
        foreach field $fields {
            if {![IsNumber $field]} {
                Fail ROW "$file line $row has a non-numeric field \"$field\""
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    if {$row - 1 < 2} {
        Fail ROWS "$file has [expr {$row - 1}] data rows, at least 2 are needed"
    }

    set data [dict create]
    foreach name $names values $columns {
        dict set data $name $values
    }
    return $data
}

proc measure::column {data name} {
    foreach key [dict keys $data] {
        if {[string equal -nocase $key $name]} {
            return [dict get $data $key]
        }
    }
    Fail COLUMN "no column $name among [join [dict keys $data] {, }]"
}

# Level crossings

proc measure::crossings {time values level direction {from {}} {to {}}} {
    Trace $time $values
    set level [Number $level level]
    switch -- $direction {
        rise {set wanted 1}
        fall {set wanted -1}
        default {Fail ARGUMENT "direction must be rise or fall, not $direction"}
    }

    # A run of samples exactly at the level is passed through, and the
    # crossing is put at its first sample, where the linear waveform first
    # reaches the level. A touch that turns back is no crossing.
    set result {}
    set state 0
    set previous_time {}
    set previous_value {}
    set touch {}
    foreach t $time v $values {
        if {$previous_time ne {} && $t < $previous_time} {
            Fail ARGUMENT "time runs backwards at $t"
        }
        set sign [expr {$v > $level ? 1 : ($v < $level ? -1 : 0)}]
        if {$sign == 0} {
            if {$touch eq {}} {
                set touch $t
            }
        } else {
            if {$state == -$wanted && $sign == $wanted} {
                if {$touch ne {}} {
                    lappend result [expr {double($touch)}]
                } else {
                    lappend result [expr {$previous_time + ($level - $previous_value)
                        * ($t - $previous_time) / ($v - $previous_value)}]
                }
            }
            set state $sign
            set touch {}
        }
        set previous_time $t
        set previous_value $v
    }

    # Keep the window
    if {$from eq {} && $to eq {}} {
        return $result
    }
    set from [expr {$from eq {} ? -Inf : [Number $from "window start"]}]
    set to [expr {$to eq {} ? Inf : [Number $to "window end"]}]
    set kept {}
    foreach t $result {
        if {$t >= $from && $t <= $to} {
            lappend kept $t
        }
    }
    return $kept
}

# Frequency

proc measure::frequency {time values vdd args} {
    Trace $time $values
    set options [Options [dict create -step [lindex $time 0] \
        -end [lindex $time end] -skip 5e-9 -tolerance 0.002 -periods 8] $args]
    set step [dict get $options -step]
    set needed [dict get $options -periods]
    set tolerance [dict get $options -tolerance]
    set level [expr {[Number $vdd VDD] / 2.0}]

    # Skip the step
    set edges [crossings $time $values $level rise \
        [expr {$step + [dict get $options -skip]}] [dict get $options -end]]

    # Wait for the period to settle
    set first {}
    for {set index 2} {$index < [llength $edges]} {incr index} {
        set earlier [expr {[lindex $edges $index-1] - [lindex $edges $index-2]}]
        set later [expr {[lindex $edges $index] - [lindex $edges $index-1]}]
        if {abs($later - $earlier) < $tolerance * $earlier} {
            set first [expr {$index - 1}]
            break
        }
    }
    if {$first eq {}} {
        Fail PERIODS "the clock does not settle after [format %.4g $step] s\
            ([llength $edges] rising edges, 0 settled periods)" 0 $needed
    }

    # Average every settled period
    set count [expr {[llength $edges] - 1 - $first}]
    if {$count < $needed} {
        Fail PERIODS "only $count settled periods after\
            [format %.4g $step] s, $needed are needed" $count $needed
    }
    set start [lindex $edges $first]
    set end [lindex $edges end]
    return [dict create frequency [expr {$count / ($end - $start)}] \
        periods $count start $start end $end]
}

proc measure::frequency_window {time values vdd from to args} {
    set from [Number $from "window start"]
    set to [Number $to "window end"]
    if {$to <= $from} {
        Fail WINDOW "window end $to is not after its start $from"
    }
    foreach {name value} $args {
        if {$name in {-step -end}} {
            Fail ARGUMENT "the window sets -step and -end itself"
        }
    }
    return [frequency $time $values $vdd {*}$args -step $from -end $to]
}

proc measure::last_periods {time values vdd count} {
    set count [Count $count "period count"]
    set edges [crossings $time $values [expr {[Number $vdd VDD] / 2.0}] rise]
    if {[llength $edges] < $count + 1} {
        Fail PERIODS "[expr {max([llength $edges] - 1, 0)}] periods in the\
            record, $count are needed" [expr {max([llength $edges] - 1, 0)}] \
            $count
    }
    return [list [lindex $edges end-$count] [lindex $edges end]]
}

# Start-up time

proc measure::startup_time {time enable out vdd args} {
    Trace $time $enable
    Trace $time $out
    set options [Options {-tolerance 0.05 -periods 8} $args]
    set tolerance [dict get $options -tolerance]
    set reference [dict get $options -periods]
    set level [expr {[Number $vdd VDD] / 2.0}]

    # Find the enable edge
    set enabled [lindex [crossings $time $enable $level rise] 0]
    if {$enabled eq {}} {
        Fail EDGE "EN never rises through VDD/2"
    }

    # Take the settled period from the end of the run
    set edges [crossings $time $out $level rise $enabled]
    set periods {}
    for {set index 1} {$index < [llength $edges]} {incr index} {
        lappend periods [expr {[lindex $edges $index] - [lindex $edges $index-1]}]
    }
    if {[llength $periods] < $reference} {
        Fail SETTLE "OUT_I never settles, [llength $periods] periods after EN\
            and $reference are needed"
    }
    set settled [expr {([lindex $edges end] - [lindex $edges end-$reference])
        / $reference}]

    # Find the edge after which every period stays close
    set first [llength $periods]
    for {set index [expr {[llength $periods] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $periods $index] - $settled) > $tolerance * $settled} {
            break
        }
        set first $index
    }
    if {$first > [llength $periods] - $reference} {
        Fail SETTLE "OUT_I never settles, only [expr {[llength $periods]
            - $first}] final periods lie within [expr {$tolerance * 100}]%"
    }
    return [expr {[lindex $edges $first] - $enabled}]
}

# Swing

# Distance between the settled high and low levels, each the median of the samples on its
# side of the mid level. Overshoot and the sample step move it little, where they set a
# peak-to-peak figure.
proc measure::settled_swing_pct {time values vdd from to} {
    Trace $time $values
    set vdd [Number $vdd VDD]
    set from [Number $from "window start"]
    set to [Number $to "window end"]
    return [expr {[LevelSwing $time $values $from $to [expr {$vdd / 2.0}]] / $vdd * 100.0}]
}

proc measure::LevelSwing {time values from to level} {
    set high {}
    set low {}
    foreach t $time v $values {
        if {$t >= $from && $t <= $to} {
            if {$v > $level} {
                lappend high $v
            } else {
                lappend low $v
            }
        }
    }
    if {[llength $high] == 0 || [llength $low] == 0} {
        Fail LEVELS "the signal stays on one side of $level V from $from to $to s"
    }
    return [expr {[Median $high] - [Median $low]}]
}

proc measure::Median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc measure::swing {time out_i out_q vdd args} {
    Trace $time $out_i
    Trace $time $out_q
    set options [Options {-periods 8} $args]
    lassign [last_periods $time $out_i $vdd [dict get $options -periods]] from to
    return [dict create \
        out_i [settled_swing_pct $time $out_i $vdd $from $to] \
        out_q [settled_swing_pct $time $out_q $vdd $from $to]]
}

proc measure::min_swing_pct {time out_i out_q vdd args} {
    set swings [swing $time $out_i $out_q $vdd {*}$args]
    return [expr {min([dict get $swings out_i], [dict get $swings out_q])}]
}

# Quadrature phase

proc measure::phase_errors {time out_i out_q vdd args} {
    Trace $time $out_i
    Trace $time $out_q
    set options [Options [dict create -from [lindex $time 0] \
        -to [lindex $time end] -periods 8] $args]
    set from [dict get $options -from]
    set needed [dict get $options -periods]
    set level [expr {[Number $vdd VDD] / 2.0}]

    set result [dict create]
    foreach direction {rise fall} edge_name {rising falling} {
        set edges_i [crossings $time $out_i $level $direction $from \
            [dict get $options -to]]
        set edges_q [crossings $time $out_q $level $direction $from]
        set count [expr {max([llength $edges_i] - 1, 0)}]
        if {$count < $needed} {
            Fail PERIODS "OUT_I has $count periods of $edge_name edges,\
                $needed are needed" $count $needed
        }
        set period [expr {([lindex $edges_i end] - [lindex $edges_i 0]) / $count}]

        # Pair each OUT_I edge with the next OUT_Q edge
        set delays {}
        set next 0
        foreach edge $edges_i {
            while {$next < [llength $edges_q] && [lindex $edges_q $next] < $edge} {
                incr next
            }
            if {$next == [llength $edges_q]} {
                break
            }
            set delay [expr {[lindex $edges_q $next] - $edge}]
            if {$delay > 1.1 * $period} {
                Fail EDGE "OUT_Q misses a $edge_name edge after $edge s"
            }
            lappend delays $delay
        }
        if {[llength $delays] == 0} {
            Fail EDGE "OUT_Q has no $edge_name edge after OUT_I"
        }
        set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
        dict set result $direction [expr {($mean / $period - 0.25) * 360.0}]
    }
    return $result
}

proc measure::phase_error_deg {time out_i out_q vdd args} {
    set errors [phase_errors $time $out_i $out_q $vdd {*}$args]
    return [expr {max(abs([dict get $errors rise]), abs([dict get $errors fall]))}]
}

# Time average

proc measure::mean {time values from to} {
    Trace $time $values
    set from [Number $from "window start"]
    set to [Number $to "window end"]
    if {$to <= $from} {
        Fail WINDOW "window end $to is not after its start $from"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        Fail WINDOW "window $from to $to s leaves the record\
            [lindex $time 0] to [lindex $time end] s"
    }

    # Integrate the linear waveform
    set area 0.0
    set previous_time {}
    foreach t $time v $values {
        if {$previous_time ne {} && $t > $from && $previous_time < $to} {
            if {$t < $previous_time} {
                Fail ARGUMENT "time runs backwards at $t"
            }
            set slope [expr {($v - $previous_value) / ($t - $previous_time)}]
            set start [expr {max($from, $previous_time)}]
            set end [expr {min($to, $t)}]
            set value_start [expr {$previous_value + $slope * ($start - $previous_time)}]
            set value_end [expr {$previous_value + $slope * ($end - $previous_time)}]
            set area [expr {$area + 0.5 * ($value_start + $value_end) * ($end - $start)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return [expr {$area / ($to - $from)}]
}

# Tuning curve

proc measure::Sweep {sweep} {
    if {[llength $sweep] < 2} {
        Fail ARGUMENT "a sweep needs at least 2 points"
    }
    set points {}
    foreach point $sweep {
        if {[llength $point] != 2} {
            Fail ARGUMENT "sweep point \"$point\" is not a VCONT and\
                frequency pair"
        }
        lassign $point vcont frequency
        set vcont [Number $vcont VCONT]
        set frequency [Number $frequency frequency]
        if {[llength $points] && $vcont <= [lindex $points end 0]} {
            Fail ARGUMENT "sweep is not in rising VCONT order at $vcont V"
        }
        lappend points [list $vcont $frequency]
    }
    return $points
}

proc measure::kvco_segments {sweep args} {
    set options [Options {-low 350e6 -high 700e6} $args]
    set low [dict get $options -low]
    set high [dict get $options -high]
    set points [Sweep $sweep]

    # A segment that crosses a band edge keeps its slope when clipped, so
    # it is taken whole. One that only touches an edge has no part inside.
    set segments {}
    foreach left [lrange $points 0 end-1] right [lrange $points 1 end] {
        lassign $left v0 f0
        lassign $right v1 f1
        set bottom [expr {min($f0, $f1)}]
        set top [expr {max($f0, $f1)}]
        if {$top == $bottom} {
            set inside [expr {$bottom >= $low && $top <= $high}]
        } else {
            set inside [expr {min($top, $high) > max($bottom, $low)}]
        }
        if {$inside} {
            lappend segments [list $v0 $v1 [expr {abs($f1 - $f0) / ($v1 - $v0)}]]
        }
    }
    return $segments
}

proc measure::kvco_ratio {sweep args} {
    set segments [kvco_segments $sweep {*}$args]
    if {[llength $segments] < 2} {
        Fail SEGMENTS "[llength $segments] sweep segments lie in the band,\
            at least 2 are needed"
    }
    set slopes [lmap segment $segments {lindex $segment 2}]
    set smallest [tcl::mathfunc::min {*}$slopes]
    if {$smallest == 0} {
        Fail SEGMENTS "KVCO is zero on a segment in the band"
    }
    return [expr {[tcl::mathfunc::max {*}$slopes] / $smallest}]
}

proc measure::band_edges {sweep} {
    set points [Sweep $sweep]
    return [dict create f_top [lindex $points 0 1] f_bottom [lindex $points end 1]]
}

# Trim search

proc measure::counts {frequency} {
    variable window_per_count
    set frequency [Number $frequency frequency]
    if {$frequency < 0} {
        Fail ARGUMENT "frequency $frequency is negative"
    }
    set exact [expr {$frequency / $window_per_count}]
    set low [expr {int(floor($exact))}]
    set high [expr {int(ceil($exact))}]
    return [lsort -unique -integer [list $low $high]]
}

proc measure::too_fast {count} {
    variable count_high
    variable count_low
    return [expr {$count > $count_high || $count < $count_low}]
}

proc measure::Frequencies {frequencies} {
    if {[llength $frequencies] != 16} {
        Fail ARGUMENT "[llength $frequencies] code frequencies given, 16 are\
            needed"
    }
    # A code with no steady clock is given as none: its count is unknown.
    # A code that was not simulated is given as unmeasured.
    return [lmap frequency $frequencies {
        expr {$frequency in {none unmeasured} ? $frequency
            : [Number $frequency "code frequency"]}
    }]
}

# Codes that can follow the count at a trial code
proc measure::Decisions {frequencies trial bit} {
    set frequency [lindex $frequencies $trial]
    if {$frequency eq "unmeasured"} {
        Fail UNMEASURED "code $trial, which the search visits, was not simulated"
    }
    if {$frequency eq "none"} {
        # Either decision can follow an unknown count
        return [list [expr {$trial & ~(1 << $bit)}] $trial]
    }
    set decisions [lmap count [counts $frequency] {
        expr {[too_fast $count] ? $trial & ~(1 << $bit) : $trial}
    }]
    return [lsort -unique -integer $decisions]
}

# Follow every count a window phase can give, as a list of final code and
# the codes measured on the way, the check count's code last
proc measure::SearchPaths {frequencies code bit measured} {
    if {$bit < 0} {
        return [list [list $code [linsert $measured end $code]]]
    }
    set trial [expr {$code | (1 << $bit)}]
    set paths {}
    foreach next [Decisions $frequencies $trial $bit] {
        lappend paths {*}[SearchPaths $frequencies $next [expr {$bit - 1}] \
            [linsert $measured end $trial]]
    }
    return $paths
}

# Unmeasured codes that the search reaches through the measured ones
# A table whose every visited code is measured gives an empty list.
proc measure::next_codes {frequencies} {
    set frequencies [Frequencies $frequencies]
    set next [NextCodes $frequencies 8 3]
    return [lsort -unique -integer $next]
}

proc measure::NextCodes {frequencies code bit} {
    set trial [expr {$bit < 0 ? $code : $code | (1 << $bit)}]
    if {[lindex $frequencies $trial] eq "unmeasured"} {
        return $trial
    }
    if {$bit < 0} {
        return {}
    }
    set next {}
    foreach code [Decisions $frequencies $trial $bit] {
        lappend next {*}[NextCodes $frequencies $code [expr {$bit - 1}]]
    }
    return $next
}

proc measure::landing_codes {frequencies} {
    set frequencies [Frequencies $frequencies]
    set codes [lmap path [SearchPaths $frequencies 8 3 {}] {lindex $path 0}]
    return [lsort -unique -integer $codes]
}

proc measure::visited_max {frequencies} {
    set frequencies [Frequencies $frequencies]
    set highest 0.0
    foreach path [SearchPaths $frequencies 8 3 {}] {
        foreach code [lindex $path 1] {
            if {[lindex $frequencies $code] eq "unmeasured"} {
                Fail UNMEASURED "code $code, which the search visits, was not simulated"
            }
            if {[lindex $frequencies $code] eq "none"} {
                Fail UNKNOWN "code $code, which the search visits, has no steady clock"
            }
            set highest [expr {max($highest, [lindex $frequencies $code])}]
        }
    }
    return $highest
}

proc measure::error_pct {frequency} {
    variable target_frequency
    set frequency [Number $frequency frequency]
    return [expr {abs($frequency - $target_frequency) / $target_frequency * 100.0}]
}

proc measure::worst_code {frequencies codes} {
    set frequencies [Frequencies $frequencies]
    if {[llength $codes] == 0} {
        Fail ARGUMENT "no codes given"
    }
    set worst {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            Fail ARGUMENT "code $code is not between 0 and 15"
        }
        if {[lindex $frequencies $code] eq "unmeasured"} {
            Fail UNMEASURED "code $code, on which the search can land, was not simulated"
        }
        if {[lindex $frequencies $code] eq "none"} {
            Fail UNKNOWN "code $code, on which the search can land, has no steady clock"
        }
        set error [error_pct [lindex $frequencies $code]]
        if {$worst eq {} || $error > $largest} {
            set worst $code
            set largest $error
        }
    }
    return $worst
}

proc measure::worst_error_pct {frequencies codes} {
    set code [worst_code $frequencies $codes]
    return [error_pct [lindex $frequencies $code]]
}

package provide measure 1.0

# Codes the search visits, whichever way each count reads
proc measure::visited_codes {frequencies} {
    set frequencies [Frequencies $frequencies]
    set visited {}
    foreach path [SearchPaths $frequencies 8 3 {}] {
        foreach code [lindex $path 1] {
            if {$code ni $visited} {
                lappend visited $code
            }
        }
    }
    return [lsort -integer $visited]
}

# Largest step between neighbouring codes, in percent of the lower code's frequency
# Pairs with a code that has no clock or was not simulated are passed over.
proc measure::max_step_pct {frequencies} {
    set frequencies [Frequencies $frequencies]
    set largest {}
    for {set code 0} {$code < 15} {incr code} {
        set low [lindex $frequencies $code]
        set high [lindex $frequencies $code+1]
        if {$low in {none unmeasured} || $high in {none unmeasured}} {
            continue
        }
        set step [expr {abs($high / $low - 1.0) * 100.0}]
        if {$largest eq {} || $step > $largest} {
            set largest $step
        }
    }
    if {$largest eq {}} {
        Fail UNKNOWN "no two neighbouring codes both have a measured steady clock"
    }
    return $largest
}
