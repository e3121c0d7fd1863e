#-------------------------------------------------------------------------------
# test_ripple.tcl  tests of the ripple-rejection post script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post ripple.tcl]

# 20 cycles of 400 ns, clk high first. Bits alternate 0 1 from cycle 0; the
# p2 of a cycle moves v1d by +10 mV for bit 0 and -12 mV for bit 1, plus
# extra(k) in cycle k. Ripple of the given swing starts at 4.96 us.
proc record {extra swing {with_ripple 1}} {
    set names {time clk bs v1d ripple}
    foreach name $names { set col($name) {} }
    set v 0.0
    for {set k 0} {$k < 20} {incr k} {
        set t0 [expr {$k * 400e-9}]
        set bit [expr {$k % 2}]
        foreach {dt clk} {0 0 1e-9 1.2 150e-9 1.2 200e-9 1.2 201e-9 0 300e-9 0 399e-9 0} {
            set t [expr {$t0 + $dt}]
            if {$dt == 300e-9} {
                set v [expr {$v + ($bit ? -0.012 : 0.010)}]
                if {[dict exists $extra $k]} { set v [expr {$v + [dict get $extra $k]}] }
            }
            set r 0.0
            if {$with_ripple && $t >= 4.96e-6} { set r [expr {($k % 2 ? 0.5 : -0.5) * $swing}] }
            lappend col(time) $t
            lappend col(clk) $clk
            lappend col(bs) [expr {$bit ? 1.2 : 0.0}]
            lappend col(v1d) $v
            lappend col(ripple) $r
        }
    }
    set d [dict create names $names]
    foreach name $names { dict set d $name $col($name) }
    return $d
}

test ripple-known {0.5 mV in one sample is 40 dB} -body {
    lassign [ripple::measure [record {14 0.0005} 0.05] 1.2] worst spread count
    list [format %.1f [expr {$worst * 1e6}]] [format %.2f [expr {20 * log10(0.05 / $worst)}]] $count
} -result {500.0 40.00 7}

test ripple-order {the worse sample is found in either order} -body {
    lassign [ripple::measure [record {13 0.0001 16 -0.0005} 0.05] 1.2] a
    lassign [ripple::measure [record {13 -0.0005 16 0.0001} 0.05] 1.2] b
    list [format %.1f [expr {$a * 1e6}]] [format %.1f [expr {$b * 1e6}]]
} -result {500.0 500.0}

test ripple-per-bit {each bit has its own clean increment} -body {
    lassign [ripple::measure [record {15 0.0002} 0.05] 1.2] worst
    format %.1f [expr {$worst * 1e6}]
} -result {200.0}

test ripple-reference-spread {an unsettled reference shows in the spread} -body {
    lassign [ripple::measure [record {10 0.0003 15 0.0002} 0.05] 1.2] worst spread
    format %.1f [expr {$spread * 1e6}]
} -result {300.0}

test ripple-no-ripple {a record without ripple fails} -body {
    ripple::measure [record {} 0.05 0] 1.2
} -returnCodes error -match glob -result {ripple: the record carries 0.0 mV*}

test ripple-wrong-amplitude {a 100 mV swing fails} -body {
    ripple::measure [record {14 0.0005} 0.1] 1.2
} -returnCodes error -match glob -result {*mV of ripple, not 50*}

cleanupTests
