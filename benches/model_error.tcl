#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# model_error.tcl  temperature error after one-point trim, on the model
#-------------------------------------------------------------------------------
# Usage: tclsh benches/model_error.tcl   (signoff command bench)

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim trim.tcl]
source [file join $here .. scripts model_params.tcl]

namespace eval model_error {}

proc model_error::figure {name value {format %.3f}} {
    puts "$name = [format $format $value]"
}

proc model_error::part {} {
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : 0}]
    return "[model_params::env SIGNOFF_CORNER]_$seed"
}

# The worst signed error of a set of records at their own temperatures.
proc model_error::worst {records scaling {free 0}} {
    set errors {}
    foreach record $records {
        set temperature [dict get $record temperature]
        set where [format "%.0f C %.2f V" $temperature [dict get $record vdd]]
        lappend errors [list [expr {[model::reading $record $scaling $free] - $temperature}] $where]
    }
    return [trim::worst $errors]
}

proc model_error::main {} {
    set dir [model_params::env SIGNOFF_DIR]
    set start [clock milliseconds]

    # parameters from this corner's and sample's block simulations
    lassign [model_params::measure [file join $dir params]] params report
    set path [file join $dir model_params.txt]
    model_params::write $path $params [model_params::note]
    puts "model_error: [model_params::note]"
    foreach item $report {
        lassign $item name value format
        figure $name $value $format
    }

    set model_start [clock milliseconds]
    set image [model::build [file join $dir model]]
    set scaling [model::scaling]
    set runner [list trim::run_model $image $path $dir]

    # untrimmed spread at code 16
    set cases [trim::sweep_cases 16]
    lappend cases [list $trim::trim_temperature $trim::trim_supply 16 $trim::cycles]
    set untrimmed [{*}$runner $cases untrimmed]
    set reading [model::reading [lindex $untrimmed end] $scaling]
    lassign [worst [lrange $untrimmed 0 end-1] $scaling] untrimmed_error untrimmed_where
    figure untrimmed_error_c [expr {abs($untrimmed_error)}]
    puts "model_error: untrimmed worst at $untrimmed_where"
    figure untrimmed_reading_c $reading

    # trim at 27 C and 1.2 V, then -40 to 85 C at every supply
    set status [catch {trim::procedure $runner $scaling [file join $dir trim_codes.txt] [part]} result]
    if {$status && ![string match "*out of trim range*" $result]} { error $result }
    if {!$status} { set trimming [dict get $result trimming] } else {
        set trimming [{*}$runner [trim::trim_cases] range]
    }

    # the range that the trim reaches at 27 C
    set reach {}
    foreach record $trimming {
        if {[dict get $record code] in {0 31}} { lappend reach [model::reading $record $scaling] }
    }
    set low  [tcl::mathfunc::min {*}$reach]
    set high [tcl::mathfunc::max {*}$reach]
    figure trim_reach_low_c $low
    figure trim_reach_high_c $high
    if {$status} { error $result }
    if {$trim::trim_temperature < $low || $trim::trim_temperature > $high} {
        error "model_error: the trim reaches $low to $high C at 27 C, so the untrimmed reading $reading C cannot be trimmed"
    }

    lassign [dict get $result worst] error where
    lassign [dict get $result worst_free] free free_where
    figure trim_code [dict get $result code] %d
    figure trim_reading_c [dict get $result reading]
    figure error_c [expr {abs($error)}]
    puts "model_error: worst after trim at $where"

    # count residue: the same conversions with the residue taken out
    figure error_residue_free_c [expr {abs($free)}]
    figure residue_share_c [expr {abs($error) - abs($free)}]
    lassign $scaling scale_a
    set largest 0.0
    foreach record [{*}$runner [trim::sweep_cases [dict get $result code]] residue] {
        set size [expr {abs([dict get $record residue]) * $scale_a / [dict get $record cycles]}]
        if {$size > $largest} { set largest $size }
    }
    figure residue_largest_c $largest

    # the same loop without the swap, for comparison
    set largest 0.0
    foreach record [model::run $image $path [trim::sweep_cases [dict get $result code]] $dir no_swap +swap_off] {
        set size [expr {abs([dict get $record residue]) * $scale_a / [dict get $record cycles]}]
        if {$size > $largest} { set largest $size }
    }
    figure residue_largest_no_swap_c $largest

    figure model_wall_s [expr {([clock milliseconds] - $model_start) / 1000.0}] %.1f
    figure bench_wall_s [expr {([clock milliseconds] - $start) / 1000.0}] %.1f
}

if {[catch {model_error::main} message]} {
    puts stderr $message
    exit 1
}
