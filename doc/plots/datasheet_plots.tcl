#!/usr/bin/env tclsh
# Cavot datasheet plots

package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl model.tcl]

proc stop {message} {
    puts stderr "datasheet_plots: $message"
    exit 1
}

if {$argc != 2} {
    stop "usage: tclsh doc/plots/datasheet_plots.tcl SIGNOFF_RUN_FOLDER RUN_NAME"
}
lassign $argv run label
set out [file join $root doc plots]
set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}

# Take the corners and their supplies from the locked limits file
set limits [file join $root signoff cavot.limits.toml]
if {[catch {open $limits} handle]} {
    stop "cannot read $limits: $handle"
}
set text [read $handle]
close $handle
set corners {}
set vdds {}
foreach block [lrange [split [string map {"\[\[" \x01} $text] \x01] 1 end] {
    if {[string match "corner\]\]*" $block]} {
        if {![regexp {name\s*=\s*"([^"]+)"} $block -> name] || ![regexp "vdd\\s*=\\s*($number)" $block -> vdd]} {
            stop "a corner of $limits has no name or no vdd"
        }
        lappend corners $name
        dict set vdds $name $vdd
    }
}
if {[llength $corners] == 0} {
    stop "$limits names no corner"
}

# Read a bench's log at one corner or sample
proc log_lines {bench corner} {
    global run
    set file [file join $run spec $bench $corner command.log]
    if {[catch {open $file} handle]} {
        stop "cannot read $file: $handle"
    }
    set lines [split [read $handle] \n]
    close $handle
    return $lines
}

proc figure {lines name} {
    global number
    set found [lsearch -all -inline -regexp $lines "^$name = $number\$"]
    if {[llength $found] != 1} {
        stop "[llength $found] lines '$name = number' where one is needed"
    }
    return [lindex [split [lindex $found 0] =] 1]
}

# The model's fitted parameters at one corner, from its bench's figures
proc model_params {corner} {
    set lines [log_lines model $corner]
    return [lmap name [model::parameter_names] {figure $lines $name}]
}

# Draw one PNG and check what was written
proc gnuplot {png terminal script} {
    if {[catch {exec gnuplot << "set terminal $terminal\nset output '$png'\nset termoption noenhanced\n$script"} message]} {
        stop "gnuplot failed: $message"
    }
    check_size $png
}

proc check_size {png} {
    if {![file exists $png]} {
        stop "$png was not written"
    }
    if {[file size $png] > 150000} {
        stop "$png is [file size $png] bytes, over 150 kB"
    }
    puts "wrote $png ([file size $png] bytes)"
}

# Frequency against VCONT, every code, each corner: the model, its fit points and the circuit
set blocks {}
set plots {}
set panel 0
foreach corner $corners {
    set lines [log_lines model $corner]
    set params [model_params $corner]
    set vdd [dict get $vdds $corner]
    set curves ""
    for {set code 0} {$code < 16} {incr code} {
        for {set step 0} {$step <= 40} {incr step} {
            set vcont [expr {0.2 + 0.02 * $step}]
            append curves "$vcont [expr {[model::frequency $params $vcont $code $vdd] / 1e6}] $code\n"
        }
        append curves "\n"
    }
    set fitted ""
    set circuit ""
    foreach line $lines {
        if {[regexp "code (\[0-9\]+), VCONT ($number): ($number) MHz\$" $line -> code vcont f]} {
            append fitted "$vcont $f $code\n"
        } elseif {[regexp "code (\[0-9\]+): circuit ($number) MHz, model" $line -> code f]} {
            append circuit "0.6 $f $code\n"
        }
    }
    if {$fitted eq "" || $circuit eq ""} {
        stop "the model log at $corner holds no fit points or no circuit frequencies"
    }
    append blocks "\$curves$panel << EOD\n${curves}EOD\n\$fitted$panel << EOD\n${fitted}EOD\n\$circuit$panel << EOD\n${circuit}EOD\n"
    set key [expr {$panel == 0 ? "set key top right font ',8'" : "unset key"}]
    append plots "set title '$corner'\n$key\nplot \$curves$panel using 1:2:3 with lines lc palette lw 1 title 'model', \$fitted$panel using 1:2:3 with points pt 7 ps 0.5 lc palette title 'ring block fit points', \$circuit$panel using 1:2:3 with points pt 6 ps 0.9 lc palette title 'whole circuit'\n"
    incr panel
}
set png [file join $out model_curves.png]
gnuplot $png "png size 900,580 font 'sans,8'" "$blocks
set multiplot layout 2,3 title \"Cavot frequency of OUT_I against VCONT, codes 0 to 15 from blue to red, extracted ring\\n$label\"
set xrange \[0.2:1.0\]
set yrange \[0:1400\]
set xlabel 'VCONT (V)'
set ylabel 'f (MHz)'
set grid
set cbrange \[0:15\]
set palette defined (0 '#1f4e9c', 5 '#2a9d5c', 10 '#d08a1a', 15 '#c0392b')
unset colorbox
set arrow from 0.2,350 to 1.0,350 nohead dt 2 lc rgb 'gray40'
set arrow from 0.2,700 to 1.0,700 nohead dt 2 lc rgb 'gray40'
$plots
unset multiplot
"

# Model figures of the band rows at each corner's landing codes, the worst of them
# The landing codes are those the tuning bench found; the model's band edges, KVCO ratio and
# error at 0.6 V are read from its law at the same 50 mV steps as the tuning sweep.
set table "# Model figures at the landing codes, from the fitted parameters of the model bench\n"
append table "# Written by doc/plots/datasheet_plots.tcl from $label\n"
append table "corner landing f_top_mhz f_bottom_mhz kvco_ratio error_pct freq_error_pct\n"
foreach corner $corners {
    set params [model_params $corner]
    set vdd [dict get $vdds $corner]
    set landing ""
    foreach line [log_lines tuning $corner] {
        regexp {landing codes: ([0-9 ]+)$} $line -> landing
    }
    if {[string trim $landing] eq ""} {
        stop "the tuning log at $corner names no landing code"
    }
    set top inf
    set bottom 0.0
    set ratio 0.0
    set error 0.0
    foreach code $landing {
        set sweep {}
        for {set step 0} {$step <= 16} {incr step} {
            set vcont [expr {0.2 + 0.05 * $step}]
            lappend sweep [list $vcont [model::frequency $params $vcont $code $vdd]]
        }
        set top [expr {min($top, [lindex $sweep 0 1])}]
        set bottom [expr {max($bottom, [lindex $sweep end 1])}]
        set ratio [expr {max($ratio, [measure::kvco_ratio $sweep])}]
        set error [expr {max($error, abs([model::frequency $params 0.6 $code $vdd] / 500e6 - 1.0) * 100.0)}]
    }
    append table [format "%s %s %.1f %.1f %.2f %.2f %.2f\n" $corner [join [lmap code $landing {format %04b $code}] ,] \
        [expr {$top / 1e6}] [expr {$bottom / 1e6}] $ratio $error [figure [log_lines model $corner] freq_error_pct]]
}
set text [file join $out model_figures.txt]
set handle [open $text w]
puts -nonewline $handle $table
close $handle
puts -nonewline $table
puts "wrote $text"

# KVCO across the band at each landing code, from the tuning bench's sweeps
set blocks ""
set plots {}
foreach corner $corners {
    set points {}
    foreach line [log_lines tuning $corner] {
        if {[regexp "code (\[0-9\]+), VCONT ($number): ($number) MHz" $line -> code vcont f]} {
            dict lappend points $code [list $vcont $f]
        }
    }
    if {[dict size $points] == 0} {
        stop "the tuning log at $corner holds no sweep points"
    }
    dict for {code sweep} $points {
        set data ""
        foreach a [lrange $sweep 0 end-1] b [lrange $sweep 1 end] {
            lassign $a v1 f1
            lassign $b v2 f2
            append data "[expr {($f1 + $f2) / 2.0}] [expr {-($f2 - $f1) / ($v2 - $v1)}]\n"
        }
        set name "k_${corner}_$code"
        append blocks "\$$name << EOD\n${data}EOD\n"
        lappend plots "\$$name using 1:2 with linespoints pt 7 ps 0.6 title '$corner, code [format %04b $code]'"
    }
}
set png [file join $out kvco.png]
gnuplot $png "pngcairo size 800,520 font 'sans,10'" "$blocks
set title \"Cavot KVCO against frequency at each landing code, 50 mV steps, extracted ring\\n$label\"
set xlabel 'f of OUT_I (MHz)'
set ylabel 'KVCO (MHz/V)'
set xrange \[150:1000\]
set yrange \[0:*\]
set grid
set key outside right top font ',8'
set arrow from 350, graph 0 to 350, graph 1 nohead dt 2 lc rgb 'gray40'
set arrow from 700, graph 0 to 700, graph 1 nohead dt 2 lc rgb 'gray40'
plot [join $plots {, }]
"

# Trimmed frequency and the untrimmed one at each corner
set data ""
set index 0
foreach corner $corners {
    set lines [log_lines search $corner]
    set untrimmed [expr {500.0 * (1.0 + [figure $lines untrimmed_pct] / 100.0)}]
    set trimmed ""
    foreach line $lines {
        regexp "after DONE ($number) MHz" $line -> trimmed
    }
    if {$trimmed eq ""} {
        stop "the search log at $corner has no frequency after DONE"
    }
    append data "$index $corner $untrimmed $trimmed [format %04b [expr {int([figure $lines code])}]]\n"
    incr index
}
set png [file join $out trim.png]
gnuplot $png "pngcairo size 700,460 font 'sans,10'" "\$data << EOD
${data}EOD
set title \"Cavot frequency at VCONT 0.6 V before and after the search, extracted ring\\n$label\"
set ylabel 'f of OUT_I (MHz)'
set xrange \[-0.5:4.5\]
set yrange \[0:1000\]
set grid y
set key top right
set object 1 rect from -0.5,460 to 4.5,540 fc rgb '#d8ecd8' fs solid 0.6 noborder behind
plot \$data using 1:3:xtic(2) with points pt 5 ps 1.4 lc rgb '#c0392b' title 'untrimmed, code 1000', \
     \$data using 1:4 with points pt 7 ps 1.4 lc rgb '#1f4e9c' title 'after DONE (band: 500 MHz +-8 %)', \
     \$data using 1:4:(stringcolumn(5)) with labels offset 0,-1.2 notitle
"

# Quadrature error of each seed
set data ""
for {set sample 1} {$sample <= 30} {incr sample} {
    set lines [log_lines quadrature tt_sample_$sample]
    append data "$sample [figure $lines phase_rise_deg] [figure $lines phase_fall_deg]\n"
}
set png [file join $out quadrature.png]
gnuplot $png "pngcairo size 700,440 font 'sans,10'" "\$data << EOD
${data}EOD
set title \"Cavot OUT_I to OUT_Q phase error over 30 mismatch seeds, 500 MHz, tt, extracted ring\\n$label\"
set xlabel 'seed'
set ylabel 'error from 90 degrees (deg)'
set xrange \[0:31\]
set yrange \[-5:6\]
set grid
set key top center horizontal
set arrow from 0,4 to 31,4 nohead dt 2 lc rgb 'gray40'
set arrow from 0,-4 to 31,-4 nohead dt 2 lc rgb 'gray40'
plot \$data using 1:2 with points pt 7 lc rgb '#1f4e9c' title 'rising edges', \
     \$data using 1:3 with points pt 5 lc rgb '#c0392b' title 'falling edges'
"
