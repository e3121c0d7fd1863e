#-------------------------------------------------------------------------------
# test_settle.tcl  tests of the settling-time post script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post settle.tcl]

# p2 rises at 100 ns; v1d moves by step with time constant tau; the record
# ends at stop.
proc exponential {step tau {stop 2e-6}} {
    set times {}
    set p2 {}
    set v {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * $stop / 20000.0}]
        lappend times $t
        lappend p2 [expr {$t >= 100e-9 ? 1.2 : 0.0}]
        lappend v [expr {$t < 100e-9 ? 0.0 : $step * (1 - exp(-($t - 100e-9) / $tau))}]
    }
    return [dict create names {time p2 v1d} time $times p2 $p2 v1d $v]
}

test settle-known {6.9 time constants for 0.1%} -body {
    lassign [settle::measure [exponential 0.4 20e-9] 1.2] time step
    list [format %.1f [expr {$time * 1e9}]] [format %.1f [expr {$step * 1e3}]]
} -result {138.2 400.0}

test settle-negative {a falling step settles alike} -body {
    lassign [settle::measure [exponential -0.4 10e-9] 1.2] time step
    list [format %.1f [expr {$time * 1e9}]] [format %.1f [expr {$step * 1e3}]]
} -result {69.0 -400.0}

test settle-unfinished {a record that ends still moving fails} -body {
    settle::measure [exponential 0.4 300e-9 1e-6] 1.2
} -returnCodes error -match glob -result {settle: v1d still moves*}

test settle-no-edge {a record without p2 fails} -body {
    set d [exponential 0.4 20e-9]
    dict set d p2 [lrepeat [llength [dict get $d time]] 0.0]
    settle::measure $d 1.2
} -returnCodes error -result {settle: no p2 rising edge}

cleanupTests
