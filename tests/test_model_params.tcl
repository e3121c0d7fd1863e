#-------------------------------------------------------------------------------
# test_model_params.tcl  tests of the model's parameter extraction
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] giatherm-params-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]
source [file join $root trim model.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance} }

#--- fits --------------------------------------------------------------------------
test lsq-known {least squares returns an exact plane} -body {
    set rows {}
    foreach x {0 1 2 3 4} {
        foreach y {0 1 3} { lappend rows [list [expr {2.5 * $x - 1.5 * $y + 0.25}] $x $y 1.0] }
    }
    lmap value [model_params::least_squares $rows] { format %.9f $value }
} -result {2.500000000 -1.500000000 0.250000000}

test fit-vbe-known {the VBE fit returns its own equation's parameters} -body {
    set points {}
    for {set t -40} {$t <= 85} {incr t 5} {
        set x [expr {($t + 273.15) / 300.15}]
        lappend points [list $t [expr {1.2 * (1 - $x) + 0.59 * $x - 4.1 * [model_params::thermal $t] * log($x)}]]
    }
    lassign [model_params::fit_vbe $points] vg0 vbe_ref eta worst
    list [format %.6f $vg0] [format %.6f $vbe_ref] [format %.4f $eta] [expr {$worst < 1e-9}]
} -result {1.200000 0.590000 4.1000 1}

test fit-ratio-known {the dVBE fit returns ln(8 r) and its slope} -body {
    set points {}
    for {set t -40} {$t <= 85} {incr t 5} {
        lappend points [list $t [expr {[model_params::thermal $t] * (2.1 + 2e-4 * ($t + 273.15 - 300.15))}]]
    }
    lassign [model_params::fit_ratio $points] l0 l1 worst
    list [format %.6f $l0] [format %.3e $l1] [expr {$worst < 1e-9}]
} -result {2.100000 2.000e-04 1}

test fit-trim-known {the trim fit returns each bit's step} -body {
    set vt [model_params::thermal 27]
    set steps {0.04 0.079 0.16 0.31 0.62}
    set points {}
    for {set code 0} {$code < 32} {incr code} {
        set ln 0.0
        foreach bit {0 1 2 3 4} step $steps {
            set ln [expr {$ln + ((($code >> $bit) & 1) - ($bit == 4)) * $step}]
        }
        lappend points [list $code [expr {0.6 + $vt * $ln}] 0.6]
    }
    lmap value [model_params::fit_trim $points] { format %.6f $value }
} -result {0.040000 0.079000 0.160000 0.310000 0.620000 0.000000}

#--- branch charges -----------------------------------------------------------------
# Steps of a core with known gains and unswapped parts, at three temperatures
# and both swap states, with the npn pair unequal between the states.
set caps {49e-15 492e-15 984e-15}
proc core_points {gv f_v g0 g1 f_s {g2 0.0}} {
    lassign $::caps cv cs cint
    set points {}
    foreach t {-40 27 85} {
        foreach state {0 1} {
            set sign [expr {$state ? -1.0 : 1.0}]
            set vt [model_params::thermal $t]
            set vbe [expr {0.6 - 0.0018 * ($t - 27) + 0.001 * $state}]
            set dvbe [expr {$vt * (2.08 + 0.01 * $state)}]
            set offset [expr {$t + 273.15 - 300.15}]
            set g [expr {$g0 + $g1 * $offset + $g2 * $offset * $offset}]
            set c [expr {$sign * $g * 2 * $cs / $cint * $dvbe + $f_s}]
            set a [expr {-$sign * $gv * 2 * $cv / $cint * $vbe + $f_v}]
            lappend points [list $t $state $c $a $vbe $dvbe]
        }
    }
    return $points
}

test fit-charges-known {the charge fit returns gains and unswapped parts} -body {
    lassign $caps cv cs cint
    set fit [model_params::fit_charges [core_points 1.002 3e-4 1.011 -2e-5 -1e-4 -7e-7] $cv $cs $cint]
    lassign $fit gv f_v g0 g1 g2 f_s worst
    list [format %.6f $gv] [format %.3e $f_v] [format %.6f $g0] [format %.3e $g1] [format %.3e $g2] \
         [format %.3e $f_s] [expr {$worst < 1e-12}]
} -result {1.002000 3.000e-04 1.011000 -2.000e-05 -7.000e-07 -1.000e-04 1}

test fit-charges-other {other gains give other answers} -body {
    lassign $caps cv cs cint
    lassign [model_params::fit_charges [core_points 0.99 -2e-4 0.995 0.0 2e-4] $cv $cs $cint] gv f_v g0 g1 g2 f_s
    list [format %.6f $gv] [format %.3e $f_v] [format %.6f $g0] [format %.3e $f_s]
} -result {0.990000 -2.000e-04 0.995000 2.000e-04}

# The table must make the model take the core's own steps: each half's mu
# from the model equals c / (c - a) of the core at 27 C.
test charge-table-model {the model repeats the core's steps in both swap states} -body {
    lassign $caps cv cs cint
    set fit [model_params::fit_charges [core_points 1.002 3e-4 1.011 0.0 -1e-4] $cv $cs $cint]
    set table [model_params::charge_table $fit $cint]
    set text [model::read_text [file join $root tests cases model_params_ideal.txt]]
    foreach {name value} [concat $table [list cv $cv cs $cs cint $cint]] {
        regsub -line "^[string map {. \\.} $name]\\s+\\S+\$" $text "$name $value" text
    }
    # ideal front end at 27 C: VBE 0.65 V, dVBE kT/q ln 8, equal in both states
    set vt [model_params::thermal 27]
    set dvbe [expr {$vt * log(8.0)}]
    set path [file join $::scratch table.txt]
    model::write_text $path $text
    set image [model::build $::scratch]
    lassign [model::run $image $path {{27 1.2 16 256}} $::scratch table] record
    set result {}
    foreach state {0 1} name {mu_low mu_high} {
        set sign [expr {$state ? -1.0 : 1.0}]
        set c [expr {$sign * 1.011 * 2 * $cs / $cint * $dvbe - 1e-4}]
        set a [expr {-$sign * 1.002 * 2 * $cv / $cint * 0.65 + 3e-4}]
        lappend result [near [dict get $record $name] [expr {$c / ($c - $a)}] 2e-6]
    }
    set result
} -result {1 1}

test charge-table-model-hot {the gain's slope and curve reach the model at 85 C} -body {
    lassign $caps cv cs cint
    set fit [model_params::fit_charges [core_points 1.002 3e-4 1.011 -2e-5 -1e-4 -7e-7] $cv $cs $cint]
    set table [model_params::charge_table $fit $cint]
    set text [model::read_text [file join $root tests cases model_params_ideal.txt]]
    foreach {name value} [concat $table [list cv $cv cs $cs cint $cint]] {
        regsub -line "^[string map {. \\.} $name]\\s+\\S+\$" $text "$name $value" text
    }
    # ideal front end at 85 C: the VBE equation with 1.17 V, 0.65 V, eta 3.5
    set vt [model_params::thermal 85]
    set x [expr {358.15 / 300.15}]
    set vbe [expr {1.17 - (1.17 - 0.65) * $x - 3.5 * $vt * log($x)}]
    set dvbe [expr {$vt * log(8.0)}]
    set gain [expr {1.011 - 2e-5 * 58 - 7e-7 * 58 * 58}]
    set path [file join $::scratch hot.txt]
    model::write_text $path $text
    set image [model::build $::scratch]
    lassign [model::run $image $path {{85 1.2 16 256}} $::scratch hot] record
    set result {}
    foreach state {0 1} name {mu_low mu_high} {
        set sign [expr {$state ? -1.0 : 1.0}]
        set c [expr {$sign * $gain * 2 * $cs / $cint * $dvbe - 1e-4}]
        set a [expr {-$sign * 1.002 * 2 * $cv / $cint * $vbe + 3e-4}]
        lappend result [near [dict get $record $name] [expr {$c / ($c - $a)}] 2e-6]
    }
    set result
} -result {1 1}

#--- readers ----------------------------------------------------------------------------
proc sweep_file {name rows {mangle {}}} {
    set text " temp-sweep v(vbe_l) v(vbe_h)\n"
    for {set i 0} {$i < $rows} {incr i} {
        append text [format "%.9e %.9e %.9e\n" [expr {-40.0 + 5 * $i}] 0.6 0.655]
    }
    if {$mangle ne ""} { set text [string map $mangle $text] }
    set path [file join $::scratch $name]
    model::write_text $path $text
    return $path
}

test sweep-good {a whole sweep is read} -body {
    llength [model_params::read_sweep [sweep_file good.data 26]]
} -result 26

test sweep-short {a short sweep fails} -body {
    model_params::read_sweep [sweep_file short.data 20]
} -returnCodes error -match glob -result {*has 20 rows, 26 expected}

test sweep-garbled {a garbled value fails} -body {
    model_params::read_sweep [sweep_file garbled.data 26 {6.550000000e-01 nan}]
} -returnCodes error -match glob -result {*holds 'nan'}

test sweep-missing {a missing sweep fails} -body {
    model_params::read_sweep [file join $scratch none.data]
} -returnCodes error -result {model_params: none.data was not written}

test sweep-implausible {a front end without dVBE fails} -body {
    model_params::read_sweep [sweep_file flat.data 26 {6.550000000e-01 6.000000000e-01}]
} -returnCodes error -match glob -result {*implausible front-end output*}

test caps-missing {a log without every capacitor fails} -body {
    model_params::read_caps "cap cs_p 4.9e-13\ncap cs_n 4.9e-13\ncap cv_p 4.9e-14\n"
} -returnCodes error -match glob -result {*no capacitor cv_n*}

test caps-known {the capacitors are the means of the two sides} -body {
    lmap value [model_params::read_caps "cap cs_p 4.9e-13\ncap cs_n 5.1e-13\ncap cv_p 4.9e-14\ncap cv_n 5.1e-14\ncap cint_p 9.8e-13\ncap cint_n 1.02e-12\n"] {
        format %.3e $value
    }
} -result {5.000e-13 5.000e-14 1.000e-12}

test ota-out-of-range {an OTA far from its operating point fails} -body {
    model_params::read_ota "ota 5000 1e-3 0.5 0.0\n"
} -returnCodes error -match glob -result {*operating point out of range*}

#--- rerun after a stop --------------------------------------------------------------
# A stand-in ngspice on PATH: it stops like ngspice with 'timestep too small'
# unless the deck holds the rerun's options, and fails otherwise when the
# deck says so.
proc fake_ngspice {} {
    set bin [file join $::scratch bin]
    file mkdir $bin
    set script [file join $bin ngspice]
    model::write_text $script [join {
        {#!/bin/sh}
        {deck=$2}
        {if grep -q 'other failure' "$deck"; then echo 'Error: no such vector'; exit 1; fi}
        {if grep -q 'reltol=1e-3' "$deck" && ! grep -q 'stops always' "$deck"; then echo 'run done'; exit 0; fi}
        {echo 'doAnalyses: TRAN:  Timestep too small; time = 2.30795e-06, timestep = 2.5e-20: trouble with xfe.xqa1'}
        {exit 1}
    } \n]\n
    file attributes $script -permissions 0755
    return $bin
}

proc with_fake {body} {
    set saved [list $::env(PATH) [expr {[info exists ::env(SIGNOFF_HEADER)] ? $::env(SIGNOFF_HEADER) : ""}]]
    set ::env(PATH) "[fake_ngspice]:$::env(PATH)"
    set ::env(SIGNOFF_HEADER) [file join $::scratch header.spice]
    set model_params::reruns {}
    try { uplevel 1 $body } finally { lassign $saved ::env(PATH) ::env(SIGNOFF_HEADER) }
}

test rerun-after-stop {a stopped run is run again once with the rerun options} -body {
    with_fake {
        set dir [file join $scratch rerun1]
        file mkdir $dir
        set log [model_params::simulate $dir deck "title\nv1 a 0 1\n.end\n" $model_params::charge_rerun]
        list [string trim $log] [llength $model_params::reruns] [lindex $model_params::reruns 0 2] \
            [string match "*\n$model_params::charge_rerun\n.end\n" [model::read_text [file join $dir deck.sp]]]
    }
} -result {{run done} 1 2.30795e-06 1}

test rerun-stops-again {a run that stops again fails} -body {
    with_fake {
        set dir [file join $scratch rerun2]
        file mkdir $dir
        model_params::simulate $dir deck "title\n* stops always\n.end\n" $model_params::charge_rerun
    }
} -returnCodes error -match glob -result {*Timestep too small*}

test rerun-other-error {another failure is not run again} -body {
    with_fake {
        set dir [file join $scratch rerun3]
        file mkdir $dir
        catch {model_params::simulate $dir deck "title\n* other failure\n.end\n" $model_params::charge_rerun} message
        list [llength $model_params::reruns] [string match "*no such vector*" $message]
    }
} -result {0 1}

test no-rerun-without-options {without rerun options a stop fails at once} -body {
    with_fake {
        set dir [file join $scratch rerun4]
        file mkdir $dir
        catch {model_params::simulate $dir deck "title\n.end\n"} message
        list [llength $model_params::reruns] [string match "*Timestep too small*" $message]
    }
} -result {0 1}

foreach file [glob -nocomplain -directory $scratch *] { file delete -force $file }
cleanupTests
file delete -force $scratch
