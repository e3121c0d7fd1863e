#-------------------------------------------------------------------------------
# test_fit_scaling.tcl  tests of the scaling fit
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts fit_scaling.tcl]

# Sweep text for T = a mu - b exactly, at VBE = 0.6 V.
proc sweep {a b {rows 26}} {
    set text "temp-sweep v(vbe_l) v(vbe_h)\n"
    for {set i 0} {$i < $rows} {incr i} {
        set t [expr {-40.0 + 5.0 * $i}]
        set mu [expr {($t + $b) / $a}]
        set dvbe [expr {$mu * 0.6 / (10.0 * (1.0 - $mu))}]
        append text [format "%.6f %.12e %.12e\n" $t 0.6 [expr {0.6 + $dvbe}]]
    }
    return $text
}

test fit-known {an exact line is found} -body {
    lassign [fit_scaling::fit_line [fit_scaling::parse_sweep [sweep 650.0 282.0]]] a b worst
    list [format %.3f $a] [format %.3f $b] [expr {$worst < 1e-6}]
} -result {650.000 282.000 1}

test fit-other {a second line, so no constant passes} -body {
    lassign [fit_scaling::fit_line [fit_scaling::parse_sweep [sweep 600.0 270.0]]] a b worst
    list [format %.3f $a] [format %.3f $b]
} -result {600.000 270.000}

test fit-short {a short sweep fails} -body {
    fit_scaling::parse_sweep [sweep 650.0 282.0 20]
} -returnCodes error -match glob -result {sweep has 20 rows*}

test fit-garbled {a garbled number fails} -body {
    fit_scaling::parse_sweep [string map {6.000000000000e-01 6.x00000000000e-01} [sweep 650.0 282.0]]
} -returnCodes error -match glob -result {*non-number*}

test fit-nan {a nan fails} -body {
    set text [sweep 650.0 282.0]
    set lines [split $text \n]
    lset lines 5 "-20.000000 nan 6.5e-01"
    fit_scaling::parse_sweep [join $lines \n]
} -returnCodes error -match glob -result {*non-number*}

test fit-empty {empty data fails} -body {
    fit_scaling::parse_sweep ""
} -returnCodes error -result {sweep data is empty}

test fit-header {a wrong header fails} -body {
    fit_scaling::parse_sweep [string map {v(vbe_h) v(other)} [sweep 650.0 282.0]]
} -returnCodes error -match glob -result {unexpected sweep header*}

cleanupTests
