#-------------------------------------------------------------------------------
# charge_balance.tcl  charge ratio from the first integrator's steps
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/charge_balance.tcl [DATA]
# DATA defaults to $SIGNOFF_DIR/charge_balance.dat, one row a counted clk
# falling edge: cycle, swap and bit (0 or 1), v1d, the sampled vbe_l and
# vbe_h, and the DC vbe_l and vbe_h of that row's swap state.

source [file join [file dirname [info script]] wave.tcl]

namespace eval balance {
    variable alpha 10.0
    # steps left out after reset and after the swap, while the front end
    # reaches its switched steady state
    variable skip  1
    variable least 4
    variable columns {cycle swap bit v1d vbe_l vbe_h dc_l dc_h}
}

proc balance::logic {value name row} {
    if {$value == 0.0} { return 0 }
    if {$value == 1.0} { return 1 }
    error "charge_balance: $name is $value in row $row, not 0 or 1"
}

# Runs of consecutive steps in one swap state: a list of {state first last},
# where a step k goes from row k to row k+1.
proc balance::runs {swaps} {
    set runs {}
    set count [llength $swaps]
    for {set k 0} {$k < $count - 1} {incr k} {
        set state [lindex $swaps $k]
        if {[lindex $swaps [expr {$k + 1}]] != $state} { continue }
        if {[llength $runs] > 0} {
            lassign [lindex $runs end] last_state first last
            if {$last_state == $state && $last == $k - 1} {
                lset runs end [list $state $first $k]
                continue
            }
        }
        lappend runs [list $state $k $k]
    }
    return $runs
}

# Least-squares fit of ds = c + d*b - eps*s, by the normal equations.
proc balance::fit {s b ds} {
    foreach i {0 1 2} { foreach j {0 1 2} { set m($i,$j) 0.0 } ; set r($i) 0.0 }
    foreach sk $s bk $b dk $ds {
        set x [list 1.0 $bk [expr {-$sk}]]
        foreach i {0 1 2} {
            set r($i) [expr {$r($i) + [lindex $x $i] * $dk}]
            foreach j {0 1 2} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $x $i] * [lindex $x $j]}]
            }
        }
    }

    # Gauss elimination with partial pivoting
    set order {0 1 2}
    for {set col 0} {$col < 3} {incr col} {
        set best $col
        for {set row [expr {$col + 1}]} {$row < 3} {incr row} {
            if {abs($m($row,$col)) > abs($m($best,$col))} { set best $row }
        }
        if {abs($m($best,$col)) < 1e-300} { error "charge_balance: the steps do not determine the fit" }
        if {$best != $col} {
            foreach j {0 1 2} {
                set swap $m($col,$j); set m($col,$j) $m($best,$j); set m($best,$j) $swap
            }
            set swap $r($col); set r($col) $r($best); set r($best) $swap
        }
        for {set row [expr {$col + 1}]} {$row < 3} {incr row} {
            set f [expr {$m($row,$col) / $m($col,$col)}]
            foreach j {0 1 2} { set m($row,$j) [expr {$m($row,$j) - $f * $m($col,$j)}] }
            set r($row) [expr {$r($row) - $f * $r($col)}]
        }
    }
    for {set i 2} {$i >= 0} {incr i -1} {
        set sum $r($i)
        for {set j [expr {$i + 1}]} {$j < 3} {incr j} { set sum [expr {$sum - $m($i,$j) * $p($j)}] }
        set p($i) [expr {$sum / $m($i,$i)}]
    }

    set square 0.0
    foreach sk $s bk $b dk $ds {
        set e [expr {$dk - ($p(0) + $p(1) * $bk - $p(2) * $sk)}]
        set square [expr {$square + $e * $e}]
    }
    set rms [expr {sqrt($square / [llength $ds])}]
    return [list $p(0) [expr {$p(0) + $p(1)}] $p(2) $rms]
}

proc balance::ideal {vbe dvbe} {
    variable alpha
    return [expr {$alpha * $dvbe / ($vbe + $alpha * $dvbe)}]
}

# One result a swap state: state, mu, c, a, eps, rms, ideal mu, sampled mu.
proc balance::measure {data} {
    variable columns
    variable skip
    variable least
    foreach name $columns { set col($name) [wave::column $data $name] }
    set count [llength $col(cycle)]

    set swaps {}
    set bits {}
    for {set k 0} {$k < $count} {incr k} {
        lappend swaps [balance::logic [lindex $col(swap) $k] swap $k]
        lappend bits  [balance::logic [lindex $col(bit) $k] bit $k]
    }

    set runs [balance::runs $swaps]
    if {[llength $runs] != 2 || [lindex $runs 0 0] == [lindex $runs 1 0]} {
        error "charge_balance: expected one run of steps in each swap state, found [llength $runs] runs"
    }

    set results {}
    foreach run $runs {
        lassign $run state first last
        set first [expr {$first + $skip}]
        if {$last - $first + 1 < $least} {
            error "charge_balance: only [expr {$last - $first + 1}] steps in swap state $state, $least needed"
        }
        set s {}
        set b {}
        set ds {}
        set sampled_vbe 0.0
        set sampled_dvbe 0.0
        for {set k $first} {$k <= $last} {incr k} {
            set sk [lindex $col(v1d) $k]
            lappend s $sk
            lappend b [lindex $bits $k]
            lappend ds [expr {[lindex $col(v1d) [expr {$k + 1}]] - $sk}]
            set sampled_vbe  [expr {$sampled_vbe + [lindex $col(vbe_l) $k]}]
            set sampled_dvbe [expr {$sampled_dvbe + [lindex $col(vbe_h) $k] - [lindex $col(vbe_l) $k]}]
        }
        if {[lsearch $b 0] < 0 || [lsearch $b 1] < 0} {
            error "charge_balance: swap state $state has steps with one bit value only"
        }
        lassign [balance::fit $s $b $ds] c a eps rms
        if {$c == $a} { error "charge_balance: equal steps for both bits in swap state $state" }
        set mu [expr {$c / ($c - $a)}]

        set dc_l [lsort -real -unique [lrange $col(dc_l) $first $last]]
        set dc_h [lsort -real -unique [lrange $col(dc_h) $first $last]]
        if {[llength $dc_l] != 1 || [llength $dc_h] != 1} {
            error "charge_balance: the DC values change within swap state $state"
        }
        set ideal [balance::ideal $dc_l [expr {$dc_h - $dc_l}]]
        set steps [llength $ds]
        set sampled [balance::ideal [expr {$sampled_vbe / $steps}] [expr {$sampled_dvbe / $steps}]]
        lappend results [list $state $mu $c $a $eps $rms $ideal $sampled]
    }
    return [lsort -integer -index 0 $results]
}

# Figures in print order: name, value, format.
proc balance::figures {results} {
    lassign $results low high
    lassign $low  - mu_low  c_low  a_low  eps_low  rms_low  ideal_low  sampled_low
    lassign $high - mu_high c_high a_high eps_high rms_high ideal_high sampled_high
    set mu    [expr {($mu_low + $mu_high) / 2.0}]
    set ideal [expr {($ideal_low + $ideal_high) / 2.0}]
    return [list \
        mu_swap_low        $mu_low                                   %.6f \
        mu_swap_high       $mu_high                                  %.6f \
        mu                 $mu                                       %.6f \
        mu_ideal_swap_low  $ideal_low                                %.6f \
        mu_ideal_swap_high $ideal_high                               %.6f \
        mu_ideal           $ideal                                    %.6f \
        mu_error           [expr {abs($mu - $ideal)}]                %.6f \
        mu_error_swap_low  [expr {abs($mu_low - $ideal_low)}]        %.6f \
        mu_error_swap_high [expr {abs($mu_high - $ideal_high)}]      %.6f \
        swap_delta         [expr {abs($mu_high - $mu_low)}]          %.6f \
        mu_sampled         [expr {($sampled_low + $sampled_high) / 2.0}] %.6f \
        step_vbe_mv        [expr {1e3 * ($a_high - $a_low) / 2.0}]   %.4f \
        step_dvbe_mv       [expr {1e3 * ($c_low - $c_high) / 2.0}]   %.4f \
        eps                [expr {max($eps_low, $eps_high)}]         %.3e \
        fit_rms_uv         [expr {1e6 * max($rms_low, $rms_high)}]   %.2f]
}

proc balance::main {argv} {
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join [wave::env SIGNOFF_DIR] charge_balance.dat]}]
    foreach {name value format} [balance::figures [balance::measure [wave::read $path]]] {
        wave::figure $name $value $format
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {balance::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
