#-------------------------------------------------------------------------------
# wave.tcl  waveform reading and sampling for bench post scripts
#-------------------------------------------------------------------------------
# Reads the table that ngspice's wrdata writes with wr_singlescale and
# wr_vecnames set: one header line of names, then one row of numbers a point.
# Every reader error is fatal, so a missing or garbled file never yields a figure.

namespace eval wave {}

#--- reading -------------------------------------------------------------------
proc wave::read {path} {
    if {![file readable $path]} { error "wave: cannot read $path" }
    set fh [open $path r]
    set text [::read $fh]
    close $fh

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} { lappend lines $line }
    }
    if {[llength $lines] < 3} { error "wave: $path holds fewer than two points" }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set count [llength $names]
    if {$count < 2} { error "wave: $path has no vector names" }
    foreach name $names {
        if {[string is double -strict $name]} { error "wave: $path has no header line" }
        set column($name) {}
    }

    set previous -Inf
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} { error "wave: ragged row in $path: $line" }
        foreach name $names value $values {
            if {![string is double -strict $value]} { error "wave: bad number '$value' in $path" }
            lappend column($name) [expr {double($value)}]
        }
        set time [lindex $values 0]
        if {$time < $previous} { error "wave: time runs backwards in $path at $time" }
        set previous $time
    }
    set data [dict create names $names]
    foreach name $names { dict set data $name $column($name) }
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data $name] || $name eq "names"} {
        error "wave: no vector $name (have [dict get $data names])"
    }
    return [dict get $data $name]
}

#--- sampling ------------------------------------------------------------------
# Index of the last point at or before t (binary search).
proc wave::index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "wave: time $t lies outside [lindex $times 0] .. [lindex $times $high]"
    }
    while {$high - $low > 1} {
        set mid [expr {($low + $high) / 2}]
        if {[lindex $times $mid] <= $t} { set low $mid } else { set high $mid }
    }
    return $low
}

proc wave::at {times values t} {
    set i [wave::index $times $t]
    set t0 [lindex $times $i]
    set v0 [lindex $values $i]
    if {$i == [llength $times] - 1} { return $v0 }
    set t1 [lindex $times [expr {$i + 1}]]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Times where values cross level in direction rise or fall, by interpolation.
proc wave::crossings {times values level direction} {
    if {$direction ni {rise fall}} { error "wave: direction must be rise or fall" }
    set found {}
    set tp [lindex $times 0]
    set vp [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up   [expr {$vp < $level && $v >= $level}]
        set down [expr {$vp > $level && $v <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    return $found
}

# Time average from t0 to t1 by the trapezoid rule.
proc wave::average {times values t0 t1} {
    if {$t1 <= $t0} { error "wave: empty averaging window $t0 .. $t1" }
    set i0 [wave::index $times $t0]
    set i1 [wave::index $times $t1]
    set area 0.0
    set ta $t0
    set va [wave::at $times $values $t0]
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {
        set tb [lindex $times $i]
        set vb [lindex $values $i]
        set area [expr {$area + 0.5 * ($va + $vb) * ($tb - $ta)}]
        set ta $tb
        set va $vb
    }
    set vb [wave::at $times $values $t1]
    set area [expr {$area + 0.5 * ($va + $vb) * ($t1 - $ta)}]
    return [expr {$area / ($t1 - $t0)}]
}

#--- figures -------------------------------------------------------------------
proc wave::figure {name value {format %.6g}} {
    if {![string is double -strict $value] || $value ne $value} {
        error "wave: figure $name is not a number: $value"
    }
    puts "$name = [format $format $value]"
}

proc wave::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "wave: environment variable $name is not set"
    }
    return $::env($name)
}

# .param NAME = VALUE lines of a generated include file
proc wave::params {path} {
    if {![file readable $path]} { error "wave: cannot read $path" }
    set fh [open $path r]
    set text [::read $fh]
    close $fh
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "wave: $name in $path is not a number" }
            dict set found $name $value
        }
    }
    return $found
}
