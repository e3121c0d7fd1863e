#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# fit_scaling.tcl  linear temperature scaling from the front end
#-------------------------------------------------------------------------------
# Usage: tclsh scripts/fit_scaling.tcl [--model PARAMS] [output]
#        (default model/scaling.spice; PARAMS from model_error at typical)

source [file join [file dirname [file normalize [info script]]] .. trim model.tcl]

namespace eval fit_scaling {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable alpha 10.0

    # typical corner
    variable vdd     1.2
    variable corner  {
        cornerMOSlv.lib mos_tt
        cornerRES.lib   res_typ
        cornerCAP.lib   cap_typ
        cornerHBT.lib   hbt_typ
    }
    variable osdi    {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}

    # sweep written by benches/fe_sweep.sp
    variable t_first -40.0
    variable t_step  5.0
    variable t_count 26
}

#--- simulation ----------------------------------------------------------------

proc fit_scaling::kit_path {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory [file join $kit models]]} {
        error "no ngspice models under $kit"
    }
    return $kit
}

# The deck is the title line of benches/fe_sweep.sp, then the kit, supply and
# cell lines, then the rest of that deck.
proc fit_scaling::make_deck {kit} {
    variable root
    variable vdd
    variable corner

    set bench [model::read_text [file join $root benches fe_sweep.sp]]
    set split [string first "\n" $bench]
    set deck  "[string range $bench 0 $split]"
    foreach {library section} $corner {
        append deck ".lib [file join $kit models $library] $section\n"
    }
    append deck ".param vdd=$vdd\n"
    append deck ".options method=gear reltol=1e-4\n"
    foreach cell {bias front_end} {
        append deck ".include [file join $root cells $cell.spice]\n"
    }
    append deck [string range $bench [expr {$split + 1}] end]
    return $deck
}

proc fit_scaling::make_spiceinit {kit} {
    variable osdi
    set text ""
    foreach library $osdi {
        append text "osdi '[file join $kit osdi $library]'\n"
    }
    return $text
}

proc fit_scaling::simulate {} {
    set kit [kit_path]
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set run  [file join $base fit_scaling.[pid]]
    file delete -force $run
    file mkdir $run
    set here [pwd]
    try {
        model::write_text [file join $run .spiceinit] [make_spiceinit $kit]
        model::write_text [file join $run fe_sweep.sp] [make_deck $kit]
        cd $run
        if {[catch {exec ngspice -b fe_sweep.sp >& fe_sweep.log} message]} {
            set tail [lrange [split [model::read_text fe_sweep.log] "\n"] end-20 end]
            error "ngspice failed ($message), the log ends:\n[join $tail "\n"]"
        }
        foreach line [split [model::read_text fe_sweep.log] "\n"] {
            if {[regexp -nocase {^\s*error|simulation interrupted|dc solution failed|timestep too small|transient op} $line]} {
                error "ngspice reported: $line"
            }
        }
        if {![file exists fe_sweep.data]} {
            error "ngspice wrote no fe_sweep.data"
        }
        set data [model::read_text fe_sweep.data]
    } finally {
        cd $here
        file delete -force $run
    }
    return $data
}

#--- analysis ------------------------------------------------------------------

# Returns a list of {temperature vbe dvbe}. Any deviation from the expected
# sweep is an error, so a short or garbled run never yields a fit.
proc fit_scaling::parse_sweep {text} {
    variable t_first
    variable t_step
    variable t_count

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 2} {
        error "sweep data is empty"
    }
    set header [string tolower [lindex $lines 0]]
    if {![string match "*temp*" $header] || ![string match "*v(vbe_l)*v(vbe_h)*" $header]} {
        error "unexpected sweep header: [lindex $lines 0]"
    }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $t_count} {
        error "sweep has [llength $rows] rows, expected $t_count"
    }

    set points {}
    set index 0
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 3} {
            error "sweep row $index is not three numbers: $row"
        }
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
                error "sweep row $index holds a non-number: $row"
            }
        }
        lassign $fields temperature vbe_l vbe_h
        set expected [expr {$t_first + $index * $t_step}]
        if {abs($temperature - $expected) > 1e-6} {
            error "sweep row $index is at $temperature C, expected $expected C"
        }
        set dvbe [expr {$vbe_h - $vbe_l}]
        if {$vbe_l < 0.3 || $vbe_l > 0.95 || $dvbe < 0.02 || $dvbe > 0.1} {
            error "implausible front-end output at $temperature C: VBE $vbe_l V, dVBE $dvbe V"
        }
        lappend points [list $temperature $vbe_l $dvbe]
        incr index
    }
    return $points
}

proc fit_scaling::bitstream_mean {vbe dvbe} {
    variable alpha
    return [expr {$alpha * $dvbe / ($vbe + $alpha * $dvbe)}]
}

# Least-squares line T = a * mu - b through {temperature vbe dvbe} points.
# Returns {a b worst_residual}.
proc fit_scaling::fit_line {points} {
    set pairs {}
    foreach point $points {
        lassign $point temperature vbe dvbe
        lappend pairs [list $temperature [bitstream_mean $vbe $dvbe]]
    }
    return [fit_mu $pairs]
}

# The same line through {temperature mu} pairs.
proc fit_scaling::fit_mu {pairs} {
    set count [llength $pairs]
    if {$count < 3} {
        error "too few points for a fit"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach pair $pairs {
        lassign $pair temperature mu
        set sum_x [expr {$sum_x + $mu}]
        set sum_y [expr {$sum_y + $temperature}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]

    set sxx 0.0
    set sxy 0.0
    foreach pair $pairs {
        lassign $pair temperature mu
        set dx [expr {$mu - $mean_x}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($temperature - $mean_y)}]
    }
    if {$sxx <= 0.0} {
        error "bitstream mean does not vary with temperature"
    }
    set a [expr {$sxy / $sxx}]
    set b [expr {$a * $mean_x - $mean_y}]

    set worst 0.0
    foreach pair $pairs {
        lassign $pair temperature mu
        set residual [expr {abs($a * $mu - $b - $temperature)}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    return [list $a $b $worst]
}

#--- on the model ----------------------------------------------------------------
# Residue-free mean of the model at code 16 and 1.2 V over the sweep's
# temperatures, as {temperature mu} pairs.
proc fit_scaling::model_pairs {params} {
    variable root
    variable vdd
    variable t_first
    variable t_step
    variable t_count
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base fit_scaling_model.[pid]]
    set cases {}
    for {set index 0} {$index < $t_count} {incr index} {
        lappend cases [list [expr {$t_first + $index * $t_step}] $vdd 16 4096]
    }
    try {
        set image [model::build $dir]
        set records [model::run $image $params $cases $dir scaling]
    } finally {
        file delete -force $dir
    }
    set pairs {}
    foreach record $records {
        set ones [expr {[dict get $record ones] - [dict get $record residue]}]
        lappend pairs [list [dict get $record temperature] [expr {$ones / double([dict get $record cycles])}]]
    }
    return $pairs
}

proc fit_scaling::model_text {a b worst {source "the front end's DC sweep at the typical\n* corner with alpha = 10"}} {
    set rule "*[string repeat - 79]"
    set text ""
    append text "* Generated by scripts/fit_scaling.tcl. Do not edit, run the script again.\n"
    append text "$rule\n"
    append text "* scaling.spice  temperature scaling of the bitstream mean\n"
    append text "$rule\n"
    append text "* T \[C\] = scale_a * mu - scale_b, least squares at trim code 16, 1.2 V,\n"
    append text "* -40 to 85 C, on $source.\n"
    append text "* Worst residual [format %.3f $worst] C.\n"
    append text ".param scale_a = [format %.4f $a]\n"
    append text ".param scale_b = [format %.4f $b]\n"
    return $text
}

#--- main ----------------------------------------------------------------------

proc fit_scaling::main {arguments} {
    variable root
    set params ""
    if {[lindex $arguments 0] eq "--model"} {
        set params [file normalize [lindex $arguments 1]]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] > 1 || ($params eq "" && [lsearch $arguments --model] >= 0)} {
        error "usage: tclsh scripts/fit_scaling.tcl \[--model PARAMS\] \[output\]"
    }
    set output [file join $root model scaling.spice]
    if {[llength $arguments] == 1} {
        set output [file normalize [lindex $arguments 0]]
    }

    if {$params eq ""} {
        lassign [fit_line [parse_sweep [simulate]]] a b worst
        set text [model_text $a $b $worst]
    } else {
        lassign [fit_mu [model_pairs $params]] a b worst
        set text [model_text $a $b $worst \
            "the model's residue-free mean with the parameters of\n* the typical corner without mismatch (model_error)"]
    }

    file mkdir [file dirname $output]
    set partial $output.partial
    model::write_text $partial $text
    file rename -force $partial $output
    puts [format "scale_a = %.4f" $a]
    puts [format "scale_b = %.4f" $b]
    puts [format "worst_residual_c = %.3f" $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit_scaling::main $argv} message]} {
        puts stderr "fit_scaling: $message"
        exit 1
    }
}
