#-------------------------------------------------------------------------------
# test_channel_model.tcl  tests of the channel-against-model bench
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches channel_model.tcl]

# First-order loop with steps a (bit 1) and c (bit 0) and a leak, so the fit
# has a known answer c / (c - a).
proc loop {a c eps cycles} {
    set s 0.0
    set steps {}
    set bits {}
    for {set k 0} {$k < $cycles} {incr k} {
        set bit [expr {($s > 0) == ($a < 0)}]
        lappend steps $s
        lappend bits $bit
        set s [expr {$s * (1.0 - $eps) + ($bit ? $a : $c)}]
    }
    return [list $steps $bits]
}

test half-mu-known {the fit returns c / (c - a)} -body {
    lassign [loop -0.06 0.05 0.001 128] steps bits
    format %.9f [channel_model::half_mu $steps $bits 8 127]
} -result [format %.9f [expr {0.05 / 0.11}]]

test half-mu-swapped {the inverted half gives the same mu} -body {
    lassign [loop 0.06 -0.05 0.001 128] steps bits
    format %.9f [channel_model::half_mu $steps $bits 8 127]
} -result [format %.9f [expr {0.05 / 0.11}]]

test half-mu-other {unequal steps give their own mu} -body {
    lassign [loop -0.04 0.07 0.0 128] steps bits
    format %.9f [channel_model::half_mu $steps $bits 8 127]
} -result [format %.9f [expr {0.07 / 0.11}]]

test half-mu-same-sign {steps of one sign fail} -body {
    set steps {}
    set bits {}
    for {set k 0} {$k < 64} {incr k} {
        lappend steps [expr {0.01 * $k + ($k % 3) * 0.002}]
        lappend bits [expr {$k % 2}]
    }
    channel_model::half_mu $steps $bits 0 63
} -returnCodes error -match glob -result {*opposite signs*}

test half-mu-short {too few cycles fail} -body {
    lassign [loop -0.06 0.05 0.001 16] steps bits
    channel_model::half_mu $steps $bits 8 12
} -returnCodes error -result {channel_model: too few cycles for a fit}

test deck-cells {the deck takes the corner's cells in place of the schematic core} -body {
    set deck [channel_model::deck /h/header.spice /h/cells.spice]
    set lines [split $deck \n]
    list [string match "giatherm channel:*" [lindex $lines 0]] [lindex $lines 1] [lindex $lines 2] \
         [string match "*cells/int1_core.spice*" $deck] \
         [regexp -line "^\\.include [file join $root cells int2.spice]\$" $deck] \
         [regexp -line "^\\.include [file join $root benches clock.inc]\$" $deck]
} -result {1 {.include /h/header.spice} {.include /h/cells.spice} 0 1 1}

cleanupTests
