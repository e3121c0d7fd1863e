#-------------------------------------------------------------------------------
# test_charge_balance.tcl  tests of the charge-balance post script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post charge_balance.tcl]

# Rows of a run with the integrator law v1(k+1) = v1(k) + c + (a - c) b - eps v1(k)
# in each swap state. halves: list of {state c a eps dc_l dc_h}, in run order;
# noise adds +-amplitude to every other step of the half that names it.
proc record {halves {bits {1 0 1 1 0 0}} {noise {}}} {
    set names {time cycle swap bit v1d vbe_l vbe_h dc_l dc_h}
    foreach name $names { set col($name) {} }
    set v1 0.0
    set k 0
    foreach half $halves {
        lassign $half state c a eps dc_l dc_h
        set i 0
        foreach b $bits {
            lappend col(time) [expr {300.5e-9 + 400e-9 * $k}]
            lappend col(cycle) $k
            lappend col(swap) $state
            lappend col(bit) $b
            lappend col(v1d) $v1
            lappend col(vbe_l) [expr {$dc_l - 0.0004}]
            lappend col(vbe_h) $dc_h
            lappend col(dc_l) $dc_l
            lappend col(dc_h) $dc_h
            set step [expr {$c + ($a - $c) * $b - $eps * $v1}]
            if {[llength $noise] == 2 && [lindex $noise 0] == $state} {
                set step [expr {$step + ($i % 2 ? -1 : 1) * [lindex $noise 1]}]
            }
            set v1 [expr {$v1 + $step}]
            incr k
            incr i
        }
    }
    # closing row, in the last state
    lappend col(time) [expr {300.5e-9 + 400e-9 * $k}]
    lappend col(cycle) $k
    foreach name {swap bit vbe_l vbe_h dc_l dc_h} { lappend col($name) [lindex $col($name) end] }
    lappend col(v1d) $v1
    set d [dict create names $names]
    foreach name $names { dict set d $name $col($name) }
    return $d
}

proc figure {results name} {
    foreach {key value format} [balance::figures $results] {
        if {$key eq $name} { return $value }
    }
    error "no figure $name"
}

set low  {0  0.056 -0.060 2e-4 0.605 0.660}
set high {1 -0.055  0.061 1e-4 0.600 0.656}

# mu = c/(c - a): 0.056/0.116 and 0.055/0.116; ideal 0.55/1.155 and 0.56/1.16
test balance-known-low-first {known steps, swap low first} -body {
    set r [balance::measure [record [list $low $high]]]
    list [format %.6f [figure $r mu_swap_low]] [format %.6f [figure $r mu_swap_high]] \
         [format %.6f [figure $r mu_ideal_swap_low]] [format %.6f [figure $r mu_ideal_swap_high]] \
         [format %.2f [figure $r step_vbe_mv]] [format %.2f [figure $r step_dvbe_mv]]
} -result {0.482759 0.474138 0.476190 0.482759 60.50 55.50}

test balance-known-high-first {the same steps with swap high first} -body {
    set r [balance::measure [record [list $high $low]]]
    list [format %.6f [figure $r mu_swap_low]] [format %.6f [figure $r mu_swap_high]] \
         [format %.6f [figure $r mu]] [format %.6f [figure $r mu_error]]
} -result {0.482759 0.474138 0.478448 0.001026}

test balance-sampled {sampled front-end values give their own mu} -body {
    # vbe_l 0.4 mV low: mean of 10*0.0554/(0.6046 + 0.554) and 10*0.0564/(0.5996 + 0.564)
    set r [balance::measure [record [list $low $high]]]
    format %.6f [figure $r mu_sampled]
} -result 0.481433

test balance-worst-rms {the worse fit residual wins, in either order} -body {
    set a [balance::measure [record [list $low $high] {1 0 1 1 0 0} {1 1e-5}]]
    set b [balance::measure [record [list $high $low] {1 0 1 1 0 0} {1 1e-5}]]
    set c [balance::measure [record [list $low $high] {1 0 1 1 0 0} {0 1e-5}]]
    list [expr {[figure $a fit_rms_uv] > 1.0}] [expr {[figure $b fit_rms_uv] > 1.0}] \
         [expr {[figure $c fit_rms_uv] > 1.0}] [expr {[figure $a mu_swap_low] == [figure $c mu_swap_high]}]
} -result {1 1 1 0}

test balance-eps {the leak of the state with more leak is reported} -body {
    set r [balance::measure [record [list $high $low]]]
    format %.1e [figure $r eps]
} -result 2.0e-04

test balance-one-state {a run in one swap state fails} -body {
    balance::measure [record [list $low $low]]
} -returnCodes error -match glob -result {charge_balance: expected one run of steps in each swap state*}

test balance-short {too few steps after the skip fails} -body {
    balance::measure [record [list $low $high] {1 0 1 1}]
} -returnCodes error -match glob -result {charge_balance: only 2 steps*}

test balance-one-bit {steps with one bit value fail} -body {
    balance::measure [record [list $low $high] {1 1 1 1 1 1}]
} -returnCodes error -match glob -result {*one bit value only}

test balance-not-logic {a swap value other than 0 or 1 fails} -body {
    set d [record [list $low $high]]
    dict set d swap [lreplace [dict get $d swap] 3 3 0.5]
    balance::measure $d
} -returnCodes error -match glob -result {charge_balance: swap is 0.5 in row 3*}

test balance-dc-moves {DC values that change within a state fail} -body {
    set d [record [list $low $high]]
    dict set d dc_h [lreplace [dict get $d dc_h] 3 3 0.7]
    balance::measure $d
} -returnCodes error -match glob -result {*DC values change*}

test balance-missing-column {a record without v1d fails} -body {
    set d [record [list $low $high]]
    dict set d names [lsearch -all -inline -not [dict get $d names] v1d]
    dict unset d v1d
    balance::measure $d
} -returnCodes error -match glob -result {wave: no vector v1d*}

test balance-garbled-file {a garbled record file fails} -body {
    balance::measure [wave::read [file join $root tests cases wave_garbled.dat]]
} -returnCodes error -match glob -result {wave: *}

test balance-missing-file {a missing record fails} -body {
    balance::main [list [file join $root tests cases no_such_record.dat]]
} -returnCodes error -match glob -result {wave: cannot read*}

cleanupTests
