#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# channel_model.tcl  whole channel on transistors against the model
#-------------------------------------------------------------------------------
# Usage: tclsh benches/channel_model.tcl          (signoff command bench)
#        tclsh benches/channel_model.tcl DIR      (post only, on DIR/channel.dat)

set here [file dirname [file normalize [info script]]]
source [file join $here post channel.tcl]
source [file join $here .. trim model.tcl]
source [file join $here .. scripts model_params.tcl]

namespace eval channel_model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # cycles left out of each half's fit after reset and after the swap
    variable skip 8
}

#--- transistor deck -----------------------------------------------------------
# benches/channel.sp with the corner's header and cells: its own include of the
# schematic core is dropped, since the cells hold the drawn core's extraction.
proc channel_model::deck {header netlist} {
    return [model_params::bench_deck channel $header $netlist]
}

#--- charge balance of each half --------------------------------------------------
# Least squares of s(k+1) - s(k) = c + (a - c) b(k) - eps s(k) over the
# cycles first .. last - 1 of one half; mu = c / (c - a).
proc channel_model::half_mu {steps bits first last} {
    set rows {}
    for {set k $first} {$k < $last} {incr k} {
        set s [lindex $steps $k]
        set next [lindex $steps [expr {$k + 1}]]
        lappend rows [list [expr {$next - $s}] 1.0 [lindex $bits $k] [expr {-$s}]]
    }
    if {[llength $rows] < 8} { error "channel_model: too few cycles for a fit" }
    lassign [model_params::least_squares $rows] c difference eps
    set a [expr {$c + $difference}]
    if {$c * $a >= 0} { error "channel_model: the branch steps do not have opposite signs (a $a, c $c)" }
    return [expr {$c / ($c - $a)}]
}

# Returns {mean mu_low mu_high} of the transistor record.
proc channel_model::transistors {path vdd} {
    variable skip
    set data [wave::read $path]
    lassign [channel::bits $data $vdd] release edges bits swaps
    set count [llength $bits]
    set half [expr {$count / 2}]
    if {[lsearch [lrange $swaps 0 [expr {$half - 1}]] 1] >= 0 || [lsearch [lrange $swaps $half end] 0] >= 0} {
        error "channel_model: swap is not low for the first half and high for the second"
    }
    set t [wave::column $data time]
    set v1 [wave::column $data v1d]
    set steps [lmap edge $edges { wave::at $t $v1 $edge }]
    set low  [half_mu $steps $bits $skip [expr {$half - 1}]]
    set high [half_mu $steps $bits [expr {$half + $skip}] [expr {$count - 1}]]
    return [list [channel::mean $bits] $low $high]
}

#--- model ---------------------------------------------------------------------------
proc channel_model::model {dir params temperature vdd} {
    variable root
    set image [model::build [file join $dir model]]
    set record [lindex [model::run $image $params [list [list $temperature $vdd 16 $channel::cycles]] $dir channel] 0]
    return [list [expr {double([dict get $record ones]) / $channel::cycles}] \
                 [dict get $record mu_low] [dict get $record mu_high]]
}

proc channel_model::report {transistor model} {
    lassign $transistor mean low high
    lassign $model model_mean model_low model_high
    wave::figure mean             $mean
    wave::figure model_mean       $model_mean
    wave::figure mean_delta       [expr {abs($mean - $model_mean)}]
    wave::figure mu_low           $low %.6f
    wave::figure mu_high          $high %.6f
    wave::figure model_mu_low     $model_low %.6f
    wave::figure model_mu_high    $model_high %.6f
    set low_delta  [expr {abs($low - $model_low)}]
    set high_delta [expr {abs($high - $model_high)}]
    wave::figure mu_low_delta     $low_delta %.6f
    wave::figure mu_high_delta    $high_delta %.6f
    wave::figure half_mu_delta    [expr {max($low_delta, $high_delta)}] %.6f
}

proc channel_model::main {arguments} {
    set dir [expr {[llength $arguments] > 0 ? [file normalize [lindex $arguments 0]] : [wave::env SIGNOFF_DIR]}]
    set vdd [wave::env SIGNOFF_VDD]
    set temperature [wave::env SIGNOFF_TEMP]

    # Model parameters by the command of model_error, with the branch charges
    # taken at this run's temperature and supply only.
    set params [file join $dir model_params.txt]
    if {[llength $arguments] == 0 || ![file exists $params]} {
        lassign [model_params::measure [file join $dir params] [list [list $temperature $vdd 16]]] values report
        model_params::write $params $values [model_params::note]
        puts "channel_model: [model_params::note]"
        foreach item $report {
            lassign $item name value format
            wave::figure $name $value $format
        }
    }

    set data [file join $dir channel.dat]
    if {[llength $arguments] == 0} {
        set deck [deck [wave::env SIGNOFF_HEADER] [wave::env SIGNOFF_NETLIST]]
        set before $model_params::cpu
        model_params::simulate $dir channel $deck
        wave::figure channel_cpu_s [expr {$model_params::cpu - $before}] %.0f
    }
    report [transistors $data $vdd] [model $dir $params $temperature $vdd]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {channel_model::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
