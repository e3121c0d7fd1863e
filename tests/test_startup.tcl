#-------------------------------------------------------------------------------
# test_startup.tcl  tests of the start-up post script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post startup.tcl]

# 0.1 us grid to 30 us. Each common mode rises from 0 to 0.6 V as a ramp that
# ends at end1 or end2; bs toggles every 0.4 us from toggle on; rst falls at 12 us.
proc record {end1 end2 toggle {release 1}} {
    set d [dict create names {time bs rst v1cm v2cm sumcm}]
    foreach name {time bs rst v1cm v2cm sumcm} { set col($name) {} }
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 1e-7}]
        lappend col(time) $t
        lappend col(v1cm) [expr {0.6 * min(1.0, $t / $end1)}]
        lappend col(v2cm) [expr {0.6 * min(1.0, $t / $end2)}]
        set phase [expr {int(floor(($t - $toggle) / 4e-7 + 1e-9))}]
        lappend col(bs) [expr {$t >= $toggle && $phase % 2 == 0 ? 1.2 : 0.0}]
        lappend col(rst) [expr {$release && $t >= 12e-6 ? 0.0 : 1.2}]
        lappend col(sumcm) 0.3
    }
    foreach name {time bs rst v1cm v2cm sumcm} { dict set d $name $col($name) }
    return $d
}

# a ramp to 0.6 V over end enters the 20 mV band at end * (1 - 0.02/0.6);
# crossings are interpolated on the 0.1 us grid
test startup-cm-order {the later common mode decides, in either order} -body {
    lassign [startup::measure [record 9e-6 6e-6 2e-6] 1.2] a c1 c2
    lassign [startup::measure [record 6e-6 9e-6 2e-6] 1.2] b d1 d2
    list [format %.1f [expr {$c1 * 1e6}]] [format %.1f [expr {$d2 * 1e6}]] \
         [format %.2f [expr {$a * 1e6}]] [format %.2f [expr {$b * 1e6}]]
} -result {8.7 8.7 9.15 9.15}

test startup-toggle-late {a late bitstream sets the time} -body {
    lassign [startup::measure [record 6e-6 6e-6 14e-6] 1.2] settle
    format %.2f [expr {$settle * 1e6}]
} -result {14.35}

test startup-no-toggle {a stuck bitstream fails} -body {
    startup::measure [record 6e-6 6e-6 40e-6] 1.2
} -returnCodes error -match glob -result {startup: the bitstream does not toggle*}

test startup-unsettled {a common mode still moving at the end fails} -body {
    startup::measure [record 6e-6 29.5e-6 2e-6] 1.2
} -returnCodes error -match glob -result {startup: a common mode has not settled*}

test startup-no-release {a record without rst release fails} -body {
    startup::measure [record 6e-6 6e-6 2e-6 0] 1.2
} -returnCodes error -result {startup: expected one rst release}

cleanupTests
