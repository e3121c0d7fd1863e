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


test fit-mu-known {a line through mean pairs is found} -body {
    set pairs {}
    foreach t {-40 0 27 85} { lappend pairs [list $t [expr {($t + 285.0) / 656.0}]] }
    lassign [fit_scaling::fit_mu $pairs] a b worst
    list [format %.3f $a] [format %.3f $b] [expr {$worst < 1e-9}]
} -result {656.000 285.000 1}

test fit-model-pairs {the model's residue-free means follow its charge balance} -body {
    set pairs [fit_scaling::model_pairs [file join $root tests cases model_params_ideal.txt]]
    set result [llength $pairs]
    foreach pair [list [lindex $pairs 0] [lindex $pairs end]] {
        lassign $pair t mu
        set kelvin [expr {$t + 273.15}]
        set vt [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
        set vbe [expr {1.17 - 0.52 * $kelvin / 300.15 - 3.5 * $vt * log($kelvin / 300.15)}]
        set dvbe [expr {$vt * log(8.0)}]
        lappend result [expr {abs($mu - 10 * $dvbe / ($vbe + 10 * $dvbe)) < 1e-5}]
    }
    set result
} -result {26 1 1}

cleanupTests
