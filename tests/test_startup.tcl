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
# vbe_l and vbe_h ramp to front's levels (0.605 and 0.66 V by default) by
# its end times (5 us).
proc record {end1 end2 toggle {release 1} {front {0.605 5e-6 0.66 5e-6}}} {
    lassign $front level_l end_l level_h end_h
    set names {time clk bs rst v1cm v2cm sumcm vbe_l vbe_h}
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
        lappend col(vbe_l) [expr {$level_l * min(1.0, $t / $end_l)}]
        lappend col(vbe_h) [expr {$level_h * min(1.0, $t / $end_h)}]
    }
    foreach name $names { dict set d $name $col($name) }
    return $d
}

# DC reference of the unloaded front end and vcm_gen
proc reference {{vcm 0.6}} {
    return [dict create names {time vbe_l vbe_h vcm_out} time {0 1} \
        vbe_l {0.605 0.605} vbe_h {0.66 0.66} vcm_out [list $vcm $vcm]]
}

# Common-mode samples fall at 0.525 us + k 0.4 us, clear of the spikes, and
# vbe samples at the clk falls, 0.175 us + k 0.4 us. A ramp to 0.6 V over
# 9 us enters the 20 mV band at 8.7 us, so the first sample in the band is
# 8.925 us; bs edges are interpolated half-way between grid points.
test startup-cm-order {the later common mode decides, in either order} -body {
    lassign [startup::measure [record 9e-6 6e-6 2e-6] [reference] 1.2] a - - c1 c2
    lassign [startup::measure [record 6e-6 9e-6 2e-6] [reference] 1.2] b - - d1 d2
    list [format %.1f [expr {$c1 * 1e6}]] [format %.1f [expr {$d2 * 1e6}]] \
         [format %.2f [expr {$a * 1e6}]] [format %.2f [expr {$b * 1e6}]]
} -result {8.9 8.9 9.57 9.57}

# A ramp to 0.605 V over 12 us is within 0.1 mV of its end from 11.998 us,
# so the first vbe sample in band is 12.175 us.
test startup-front-order {the later of vbe_l and vbe_h decides, in either order} -body {
    lassign [startup::measure [record 6e-6 6e-6 2e-6 1 {0.605 12e-6 0.66 5e-6}] [reference] 1.2] a l1 h1
    lassign [startup::measure [record 6e-6 6e-6 2e-6 1 {0.605 5e-6 0.66 12e-6}] [reference] 1.2] b l2 h2
    list [format %.3f [expr {$l1 * 1e6}]] [format %.3f [expr {$h1 * 1e6}]] \
         [format %.3f [expr {$l2 * 1e6}]] [format %.3f [expr {$h2 * 1e6}]] \
         [format %.2f [expr {$a * 1e6}]] [format %.2f [expr {$b * 1e6}]]
} -result {12.175 5.375 5.375 12.175 12.77 12.77}

test startup-front-dead {a front end that settles far from its DC value fails} -body {
    startup::measure [record 6e-6 6e-6 2e-6 1 {0.3 5e-6 0.66 5e-6}] [reference] 1.2
} -returnCodes error -match glob -result {startup: vbe_l ends -305.00 mV from its DC value}

test startup-cm-off {a common mode that settles away from vcm_out fails} -body {
    startup::measure [record 6e-6 6e-6 2e-6] [reference 0.65] 1.2
} -returnCodes error -match glob -result {startup: v1cm has not settled*}

test startup-toggle-late {a late bitstream sets the time} -body {
    lassign [startup::measure [record 6e-6 6e-6 14e-6] [reference] 1.2] settle
    format %.2f [expr {$settle * 1e6}]
} -result {14.38}

test startup-no-toggle {a stuck bitstream fails} -body {
    startup::measure [record 6e-6 6e-6 40e-6] [reference] 1.2
} -returnCodes error -match glob -result {startup: the bitstream does not toggle*}

test startup-unsettled {a common mode that is not in band by the end fails} -body {
    startup::measure [record 6e-6 31e-6 2e-6] [reference] 1.2
} -returnCodes error -match glob -result {startup: v2cm has not settled*}

test startup-front-unsettled {a vbe still moving at the end fails} -body {
    startup::measure [record 6e-6 6e-6 2e-6 1 {0.605 29.9e-6 0.66 5e-6}] [reference] 1.2
} -returnCodes error -match glob -result {startup: vbe_l has not settled*}

test startup-no-release {a record without rst release fails} -body {
    startup::measure [record 6e-6 6e-6 2e-6 0] [reference] 1.2
} -returnCodes error -result {startup: expected one rst release}

test startup-no-reference {a missing DC reference fails} -body {
    startup::main [list [file join $root tests cases wave_ramp.dat] [file join $root tests cases no_such_dc.dat]]
} -returnCodes error -match glob -result {wave: cannot read*}

cleanupTests
