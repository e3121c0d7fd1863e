#-------------------------------------------------------------------------------
# model.tcl  build, run and read the real-number model
#-------------------------------------------------------------------------------

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable fields {index temperature vdd code cycles ones ones_low ones_high
                     residue v1_half v1_end mu_low mu_high}
}

proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

#--- build and run ---------------------------------------------------------------
proc model::build {dir} {
    variable root
    if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} {
        error "model: iverilog or vvp is not on PATH"
    }
    file mkdir $dir
    set image [file join $dir giatherm_model.vvp]
    if {[catch {exec iverilog -g2012 -o $image \
            [file join $root model giatherm_model.sv] \
            [file join $root model model_run.sv] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $image
}

# cases: list of {temperature vdd code cycles}. Returns the parsed cases.
# extra: more plusargs, for example +swap_off
proc model::run {image params cases dir {tag run} {extra {}}} {
    if {![file readable $params]} { error "model: no parameter file $params" }
    set text ""
    foreach case $cases {
        lassign $case temperature vdd code cycles
        append text [format "%.3f %.4f %d %d\n" $temperature $vdd $code $cycles]
    }
    set case_path [file join $dir $tag.cases]
    set out_path  [file join $dir $tag.out]
    write_text $case_path $text
    file delete -force $out_path
    if {[catch {exec vvp -n $image +model_params=$params +cases=$case_path +out=$out_path {*}$extra 2>@1} message]} {
        error "model: vvp failed: $message"
    }
    if {[regexp {FATAL|ERROR} $message]} { error "model: vvp reported: $message" }
    return [parse_file $out_path $cases]
}

#--- output ------------------------------------------------------------------------
proc model::parse_file {path cases} {
    if {![file exists $path]} { error "model output $path is missing" }
    return [parse [read_text $path] $cases]
}

# Each case line must match its request, in order, and the closing line must
# count them all, so a short, padded or garbled output never yields a figure.
proc model::parse {text cases} {
    variable fields
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match "#*" $line] && ![string match "bits *" $line]} {
            lappend lines [string trim $line]
        }
    }
    if {[llength $lines] == 0} { error "model output is empty" }
    set last [lindex $lines end]
    if {![regexp {^end (\d+)$} $last -> total]} {
        error "model output is truncated: no closing line after [expr {[llength $lines]}] lines"
    }
    set lines [lrange $lines 0 end-1]
    if {$total != [llength $lines] || $total != [llength $cases]} {
        error "model output is truncated: $total cases closed, [llength $lines] present, [llength $cases] asked"
    }

    set result {}
    set index 0
    foreach line $lines case $cases {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "case" || [llength $words] != [llength $fields] + 1} {
            error "model output line [expr {$index + 1}] is garbled: $line"
        }
        set record {}
        foreach name $fields word [lrange $words 1 end] {
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                error "model output line [expr {$index + 1}] is garbled: $name is '$word'"
            }
            dict set record $name $word
        }
        lassign $case temperature vdd code cycles
        if {[dict get $record index] != $index
            || abs([dict get $record temperature] - $temperature) > 1e-3
            || abs([dict get $record vdd] - $vdd) > 1e-4
            || [dict get $record code] != $code
            || [dict get $record cycles] != $cycles} {
            error "model output line [expr {$index + 1}] does not answer case $index ($case): $line"
        }
        set ones [dict get $record ones]
        if {$ones < 0 || $ones > $cycles
            || $ones != [dict get $record ones_low] + [dict get $record ones_high]} {
            error "model output line [expr {$index + 1}] is garbled: inconsistent counts"
        }
        lappend result $record
        incr index
    }
    return $result
}

#--- scaling -------------------------------------------------------------------------
proc model::scaling {{path ""}} {
    variable root
    if {$path eq ""} { set path [file join $root model scaling.spice] }
    if {![file readable $path]} { error "model: cannot read scaling $path" }
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\.param\s+(scale_[ab])\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { error "model: $path: $name is not a number" }
            dict set found $name $value
        }
    }
    foreach name {scale_a scale_b} {
        if {![dict exists $found $name]} { error "model: $path has no $name" }
    }
    return [list [dict get $found scale_a] [dict get $found scale_b]]
}

# Reading of one case with the fixed scaling, counted or free of the residue.
proc model::reading {record scaling {free 0}} {
    lassign $scaling a b
    set ones [dict get $record ones]
    if {$free} { set ones [expr {$ones - [dict get $record residue]}] }
    return [expr {$a * double($ones) / [dict get $record cycles] - $b}]
}
