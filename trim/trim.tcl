#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# trim.tcl  one-point production trim on the model
#-------------------------------------------------------------------------------
# Usage: tclsh trim/trim.tcl PARAMS TABLE PART

source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval trim {
    variable trim_temperature 27.0
    variable trim_supply      1.2
    variable supplies         {1.08 1.2 1.32}
    variable cycles           4096
    variable first_code       0
    variable last_code        31
}

#--- cases -----------------------------------------------------------------------
proc trim::trim_cases {} {
    variable trim_temperature
    variable trim_supply
    variable cycles
    variable first_code
    variable last_code
    set cases {}
    for {set code $first_code} {$code <= $last_code} {incr code} {
        lappend cases [list $trim_temperature $trim_supply $code $cycles]
    }
    return $cases
}

proc trim::sweep_cases {code} {
    variable supplies
    variable cycles
    set cases {}
    foreach vdd $supplies {
        for {set temperature -40} {$temperature <= 85} {incr temperature 5} {
            lappend cases [list $temperature $vdd $code $cycles]
        }
    }
    return $cases
}

#--- decisions -------------------------------------------------------------------
# errors: list of {error where}. The worst is the largest magnitude; of equal
# magnitudes the one that sorts first by where, so the order never matters.
proc trim::worst {errors} {
    if {[llength $errors] == 0} { error "trim: no errors to judge" }
    set best ""
    foreach item $errors {
        lassign $item value where
        if {![string is double -strict $value] || [string match -nocase *n* $value]} { error "trim: error '$value' at $where is not a number" }
        if {$best eq ""} { set best $item; continue }
        set magnitude [expr {abs($value)}]
        set top [expr {abs([lindex $best 0])}]
        if {$magnitude > $top || ($magnitude == $top && [string compare $where [lindex $best 1]] < 0)} {
            set best $item
        }
    }
    return $best
}

# The code whose reading at the trim temperature is closest to it; of equal
# distances the code nearer 16. Returns {code reading}.
proc trim::pick_code {records scaling} {
    variable trim_temperature
    set best ""
    foreach record $records {
        set code [dict get $record code]
        set reading [model::reading $record $scaling]
        set distance [expr {abs($reading - $trim_temperature)}]
        set key [list $distance [expr {abs($code - 16)}] $code]
        if {$best eq "" || [compare_keys $key [lindex $best 0]] < 0} {
            set best [list $key $code $reading]
        }
    }
    if {$best eq ""} { error "trim: no trim readings" }
    return [lrange $best 1 2]
}

proc trim::compare_keys {left right} {
    foreach a $left b $right {
        if {$a < $b} { return -1 }
        if {$a > $b} { return 1 }
    }
    return 0
}

proc trim::check_range {code reading} {
    variable first_code
    variable last_code
    if {$code <= $first_code || $code >= $last_code} {
        error "trim: out of trim range: best code $code reads [format %.3f $reading] C at the trim point, so the part is not trimmed"
    }
}

#--- table -------------------------------------------------------------------------
# One line a part, replaced when the part is trimmed again.
proc trim::write_table {path part code reading} {
    set header "# part  code  reading at 27 C (C)"
    set lines [list $header]
    if {[file exists $path]} {
        foreach line [split [model::read_text $path] \n] {
            if {$line eq "" || [string match "#*" $line]} { continue }
            if {[lindex $line 0] ne $part} { lappend lines $line }
        }
    }
    lappend lines [format "%-24s %2d  %8.3f" $part $code $reading]
    file mkdir [file dirname $path]
    model::write_text $path.partial "[join $lines \n]\n"
    file rename -force $path.partial $path
}

#--- procedure -----------------------------------------------------------------------
# runner is a command prefix called with a list of cases and a tag; it returns
# the model's records for those cases.
proc trim::procedure {runner scaling table part} {
    variable trim_supply
    set trimming [{*}$runner [trim_cases] trim]
    lassign [pick_code $trimming $scaling] code reading
    check_range $code $reading
    write_table $table $part $code $reading

    set errors {}
    set free_errors {}
    foreach record [{*}$runner [sweep_cases $code] sweep] {
        set temperature [dict get $record temperature]
        set where [format "%.0f C %.2f V" $temperature [dict get $record vdd]]
        lappend errors [list [expr {[model::reading $record $scaling] - $temperature}] $where]
        lappend free_errors [list [expr {[model::reading $record $scaling 1] - $temperature}] $where]
    }
    return [dict create code $code reading $reading worst [worst $errors] \
                worst_free [worst $free_errors] trimming $trimming]
}

proc trim::run_model {image params dir cases tag} {
    return [model::run $image $params $cases $dir $tag]
}

proc trim::main {arguments} {
    if {[llength $arguments] != 3} { error "usage: tclsh trim/trim.tcl PARAMS TABLE PART" }
    lassign $arguments params table part
    set params [file normalize $params]
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base trim.[pid]]
    try {
        set image [model::build $dir]
        set result [procedure [list trim::run_model $image $params $dir] [model::scaling] $table $part]
    } finally {
        file delete -force $dir
    }
    lassign [dict get $result worst] value where
    puts "trim_code = [dict get $result code]"
    puts [format "trim_reading_c = %.3f" [dict get $result reading]]
    puts [format "error_c = %.3f" [expr {abs($value)}]]
    puts "worst at $where"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
