#-------------------------------------------------------------------------------
# startup.tcl  start-up time of the startup bench
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/startup.tcl [DATA]
# Settled: both output common modes stay within 20 mV of their final values
# (the mean of the last 2 us) and the bitstream has risen and fallen since.

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {
    variable band  0.02
    variable tail  2e-6
}

proc startup::settled {times values} {
    variable band
    variable tail
    set stop [lindex $times end]
    set final [wave::average $times $values [expr {$stop - $tail}] $stop]
    set drift [expr {[lindex $values end] - [wave::at $times $values [expr {$stop - $tail}]]}]
    if {abs($drift) > $band / 2.0} { error "startup: a common mode has not settled by the end of the record" }
    set last 0.0
    foreach t $times v $values {
        if {abs($v - $final) > $band} { set last $t }
    }
    if {$last >= $stop - $tail} { error "startup: a common mode has not settled by the end of the record" }
    return $last
}

proc startup::measure {data vdd} {
    set t [wave::column $data time]
    set cm1 [startup::settled $t [wave::column $data v1cm]]
    set cm2 [startup::settled $t [wave::column $data v2cm]]
    set since [expr {max($cm1, $cm2)}]

    set half [expr {$vdd / 2.0}]
    set bs [wave::column $data bs]
    set rises {}
    set falls {}
    foreach edge [wave::crossings $t $bs $half rise] { if {$edge > $since} { lappend rises $edge } }
    foreach edge [wave::crossings $t $bs $half fall] { if {$edge > $since} { lappend falls $edge } }
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "startup: the bitstream does not toggle after the common modes settle"
    }
    set toggled [expr {max([lindex $rises 0], [lindex $falls 0])}]

    set release [wave::crossings $t [wave::column $data rst] $half fall]
    if {[llength $release] != 1} { error "startup: expected one rst release" }
    set sumcm [wave::at $t [wave::column $data sumcm] [expr {[lindex $release 0] + 400e-9}]]
    return [list $toggled $cm1 $cm2 $sumcm]
}

proc startup::main {argv} {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join [wave::env SIGNOFF_DIR] startup.dat]}]
    set data [wave::read $path]
    lassign [startup::measure $data [wave::env SIGNOFF_VDD]] settle cm1 cm2 sumcm
    wave::figure settle_us    [expr {$settle * 1e6}] %.3f
    wave::figure v1_cm_us     [expr {$cm1 * 1e6}] %.3f
    wave::figure v2_cm_us     [expr {$cm2 * 1e6}] %.3f
    wave::figure sum_cm_mv    [expr {$sumcm * 1e3}] %.1f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
