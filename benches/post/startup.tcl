#-------------------------------------------------------------------------------
# startup.tcl  start-up time of the startup bench
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/startup.tcl [DATA [DC]]
# DATA defaults to $SIGNOFF_DIR/startup.dat, DC to startup_dc.dat beside it.
# Settled: vbe_l and vbe_h stay within 0.1 mV of their final values and 2 mV
# of the unloaded front end's DC values, both output common modes within
# 20 mV of vcm_out's DC value, and the bitstream has risen and fallen since.
# vbe_l and vbe_h are sampled at each clk fall, where p1 ends and the
# integrator takes them; the common modes 150 ns after each clk rise (mid p1,
# where the integrators hold), so switching spikes inside a cycle do not
# count. A final value is the mean of the last five samples. A signal counts
# as settled from the first sample after its last one outside its band.

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {
    variable band  0.02
    variable final 1e-4
    variable dc    2e-3
    variable tail  5
    variable delay 150e-9
}

# Sample times: delay after every clk edge of one direction that leaves room
# in the record.
proc startup::instants {data vdd direction delay} {
    set t [wave::column $data time]
    set stop [lindex $t end]
    set instants {}
    foreach edge [wave::crossings $t [wave::column $data clk] [expr {$vdd / 2.0}] $direction] {
        if {$edge + $delay <= $stop} { lappend instants [expr {$edge + $delay}] }
    }
    if {[llength $instants] < 10} { error "startup: fewer than ten clk cycles in the record" }
    return $instants
}

# First instant from which every sample stays within band of reference;
# with no reference, the mean of the last samples, which must agree.
proc startup::settled {name times values instants band {reference ""}} {
    variable tail
    set samples {}
    foreach at $instants { lappend samples [wave::at $times $values $at] }
    if {$reference eq ""} {
        set last [lrange $samples end-[expr {$tail - 1}] end]
        set reference [expr {[tcl::mathop::+ {*}$last] / double($tail)}]
        if {[tcl::mathfunc::max {*}$last] - [tcl::mathfunc::min {*}$last] > $band} {
            error "startup: $name has not settled by the end of the record"
        }
    }
    set settled [lindex $instants 0]
    foreach at $instants value $samples next [lrange $instants 1 end] {
        if {abs($value - $reference) > $band} {
            if {$next eq ""} { error "startup: $name has not settled by the end of the record" }
            set settled $next
        }
    }
    return [list $settled $reference]
}

# vbe_l or vbe_h: settled to its own final value and near its DC value
proc startup::front {name times values instants target} {
    variable final
    variable dc
    lassign [startup::settled $name $times $values $instants $final] own level
    if {abs($level - $target) > $dc} {
        error [format "startup: %s ends %.2f mV from its DC value" $name [expr {1e3 * ($level - $target)}]]
    }
    lassign [startup::settled $name $times $values $instants $dc $target] near
    return [list [expr {max($own, $near)}] $level]
}

proc startup::measure {data reference vdd} {
    variable band
    variable delay
    set t [wave::column $data time]
    set falls [startup::instants $data $vdd fall 0.0]
    set mids  [startup::instants $data $vdd rise $delay]

    set times {}
    set levels {}
    foreach name {vbe_l vbe_h} {
        set target [lindex [wave::column $reference $name] 0]
        lassign [startup::front $name $t [wave::column $data $name] $falls $target] at level
        lappend times $at
        lappend levels [expr {$level - $target}]
    }
    set vcm [lindex [wave::column $reference vcm_out] 0]
    foreach name {v1cm v2cm} {
        lappend times [lindex [startup::settled $name $t [wave::column $data $name] $mids $band $vcm] 0]
    }
    set since [tcl::mathfunc::max {*}$times]

    set half [expr {$vdd / 2.0}]
    set bs [wave::column $data bs]
    set rises {}
    set falls {}
    foreach edge [wave::crossings $t $bs $half rise] { if {$edge > $since} { lappend rises $edge } }
    foreach edge [wave::crossings $t $bs $half fall] { if {$edge > $since} { lappend falls $edge } }
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "startup: the bitstream does not toggle after the front end and common modes settle"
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
    return [list $toggled {*}$times $sumcm {*}$levels [lindex $release 0]]
}

proc startup::main {argv} {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join [wave::env SIGNOFF_DIR] startup.dat]}]
    set dcpath [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join [file dirname $path] startup_dc.dat]}]
    set data [wave::read $path]
    set reference [wave::read $dcpath]
    lassign [startup::measure $data $reference [wave::env SIGNOFF_VDD]] \
        settle low high cm1 cm2 sumcm low_dc high_dc release
    wave::figure settle_us    [expr {$settle * 1e6}] %.3f
    wave::figure release_us   [expr {$release * 1e6}] %.3f
    wave::figure vbe_l_us     [expr {$low * 1e6}] %.3f
    wave::figure vbe_h_us     [expr {$high * 1e6}] %.3f
    wave::figure v1_cm_us     [expr {$cm1 * 1e6}] %.3f
    wave::figure v2_cm_us     [expr {$cm2 * 1e6}] %.3f
    wave::figure vbe_l_dc_mv  [expr {abs($low_dc) * 1e3}] %.3f
    wave::figure vbe_h_dc_mv  [expr {abs($high_dc) * 1e3}] %.3f
    wave::figure sum_cm_mv    [expr {$sumcm * 1e3}] %.1f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
