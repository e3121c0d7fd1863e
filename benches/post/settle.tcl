#-------------------------------------------------------------------------------
# settle.tcl  settling time of the int1_settle bench
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/settle.tcl [DATA]
# Time from the last p2 rising edge until v1d stays within 0.1% of its step
# from the final value, the record's last point.

source [file join [file dirname [info script]] wave.tcl]

namespace eval settle {
    variable fraction 1e-3
}

proc settle::measure {data vdd} {
    variable fraction
    set t  [wave::column $data time]
    set v  [wave::column $data v1d]
    set edges [wave::crossings $t [wave::column $data p2] [expr {$vdd / 2.0}] rise]
    if {[llength $edges] == 0} { error "settle: no p2 rising edge" }
    set start [lindex $edges end]

    set stop  [lindex $t end]
    set final [lindex $v end]
    set step  [expr {$final - [wave::at $t $v $start]}]
    set band  [expr {$fraction * abs($step)}]
    if {$band <= 0} { error "settle: no step" }

    # the record must end flat, or its last point is no final value
    set before [wave::at $t $v [expr {$stop - 200e-9}]]
    if {abs($final - $before) > $band / 4.0} {
        error "settle: v1d still moves [expr {abs($final - $before)}] V in the last 200 ns"
    }

    set last $start
    foreach time $t value $v {
        if {$time > $start && abs($value - $final) > $band} { set last $time }
    }
    return [list [expr {$last - $start}] $step]
}

proc settle::main {argv} {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join [wave::env SIGNOFF_DIR] settle.dat]}]
    set data [wave::read $path]
    lassign [settle::measure $data [wave::env SIGNOFF_VDD]] time step
    wave::figure settle_ns [expr {$time * 1e9}] %.2f
    wave::figure step_mv   [expr {$step * 1e3}] %.1f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {settle::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
