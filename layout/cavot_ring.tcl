# Cavot ring layout

# Device sizes, one line a device: name, generator, total w, l, nf (um)
set sizes {
    XINP   nfet_01v8_lvt  40    0.15  8
    XINN   nfet_01v8_lvt  40    0.15  8
    XTC    nfet_01v8      12.6  0.15  6
    XTS    nfet_01v8      12.6  0.5   6
    XENN   nfet_01v8_lvt  1     0.15  1
    XENP   pfet_01v8_lvt  1     0.35  1
    XOFF   nfet_01v8      0.42  0.15  1
    XINVP  pfet_01v8      0.84  0.15  1
    XINVN  nfet_01v8      0.42  0.15  1
    XCCP   pfet_01v8      0.42  0.5   1
    XCCN   pfet_01v8      0.42  0.5   1
    XFLP   pfet_01v8_lvt  3     0.5   1
    XFLN   pfet_01v8_lvt  3     0.5   1
    XDIP   pfet_01v8_lvt  4     0.35  1
    XDIN   pfet_01v8_lvt  4     0.35  1
    XLBP   pfet_01v8_lvt  1.8   0.35  4
    XL0P   pfet_01v8_lvt  0.45  0.35  1
    XL1P   pfet_01v8_lvt  0.9   0.35  2
    XL2P   pfet_01v8_lvt  1.8   0.35  4
    XL3P   pfet_01v8_lvt  3.6   0.35  8
    XLBN   pfet_01v8_lvt  1.8   0.35  4
    XL0N   pfet_01v8_lvt  0.45  0.35  1
    XL1N   pfet_01v8_lvt  0.9   0.35  2
    XL2N   pfet_01v8_lvt  1.8   0.35  4
    XL3N   pfet_01v8_lvt  3.6   0.35  8
    XCAPP  nfet_01v8      5     1.8   2
    XCAPN  nfet_01v8      5     1.8   2
    XSTART nfet_01v8      0.42  0.15  1
    XDUM   nfet_01v8      0.42  0.15  1
    XENBP  pfet_01v8      0.84  0.15  1
    XENBN  nfet_01v8      0.42  0.15  1
}
foreach {name generator w l nf} $sizes {
    set size($name) [list $generator $w $l $nf]
}

# Stage buses that run the full width and join the neighbouring cells
set shared {A,VSS A,VSS:2 A,VSS:3 A,VDD A,VDD:2 A,EN A,NBIAS A,NCAS
            B,VSS B,VDD B,VDD:2 B,EN B,NBIAS B,PBIAS
            C,VCONT C,G0 C,G1 C,G2 C,G3 C,VSS C,VSS:2 C,VSS:3}

# Spacing between separate devices, bus pitch and bus width
set gap 2.0
set pitch 0.8
set buswidth 0.4
set outp_trim 6.5

file mkdir build/layout
cd build/layout

# Drawing primitives, in um on the 5 nm grid
proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc pad {layer x y width height} {
    paint_box $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Wire of a given width along one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        paint_box $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        paint_box $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

# Vias with their metal enclosures; dir says which way the wider enclosure points
proc via1 {x y {dir v}} {
    if {$dir eq "v"} { set w 0.26; set h 0.32 } else { set w 0.32; set h 0.26 }
    pad metal1 $x $y $w $h
    pad metal2 $x $y 0.26 0.32
    pad via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.28 0.40
    pad metal3 $x $y 0.40 0.40
    pad via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.50 0.50
    pad metal4 $x $y 0.40 0.40
    pad via3 $x $y 0.32 0.32
}

proc mcon {x y} {
    pad metal1 $x $y 0.23 0.29
    pad mcon $x $y 0.17 0.17
}

# Geometry of a generated device, read back from the cell Magic wrote
proc read_device {def ox oy} {
    writeall force $def
    set strips {}
    set gates {}
    set section ""
    set fp [open $def.mag r]
    while {[gets $fp line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> section]} { continue }
        if {[regexp {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            set fixed [list $a $b $c $d]
        }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        set r [list [expr {$ox + $x1 * 0.005}] [expr {$oy + $y1 * 0.005}] \
                   [expr {$ox + $x2 * 0.005}] [expr {$oy + $y2 * 0.005}]]
        switch -- $section {
            ndiffc - pdiffc { lappend strips $r }
            polycont { lappend gates $r }
        }
    }
    close $fp
    return [dict create fixed $fixed strips [lsort -real -index 0 $strips] \
                gates [lsort -real -index 0 $gates]]
}

# Place one generator cell with its fixed box's lower left corner at x y
proc generate {instance generator x y params} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$generator $instance {*}$params
    select cell $instance
    set def [instance list celldef]
    select clear
    set fixed [dict get [read_device $def 0 0] fixed]
    set ox [expr {$x - [lindex $fixed 0] * 0.005}]
    set oy [expr {$y - [lindex $fixed 1] * 0.005}]
    set geometry [read_device $def $ox $oy]
    dict set geometry left $x
    dict set geometry bottom_ring $y
    dict set geometry right [expr {$ox + [lindex $fixed 2] * 0.005}]
    dict set geometry top_ring [expr {$oy + [lindex $fixed 3] * 0.005}]
    return $geometry
}

# Device record: strips as {x bottom top parity}, gates as x, gate y, ring rows
proc add_unit {name instance geometry} {
    global device
    lappend device($name,cells) $instance
    set index 0
    foreach s [dict get $geometry strips] {
        lassign $s x1 y1 x2 y2
        set parity [expr {$index % 2 ? "odd" : "even"}]
        lappend device($name,strips) [list [expr {($x1 + $x2) / 2.0}] \
            [expr {$y1 - 0.06}] [expr {$y2 + 0.06}] $parity]
        incr index
    }
    foreach g [dict get $geometry gates] {
        lassign $g x1 y1 x2 y2
        lappend device($name,gates) [list $x1 $x2 [expr {($y1 + $y2) / 2.0}]]
    }
    set device($name,ringb) [dict get $geometry bottom_ring]
    set device($name,ringt) [dict get $geometry top_ring]
    if {![info exists device($name,left)]} { set device($name,left) [dict get $geometry left] }
    set device($name,right) [dict get $geometry right]
}

# Place a table device at x y (lower left of its ring); returns the right ring edge.
# A device whose fingers would take gate contacts below the channel is drawn
# as single-finger units side by side instead. With single set, one finger is drawn.
proc place {name x y {entry ""} {single 0}} {
    global size device
    if {$entry eq ""} { set entry $name }
    lassign $size($entry) generator w l nf
    set finger [expr {double($w) / $nf}]
    if {$single} { set nf 1 }
    array unset device $name,*
    set params [list w $finger l $l nf $nf topc 1 botc 0 guard 1]
    set geometry [generate $name $generator $x $y $params]
    set split 0
    set diffmid [expr {([lindex [dict get $geometry strips] 0 1] + [lindex [dict get $geometry strips] 0 3]) / 2.0}]
    foreach g [dict get $geometry gates] {
        if {[lindex $g 1] < $diffmid} { set split 1 }
    }
    if {!$split} {
        add_unit $name $name $geometry
        return $device($name,right)
    }
    select cell $name
    delete
    select clear
    set params [list w $finger l $l nf 1 topc 1 botc 0 guard 1]
    for {set i 0} {$i < $nf} {incr i} {
        set geometry [generate ${name}_$i $generator $x $y $params]
        add_unit $name ${name}_$i $geometry
        set x [dict get $geometry right]
    }
    return $x
}

# Buses: horizontal metal3 lines of a channel, by net, "-" leaving a track free;
# every via onto one widens its span
proc channel {ch y0 nets} {
    global bus span pitch
    set i 0
    foreach net $nets {
        if {$net ne "-"} {
            set bus($ch,$net) [expr {$y0 + $i * $pitch}]
            set span($ch,$net) {}
        }
        incr i
    }
    return [expr {$y0 + ($i - 1) * $pitch}]
}

proc on_bus {ch net x} {
    global span
    lappend span($ch,$net) $x
}

# Lengthen the shorter bus of a differential pair towards the other one,
# so that both sides of a stage carry the same wire capacitance
proc balance {keyp keyn} {
    global span
    set lengths {}
    foreach key [list $keyp $keyn] {
        lappend lengths [expr {[tcl::mathfunc::max {*}$span($key)] - [tcl::mathfunc::min {*}$span($key)]}]
    }
    lassign $lengths lp ln
    if {$lp < $ln} { set short $keyp; set long $keyn } else { set short $keyn; set long $keyp }
    set extra [expr {abs($lp - $ln)}]
    set lo [tcl::mathfunc::min {*}$span($short)]
    set hi [tcl::mathfunc::max {*}$span($short)]
    if {[tcl::mathfunc::max {*}$span($long)] > $hi} {
        lappend span($short) [expr {$hi + $extra}]
    } else {
        lappend span($short) [expr {$lo - $extra}]
    }
}

proc draw_buses {ch} {
    global bus span buswidth
    foreach key [array names bus $ch,*] {
        set xs $span($key)
        if {[llength $xs] < 2} { error "bus $key has fewer than two connections" }
        wire metal3 $buswidth [tcl::mathfunc::min {*}$xs] $bus($key) \
            [tcl::mathfunc::max {*}$xs] $bus($key)
    }
}

# Metal2 riser from a point to its bus, with the via onto the bus
proc drop {x y ch net} {
    global bus
    wire metal2 0.3 $x $y $x $bus($ch,$net)
    via2 $x $bus($ch,$net)
    on_bus $ch $net $x
}

# Metal4 line through several buses, with a via onto each
proc metal4_line {x y1 y2 points} {
    global bus
    wire metal4 0.4 $x $y1 $x $y2
    foreach point $points {
        lassign [split $point ,] ch net
        via3 $x $bus($ch,$net)
        on_bus $ch $net $x
    }
}

# Shift a placed device and its record
proc move_device {name dx dy} {
    global device
    foreach cell $device($name,cells) {
        select cell $cell
        if {$dx != 0} { move e [grid $dx]um }
        if {$dy != 0} { move n [grid $dy]um }
        select clear
    }
    set strips {}
    foreach s $device($name,strips) {
        lassign $s x bottom top parity
        lappend strips [list [expr {$x + $dx}] [expr {$bottom + $dy}] [expr {$top + $dy}] $parity]
    }
    set device($name,strips) $strips
    set gates {}
    foreach g $device($name,gates) {
        lassign $g x1 x2 y
        lappend gates [list [expr {$x1 + $dx}] [expr {$x2 + $dx}] [expr {$y + $dy}]]
    }
    set device($name,gates) $gates
    foreach key {left right} { set device($name,$key) [expr {$device($name,$key) + $dx}] }
    foreach key {ringb ringt} { set device($name,$key) [expr {$device($name,$key) + $dy}] }
}

proc strips_of {names parity} {
    global device
    set found {}
    foreach name $names {
        foreach s $device($name,strips) {
            if {[lindex $s 3] eq $parity} { lappend found $s }
        }
    }
    return $found
}

# Gate: metal1 bar over the contacts, metal2 up to the bus
proc gate_pin {name ch net} {
    global device
    set gates $device($name,gates)
    set gy [lindex $gates 0 2]
    paint_box metal1 [expr {[lindex $gates 0 0] - 0.06}] [expr {$gy - 0.115}] \
        [expr {[lindex $gates end 1] + 0.06}] [expr {$gy + 0.115}]
    set gx [expr {([lindex $gates 0 0] + [lindex $gates 0 1]) / 2.0}]
    via1 $gx $gy h
    drop $gx $gy $ch $net
}

# Odd strips: vias at height y, metal2 bar out to x, then up to the bus
proc odd_pin {names y x ch net} {
    set xs {}
    foreach s [strips_of $names odd] {
        via1 [lindex $s 0] $y v
        lappend xs [lindex $s 0]
    }
    lappend xs $x
    wire metal2 0.32 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    if {$ch ne ""} { drop $x $y $ch $net }
}

# Even strips: down across the bottom ring to a metal1 bar, optionally out to x and up
proc even_pin {names x ch net {tie 0}} {
    global device
    set name [lindex $names 0]
    set y [expr {$device($name,ringb) - 0.5}]
    set xs {}
    foreach s [strips_of $names even] {
        lassign $s sx bottom
        paint_box metal1 [expr {$sx - 0.115}] [expr {$y - 0.15}] [expr {$sx + 0.115}] $bottom
        if {$tie} { mcon $sx $device($name,ringb) }
        lappend xs $sx
    }
    if {$x ne ""} { lappend xs $x }
    wire metal1 0.3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
    if {$ch ne ""} {
        via1 $x $y v
        pad metal1 $x $y 0.32 0.32
        drop $x $y $ch $net
    }
    return $y
}

# Dummy: the strips of the given parities and the gate tied to its own ring
proc tie_off {name {parities {even odd}}} {
    global device
    foreach s $device($name,strips) {
        lassign $s sx bottom top parity
        if {$parity ni $parities} { continue }
        paint_box metal1 [expr {$sx - 0.115}] [expr {$device($name,ringb) - 0.145}] \
            [expr {$sx + 0.115}] $bottom
        mcon $sx $device($name,ringb)
    }
    foreach g $device($name,gates) {
        lassign $g x1 x2 gy
        set gx [expr {($x1 + $x2) / 2.0}]
        paint_box metal1 [expr {$gx - 0.115}] [expr {$gy - 0.115}] \
            [expr {$gx + 0.115}] [expr {$device($name,ringt) + 0.145}]
        mcon $gx $device($name,ringt)
    }
}

# Strips tied to their own ring, gate left free
proc tie_strips {name} {
    global device
    foreach s $device($name,strips) {
        lassign $s sx bottom
        paint_box metal1 [expr {$sx - 0.115}] [expr {$device($name,ringb) - 0.145}] \
            [expr {$sx + 0.115}] $bottom
        mcon $sx $device($name,ringb)
    }
}

# Body tie from the top ring up to a bus, where no strip carries the body
proc body_pin {name x ch net} {
    global device
    set y $device($name,ringt)
    mcon $x $y
    via1 $x $y v
    drop $x $y $ch $net
}

proc mid {name} {
    global device
    set s [lindex $device($name,strips) 0]
    return [expr {([lindex $s 1] + [lindex $s 2]) / 2.0}]
}


# Devices side by side; equal fingers abut and share their ring, others
# keep their own rings 0.6 um apart, since the tap contacts of two rings
# of different height collide (licon.2), and the nwell is bridged.
proc place_row {names x y} {
    global size device
    set last ""
    foreach name $names {
        lassign $size($name) generator w l nf
        set finger [expr {double($w) / $nf}]
        if {$last ne "" && abs($finger - $last) > 1e-6} {
            set x [expr {$x + 0.6}]
        }
        set x [place $name $x $y]
        if {$last ne "" && abs($finger - $last) > 1e-6 && [string match pfet* $generator]} {
            lappend ::bridges [list $previous $name]
        }
        set last $finger
        set previous $name
    }
    return $x
}

# Nwell between two spaced devices of one row, once they are in place
proc bridge_wells {} {
    global device
    foreach pair $::bridges {
        lassign $pair previous name
        set top [expr {min($device($name,ringt), $device($previous,ringt)) + 0.265}]
        paint_box nwell $device($previous,right) [expr {$device($name,ringb) - 0.265}] \
            $device($name,left) $top
    }
}

proc row_top {names} {
    global device
    set top 0
    foreach name $names { set top [expr {max($top, $device($name,ringt))}] }
    return $top
}

# One delay cell, with its start device and dummy, as cavot_ring_stage
proc draw_stage {} {
    global device bus span gap pitch size
    load cavot_ring_stage -silent
    box 0 0 0 0

    # metal4 columns at the left edge, each input between two VSS columns
    global xinp xinn
    set xshield {1.0 2.6 4.2}
    set xinp 1.8
    set xinn 3.4
    set xrow 6.5

    # loads, each half's base and segments abutted as one row
    set loadp {XLBP XL0P XL1P XL2P XL3P}
    set loadn {XL3N XL2N XL1N XL0N XLBN}
    set ::bridges {}
    set x [place_row $loadp $xrow 0]
    set xmid [expr {$x + 1.4}]
    set x [place_row $loadn [expr {$x + 2.8}] 0]

    # NMOS row: start device, input pair, start dummy, tail, then the switches
    # The start device and its dummy sit at the ends of the pair, which keeps
    # the output buses of channel A as short as the pair is wide.
    set ya 1.0
    set x [expr {[place XSTP $xrow $ya XSTART] + $gap}]

    # input pair ABBA with end dummies
    set x [place XDUML $x $ya XINP 1]
    set pair_a {}
    set pair_b {}
    lassign $size(XINP) generator w l nf
    for {set i 0} {$i < $nf} {incr i 2} {
        set j [expr {$i + 1}]
        set x [place XINP_$i $x $ya XINP 1]
        set x [place XINN_$i $x $ya XINN 1]
        set x [place XINN_$j $x $ya XINN 1]
        set x [place XINP_$j $x $ya XINP 1]
        lappend pair_a XINP_$i XINP_$j
        lappend pair_b XINN_$i XINN_$j
    }
    set x [place XDUMR $x $ya XINP 1]
    place XSTN [expr {$x + $gap}] $ya XDUM
    set pair [concat XDUML $pair_a $pair_b XDUMR]

    # centre the pair under the gap between the load halves
    set dx [expr {$xmid - ($device(XDUML,left) + $device(XDUMR,right)) / 2.0}]
    if {$dx >= 0} {
        foreach name [concat XSTP $pair XSTN] { move_device $name $dx 0 }
    } else {
        foreach name [concat $loadp $loadn] { move_device $name [expr {-$dx}] 0 }
        set xmid [expr {$xmid - $dx}]
    }
    set xoutp [expr {$device(XDUML,left) - 0.5}]
    set xoutn [expr {$device(XDUMR,right) + 0.5}]
    set x [expr {$device(XSTN,right) + $gap}]
    set x [expr {[place XTC $x $ya] + $gap}]
    set x [expr {[place XTS $x $ya] + $gap}]
    foreach name {XINVN XOFF XENN} {
        set x [expr {[place $name $x $ya] + $gap}]
    }
    set row_a [concat XSTP XSTN XINVN XOFF XENN $pair XTC XTS]

    # channel A
    set ya_bus [expr {[row_top $row_a] + 1.2}]
    # Every input and output bus runs between two supply tracks (VSS:2 is a
    # second VSS track), so that both sides of a stage see the same wire
    # capacitance.
    set end_a [channel A $ya_bus {VSS INP VDD INN VSS:2 OUTP VDD:2 OUTN VSS:3
                                  EN ENB NGATE NBIAS NCAS TMID SGP}]

    # NMOS row wiring
    foreach name {XSTP XINVN XOFF} gate {SGP EN ENB} drain {OUTP ENB NGATE} {
        gate_pin $name A $gate
        even_pin $name [expr {$device($name,left) - 0.5}] A VSS 1
        odd_pin $name [mid $name] [expr {$device($name,right) + 0.5}] A $drain
    }

    # start dummy: source through its ring and gate, because the tail bar runs beneath it
    tie_off XSTN even
    gate_pin XSTN A VSS
    odd_pin XSTN [mid XSTN] [expr {$device(XSTN,right) + 0.5}] A OUTN
    gate_pin XENN A EN
    even_pin XENN [expr {$device(XENN,left) - 0.5}] A NGATE
    odd_pin XENN [mid XENN] [expr {$device(XENN,right) + 0.5}] A NBIAS
    tie_off XDUML
    tie_off XDUMR
    foreach name $pair_a { gate_pin $name A INP }
    foreach name $pair_b { gate_pin $name A INN }
    set ymid [mid [lindex $pair_a 0]]
    odd_pin $pair_a [expr {$ymid + 0.8}] $xoutn A OUTN
    odd_pin $pair_b [expr {$ymid - 0.8}] $xoutp A OUTP
    even_pin [concat $pair_a $pair_b XTC] "" "" ""
    gate_pin XTC A NCAS
    odd_pin XTC [mid XTC] [expr {$device(XTC,right) + 0.5}] A TMID
    gate_pin XTS A NGATE
    even_pin XTS [expr {$device(XTS,left) - 0.5}] A VSS 1
    odd_pin XTS [mid XTS] [expr {$device(XTS,right) + 0.5}] A TMID

    # PMOS row
    set yb [expr {$end_a + 1.8}]
    set x [expr {$xoutp + 4.3}]
    foreach name {XFLP XDIP XCCP} {
        set x [expr {[place $name $x $yb] + $gap}]
    }
    set x [expr {max($x, $xmid + 1.0)}]
    foreach name {XCCN XDIN XFLN} {
        set x [expr {[place $name $x $yb] + $gap}]
    }

    # enable inverter and switch right of the OUTN line
    # ENB and NGATE are high impedance nodes, so their risers and buses stay
    # clear of both output lines. Under a fF from OUTP alone into NGATE moves
    # the skew at ss_cold by several ps, where 8 fF more on one output moves
    # it by less than 0.5 ps. XENP also keeps clear of the VDD drop of the
    # OUTN loads.
    set x [place XINVP [expr {max($x, $xoutn + 1.8)}] $yb]
    place XENP [expr {max($x + $gap, $device(XLBN,right) + 2.0)}] $yb
    set xenb [expr {$device(XENP,right) + 1.0}]
    set xngate [expr {$xenb + $pitch}]
    set row_b {XINVP XENP XFLP XDIP XCCP XCCN XDIN XFLN}
    set yb_bus [expr {[row_top $row_b] + 1.2}]
    set end_b [channel B $yb_bus {VDD OUTP VSS OUTN VDD:2 EN ENB NGATE NBIAS PBIAS}]

    foreach name {XINVP XFLP XDIP XCCP XCCN XDIN XFLN} gate {EN PBIAS OUTP OUTN OUTP OUTN PBIAS} \
            drain {ENB OUTP OUTP OUTP OUTN OUTN OUTN} {
        gate_pin $name B $gate
        even_pin $name [expr {$device($name,left) - 0.5}] B VDD 1
        odd_pin $name [mid $name] [expr {$device($name,right) + 0.5}] B $drain
    }
    gate_pin XENP B ENB
    even_pin XENP [expr {$device(XENP,left) - 0.5}] B NGATE
    odd_pin XENP [mid XENP] [expr {$device(XENP,right) + 0.5}] B NBIAS
    body_pin XENP [expr {$device(XENP,left) + 0.3}] B VDD

    # loads moved up above channel B
    set yc [expr {$end_b + 2.0}]
    foreach name [concat $loadp $loadn] { move_device $name 0 $yc }
    bridge_wells
    set xright [expr {$device(XLBN,right) + 0.8}]

    # MOS capacitors beside the loads, clear of their nwell
    set x [expr {[place XCAPN [expr {$xright + 1.5}] $device(XLBN,ringb)] + 1.0}]
    place XCAPP $x $device(XLBN,ringb)
    set row_c [concat $loadp $loadn XCAPN XCAPP]
    set yc_bus [expr {[row_top $row_c] + 1.2}]
    # Each output bus runs between two VSS tracks, away from G3, which all four stages share.
    set end_c [channel C $yc_bus {VCONT G0 G1 G2 G3 VSS OUTP VSS:2 OUTN VSS:3}]
    foreach name {XCAPP XCAPN} gate {OUTP OUTN} {
        tie_strips $name
        gate_pin $name C $gate
        body_pin $name [expr {$device($name,left) + 0.3}] C VSS
    }
    foreach p $loadp n [lreverse $loadn] gate {VCONT G0 G1 G2 G3} {
        gate_pin $p C $gate
        gate_pin $n C $gate
    }
    set xleft [expr {$device(XLBP,left) - 0.8}]
    even_pin $loadp $xleft B VDD 1
    even_pin $loadn $xright B VDD 1
    set yload 1e9
    foreach s [strips_of [concat $loadp $loadn] odd] {
        set yload [expr {min($yload, ([lindex $s 1] + [lindex $s 2]) / 2.0)}]
    }
    odd_pin $loadp $yload $xoutp "" ""
    odd_pin $loadn $yload $xoutn "" ""
    foreach x [list $xoutp $xoutn] {
        via2 $x $yload
        via3 $x $yload
    }

    set width [expr {max($device(XCAPP,right) + 1.0, $device(XENN,right)) + 3.0}]
    set height [expr {$end_c + 1.2}]

    # metal4 lines
    metal4_line $xoutp $bus(A,OUTP) $bus(C,OUTP) {A,OUTP B,OUTP C,OUTP}
    metal4_line $xoutn $bus(A,OUTN) $bus(C,OUTN) {A,OUTN B,OUTN C,OUTN}
    metal4_line $xinp $bus(A,INP) $height {A,INP}
    metal4_line $xinn $bus(A,INN) $height {A,INN}
    foreach x $xshield { metal4_line $x $bus(A,VSS) $height {A,VSS} }
    metal4_line $xenb $bus(A,ENB) $bus(B,ENB) {A,ENB B,ENB}
    metal4_line $xngate $bus(A,NGATE) $bus(B,NGATE) {A,NGATE B,NGATE}
    set xcaps [expr {($device(XCAPN,right) + $device(XCAPP,left)) / 2.0}]
    metal4_line $xcaps $bus(A,VSS) $bus(C,VSS) {A,VSS C,VSS}
    metal4_line [expr {$width - $xinn}] $bus(C,OUTP) $height {C,OUTP}
    metal4_line [expr {$width - $xinp}] $bus(C,OUTN) $height {C,OUTN}

    # buses; the shared ones run the full width for the neighbouring cells
    foreach key $::shared {
        lassign [split $key ,] ch net
        on_bus $ch $net 0
        on_bus $ch $net $width
    }
    on_bus A SGP 0
    foreach pair {{A,INP A,INN} {A,OUTP A,OUTN} {B,OUTP B,OUTN} {C,OUTP C,OUTN}} {
        balance {*}$pair
    }

    # lengthen the OUTP bus of channel C, because the OUTN side carries more
    # metal4 to VSS at the cell's edge; the trim is set from the extracted netlist
    on_bus C OUTP [expr {[tcl::mathfunc::min {*}$span(C,OUTP)] - $::outp_trim}]
    foreach ch {A B C} { draw_buses $ch }
    save cavot_ring_stage
    return [list $width $height]
}

# Ring: four cells in two rows, the upper row turned by 180 degrees
lassign [draw_stage] width height
set stage_bus [array get bus]
load cavot_ring -silent
box 0 0 0 0

set column_gap 2.4
set row_gap 4.4
set x1 24.0
set x2 [expr {$x1 + $width + $column_gap}]
set ytop [expr {2 * $height + $row_gap}]
foreach {cell orient px py} [list \
        XCELL1 0 $x1 0 \
        XCELL2 0 $x2 0 \
        XCELL3 180 [expr {$x2 + $width}] $ytop \
        XCELL4 180 [expr {$x1 + $width}] $ytop] {
    box 0um 0um 0um 0um
    getcell cavot_ring_stage $orient child 0 0 parent ${px}um ${py}um
    identify $cell
    select clear
}

# stage buses seen from the ring, lower and upper row
array unset bus
foreach {key y} $stage_bus {
    set bus(L$key) $y
    set bus(U$key) [expr {$ytop - $y}]
}

# bridges between the two cells of each row
foreach key $shared {
    foreach row {L U} {
        wire metal3 $buswidth [expr {$x1 + $width}] $bus($row$key) $x2 $bus($row$key)
    }
}

# supply and bias lines at the left edge, each labelled as its port
set ports {VCONT G0 G1 G2 G3 NBIAS NCAS PBIAS EN VDD VSS}
set i 0
foreach net $ports {
    set x [expr {$x1 - 1.0 - $i * $pitch}]
    set ys {}
    foreach key $shared {
        if {[lindex [split [lindex [split $key ,] 1] :] 0] ne $net} { continue }
        foreach row {L U} {
            set y $bus($row$key)
            wire metal3 $buswidth $x $y $x1 $y
            via3 $x $y
            lappend ys $y
        }
    }
    set bottom [tcl::mathfunc::min {*}$ys]
    set top [tcl::mathfunc::max {*}$ys]
    wire metal4 0.4 $x $bottom $x $top
    box [grid $x]um [grid $top]um [grid $x]um [grid $top]um
    label $net c metal4
    incr i
}
set x_lines [expr {$x1 - 1.0 - $i * $pitch}]

# dummy start devices of cells 2 to 4: gate to VSS at the cell's left edge
foreach {row edge out} [list L $x2 -1 U [expr {$x1 + $width}] 1 U [expr {$x2 + $width}] 1] {
    set x [expr {$edge + 0.8 * $out}]
    wire metal3 $buswidth $edge $bus(${row}A,SGP) $x $bus(${row}A,SGP)
    wire metal3 $buswidth $edge $bus(${row}A,VSS) $x $bus(${row}A,VSS)
    via3 $x $bus(${row}A,SGP)
    via3 $x $bus(${row}A,VSS)
    wire metal4 0.4 $x $bus(${row}A,SGP) $x $bus(${row}A,VSS)
}

# enable inverter and start device gate, left of the supply lines, on cell 1's buses
foreach net {EN VSS VDD SGP} {
    set bus(T,$net) $bus(LA,$net)
    set span(T,$net) [list $x1]
}
set x [expr {$x_lines - 10.0}]
set x [expr {[place XENBN $x 1.0] + $gap}]
place XENBP $x 1.0
gate_pin XENBN T EN
even_pin XENBN [expr {$device(XENBN,left) - 0.5}] T VSS 1
odd_pin XENBN [mid XENBN] [expr {$device(XENBN,right) + 0.5}] T SGP
gate_pin XENBP T EN
even_pin XENBP [expr {$device(XENBP,left) - 0.5}] T VDD 1
odd_pin XENBP [mid XENBP] [expr {$device(XENBP,right) + 0.5}] T SGP
draw_buses T

# stage to stage, in the channel between the rows
set t0 [expr {$height + 0.8}]
set t1 [expr {$t0 + $pitch}]
set t2 [expr {$t1 + $pitch * 2}]
set t3 [expr {$t2 + $pitch}]
set ylow $height
set yhigh [expr {$height + $row_gap}]

proc hop {xa ya xb yb track name} {
    wire metal4 0.4 $xa $ya $xa $track
    wire metal4 0.4 $xb $yb $xb $track
    via3 $xa $track
    via3 $xb $track
    wire metal3 0.4 $xa $track $xb $track
    if {$name ne ""} {
        box [grid [expr {($xa + $xb) / 2.0}]]um [grid $track]um [grid [expr {($xa + $xb) / 2.0}]]um [grid $track]um
        label $name c metal3
    }
}

# cell 1 to cell 2
hop [expr {$x1 + $width - $xinn}] $ylow [expr {$x2 + $xinp}] $ylow $t1 OUT1P
hop [expr {$x1 + $width - $xinp}] $ylow [expr {$x2 + $xinn}] $ylow $t0 OUT1N

# cell 2 to cell 3, which faces the other way, so its inputs swap sides
set xa [expr {$x2 + $width - $xinn}]
set xb [expr {$x2 + $width - $xinp}]
set xc [expr {$xb + $pitch}]
hop $xa $ylow $xb $yhigh $t1 OUT2P
hop $xb $ylow $xc $t2 $t0 OUT2N
hop $xc $t0 $xa $yhigh $t2 ""

# cell 3 to cell 4
hop [expr {$x2 + $xinn}] $yhigh [expr {$x1 + $width - $xinp}] $yhigh $t2 OUT3P
hop [expr {$x2 + $xinp}] $yhigh [expr {$x1 + $width - $xinn}] $yhigh $t3 OUT3N

# cell 4 back to cell 1, crossed: the turned cell lines OUT4N up with INP of cell 1
foreach x [list [expr {$x1 + $xinp}] [expr {$x1 + $xinn}]] name {OUT4N OUT4P} {
    wire metal4 0.4 $x $ylow $x $yhigh
    box [grid $x]um [grid [expr {$ylow + 1.0}]]um [grid $x]um [grid [expr {$ylow + 1.0}]]um
    label $name c metal4
}

# write the cells and the GDS
select top cell
writeall force
gds write cavot_ring.gds
puts "cavot_ring: [format %.1f $width] x [format %.1f $height] um a cell, written to [pwd]"
quit -noprompt
