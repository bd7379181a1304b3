# Cavot frequency and KVCO against VCONT, every code

source [file join [file dirname [info script]] .. tcl bench.tcl]

puts "code  VCONT_V  f_MHz  KVCO_MHz_per_V"
for {set code 0} {$code < 16} {incr code} {
    set previous {}
    foreach {vcont f swing} [dict get [bench::sweep $code] points] {
        if {$f eq ""} {
            puts [format "%4d  %7.2f  %s" $code $vcont "no clock"]
            set previous {}
            continue
        }
        set kvco ""
        if {$previous ne ""} {
            lassign $previous v0 f0
            set kvco [format %8.1f [expr {abs($f - $f0) / ($vcont - $v0) / 1e6}]]
        }
        puts [format "%4d  %7.2f  %7.1f  %s" $code $vcont [expr {$f / 1e6}] $kvco]
        set previous [list $vcont $f]
    }
}
