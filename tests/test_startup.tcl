#-------------------------------------------------------------------------------
# test_startup.tcl  tests of the start-up post script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post startup.tcl]

# 0.05 us grid to 30 us, clk high in the first half of each 0.4 us cycle.
# Each common mode rises from 0 to 0.6 V as a ramp that ends at end1 or end2,
# with a 50 mV spike in the second half of every cycle; bs toggles every
# 0.4 us from toggle on; rst follows the supply ramp and falls at 12 us.
proc record {end1 end2 toggle {release 1}} {
    set names {time clk bs rst v1cm v2cm sumcm}
    set d [dict create names $names]
    foreach name $names { set col($name) {} }
    for {set i 0} {$i <= 600} {incr i} {
        set t [expr {$i * 5e-8}]
        set phase [expr {fmod($t + 1e-12, 4e-7)}]
        set spike [expr {$phase >= 3e-7 && $phase < 3.4e-7 ? 0.05 : 0.0}]
        lappend col(time) $t
        lappend col(clk) [expr {$phase < 2e-7 ? 1.2 : 0.0}]
        lappend col(v1cm) [expr {0.6 * min(1.0, $t / $end1) + $spike}]
        lappend col(v2cm) [expr {0.6 * min(1.0, $t / $end2) + $spike}]
        set n [expr {int(floor(($t - $toggle) / 4e-7 + 1e-9))}]
        lappend col(bs) [expr {$t >= $toggle && $n % 2 == 0 ? 1.2 : 0.0}]
        # rst follows a 10 us supply ramp and wanders across vdd/2 near 5 us
        set r [expr {$release && $t >= 12e-6 ? 0.0 : 1.2 * min(1.0, $t / 10e-6)}]
        if {$t > 4.9e-6 && $t < 5.1e-6} { set r [expr {$r + ($i % 2 ? -0.02 : 0.02)}] }
        lappend col(rst) $r
        lappend col(sumcm) 0.3
    }
    foreach name $names { dict set d $name $col($name) }
    return $d
}

# Samples fall at 0.525 us + k 0.4 us, clear of the spikes. A ramp to 0.6 V
# over 9 us enters the 20 mV band at 8.7 us, so the first sample in the band
# is 8.925 us; bs edges are interpolated half-way between grid points.
test startup-cm-order {the later common mode decides, in either order} -body {
    lassign [startup::measure [record 9e-6 6e-6 2e-6] 1.2] a c1 c2
    lassign [startup::measure [record 6e-6 9e-6 2e-6] 1.2] b d1 d2
    list [format %.1f [expr {$c1 * 1e6}]] [format %.1f [expr {$d2 * 1e6}]] \
         [format %.2f [expr {$a * 1e6}]] [format %.2f [expr {$b * 1e6}]]
} -result {8.9 8.9 9.57 9.57}

test startup-toggle-late {a late bitstream sets the time} -body {
    lassign [startup::measure [record 6e-6 6e-6 14e-6] 1.2] settle
    format %.2f [expr {$settle * 1e6}]
} -result {14.38}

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
