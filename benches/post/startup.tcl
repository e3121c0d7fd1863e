#-------------------------------------------------------------------------------
# startup.tcl  start-up time of the startup bench
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/startup.tcl [DATA]
# Settled: both output common modes stay within 20 mV of their final values
# and the bitstream has risen and fallen since. The common modes are sampled
# once a cycle, 150 ns after each clk rise (mid p1, where the integrators
# hold), so switching spikes inside a cycle do not count; the final value is
# the mean of the last five samples. A common mode counts as settled from the
# first sample after its last one outside the band.

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {
    variable band  0.02
    variable tail  5
    variable delay 150e-9
}

# Sample times: 150 ns after every clk rise that leaves room in the record.
proc startup::instants {data vdd} {
    variable delay
    set t [wave::column $data time]
    set stop [lindex $t end]
    set instants {}
    foreach edge [wave::crossings $t [wave::column $data clk] [expr {$vdd / 2.0}] rise] {
        if {$edge + $delay <= $stop} { lappend instants [expr {$edge + $delay}] }
    }
    if {[llength $instants] < 10} { error "startup: fewer than ten clk cycles in the record" }
    return $instants
}

proc startup::settled {times values instants} {
    variable band
    variable tail
    set samples {}
    foreach at $instants { lappend samples [wave::at $times $values $at] }
    set last [lrange $samples end-[expr {$tail - 1}] end]
    set final [expr {[tcl::mathop::+ {*}$last] / double($tail)}]
    if {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last] > $band / 2.0} {
        error "startup: a common mode has not settled by the end of the record"
    }
    set settled [lindex $instants 0]
    foreach at $instants value $samples next [lrange $instants 1 end] {
        if {abs($value - $final) > $band} {
            if {$next eq ""} { error "startup: a common mode has not settled by the end of the record" }
            set settled $next
        }
    }
    return $settled
}

proc startup::measure {data vdd} {
    set t [wave::column $data time]
    set instants [startup::instants $data $vdd]
    set cm1 [startup::settled $t [wave::column $data v1cm] $instants]
    set cm2 [startup::settled $t [wave::column $data v2cm] $instants]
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

    # rst follows the ramping supply, so it may wander across vdd/2 during the
    # ramp; a release is a fall from above 0.9 vdd 100 ns earlier.
    set rst [wave::column $data rst]
    set release {}
    foreach edge [wave::crossings $t $rst $half fall] {
        if {$edge - 100e-9 >= [lindex $t 0] && [wave::at $t $rst [expr {$edge - 100e-9}]] > 0.9 * $vdd} {
            lappend release $edge
        }
    }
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
