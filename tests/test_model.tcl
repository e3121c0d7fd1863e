#-------------------------------------------------------------------------------
# test_model.tcl  tests of the real-number model in Icarus
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] giatherm-model-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim model.tcl]

set image [model::build $scratch]
set ideal_text [model::read_text [file join $root tests cases model_params_ideal.txt]]

# Parameter file from the ideal one, with NAME VALUE pairs replaced for every
# supply and swap state (NAME.*.*), or for one entry when fully indexed.
proc params {overrides} {
    global ideal_text scratch
    set text $ideal_text
    foreach {name value} $overrides {
        set pattern [string map {. \\. * [0-9]} $name]
        set count [regsub -all -line "^($pattern)\\s+\\S+\$" $text "\\1 $value" text]
        if {$count == 0} { error "test: no parameter $name" }
    }
    set path [file join $scratch params[incr ::serial].txt]
    model::write_text $path $text
    return $path
}

proc run {overrides cases} {
    global image scratch
    return [model::run $image [params $overrides] $cases $scratch case$::serial]
}

# Ideal charge balance: mu = 10 dVBE / (VBE + 10 dVBE), VBE from the fit's
# equation with vg0 1.17 V, 0.65 V at 300.15 K, eta 3.5, ln(I/I16) from code.
proc ideal_mu {celsius code} {
    set kelvin [expr {$celsius + 273.15}]
    set vt [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set steps [expr {$code - 16}]
    set vbe [expr {1.17 - (1.17 - 0.65) * $kelvin / 300.15 - 3.5 * $vt * log($kelvin / 300.15) + $vt * $steps * log(1.04)}]
    set dvbe [expr {$vt * log(8.0)}]
    return [expr {10.0 * $dvbe / ($vbe + 10.0 * $dvbe)}]
}

set serial 0

#--- charge balance ---------------------------------------------------------------
test model-balance {counts follow the charge balance over temperature} -body {
    set result {}
    foreach record [run {} {{-40 1.2 16 4096} {27 1.2 16 4096} {85 1.2 16 4096}}] {
        set expected [expr {4096 * [ideal_mu [dict get $record temperature] 16]}]
        lappend result [expr {abs([dict get $record ones] - $expected) <= 3}]
    }
    set result
} -result {1 1 1}

test model-residue {ones less the residue is the exact balance} -body {
    set result {}
    foreach record [run {} {{-40 1.2 16 4096} {27 1.2 9 4096} {85 1.32 23 4096}}] {
        set expected [expr {4096 * [ideal_mu [dict get $record temperature] [dict get $record code]]}]
        lappend result [expr {abs([dict get $record ones] - [dict get $record residue] - $expected) < 0.01}]
    }
    set result
} -result {1 1 1}

test model-trim-direction {more current lowers the count, by the trim's steps} -body {
    lassign [run {} {{27 1.2 0 4096} {27 1.2 31 4096}}] low high
    set exact_low  [expr {[dict get $low ones]  - [dict get $low residue]}]
    set exact_high [expr {[dict get $high ones] - [dict get $high residue]}]
    list [expr {$exact_low > $exact_high}] \
         [expr {abs($exact_low - 4096 * [ideal_mu 27 0]) < 0.01}] \
         [expr {abs($exact_high - 4096 * [ideal_mu 27 31]) < 0.01}]
} -result {1 1 1}

test model-residue-no-swap {without the swap the residue is the v1 change alone} -body {
    set path [params {}]
    set result {}
    foreach record [model::run $image $path {{-40 1.2 16 4096} {85 1.08 16 4096}} $scratch noswap +swap_off] {
        set expected [expr {4096 * [ideal_mu [dict get $record temperature] 16]}]
        lappend result [expr {abs([dict get $record ones] - [dict get $record residue] - $expected) < 0.01}]
    }
    set result
} -result {1 1}

#--- swap ------------------------------------------------------------------------------
test model-swap-npn {a dVBE error of one swap state shows in its half only} -body {
    set up [expr {log(8.0) * 1.01}]
    lassign [run [list ln_ratio.*.0 $up] {{27 1.2 16 4096}}] record
    set ideal [ideal_mu 27 16]
    list [expr {[dict get $record mu_low] > $ideal + 0.002}] \
         [expr {abs([dict get $record mu_high] - $ideal) < 1e-6}]
} -result {1 1}

test model-swap-offset {an OTA offset moves the halves apart and cancels in the mean} -body {
    lassign [run {ota_offset 1e-3} {{27 1.2 16 4096}}] record
    set ideal [ideal_mu 27 16]
    set low  [dict get $record mu_low]
    set high [dict get $record mu_high]
    list [expr {$low > $ideal + 5e-4}] [expr {$high < $ideal - 5e-4}] \
         [expr {abs(($low + $high) / 2 - $ideal) < 5e-5}]
} -result {1 1 1}

test model-comparator-offset {a comparator offset stays in the loop's residue} -body {
    lassign [run {cmp_offset 0.01} {{27 1.2 16 4096}}] record
    set exact [expr {[dict get $record ones] - [dict get $record residue]}]
    expr {abs($exact - 4096 * [ideal_mu 27 16]) < 0.01}
} -result 1

test model-fixed-charge {a fixed charge on the dVBE branch raises the count} -body {
    lassign [run {fixed_dvbe.*.* 1e-15} {{27 1.2 16 4096}}] record
    set exact [expr {([dict get $record ones] - [dict get $record residue]) / 4096.0}]
    set kelvin 300.15
    set vt [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set qs [expr {2 * 492e-15 * $vt * log(8.0) + 1e-15}]
    set qv [expr {2 * 49.2e-15 * 0.65}]
    expr {abs($exact - $qs / ($qs + $qv)) < 1e-5}
} -result 1

test model-supply {parameters are interpolated between supplies} -body {
    set path [params {vbe_ref.1.* 0.66 vbe_ref.2.* 0.67}]
    lassign [model::run $::image $path {{27 1.14 16 4096} {27 1.26 16 4096}} $::scratch supply] low high
    set kelvin 300.15
    set vt [expr {1.380649e-23 * $kelvin / 1.602176634e-19}]
    set result {}
    foreach record [list $low $high] vbe {0.655 0.665} {
        set exact [expr {([dict get $record ones] - [dict get $record residue]) / 4096.0}]
        set dvbe [expr {$vt * log(8.0)}]
        lappend result [expr {abs($exact - 10 * $dvbe / ($vbe + 10 * $dvbe)) < 1e-5}]
    }
    set result
} -result {1 1}

#--- parameter file ------------------------------------------------------------------
test model-missing-file {a missing parameter file fails} -body {
    model::run $image [file join $scratch none.txt] {{27 1.2 16 64}} $scratch none
} -returnCodes error -match glob -result {*no parameter file*}

test model-short-file {a parameter file without one entry fails} -body {
    set path [file join $scratch short.txt]
    model::write_text $path [regsub -line {^eta\.1\.0 .*$} $ideal_text ""]
    model::run $image $path {{27 1.2 16 64}} $scratch short
} -returnCodes error -match glob -result {*lacks 1 of*}

test model-twice {a parameter given twice fails} -body {
    set path [file join $scratch twice.txt]
    model::write_text $path "$ideal_text\ncs 1e-12\n"
    model::run $image $path {{27 1.2 16 64}} $scratch twice
} -returnCodes error -match glob -result {*cs given twice*}

test model-unknown {an unknown parameter fails} -body {
    set path [file join $scratch unknown.txt]
    model::write_text $path "$ideal_text\nalpha 10\n"
    model::run $image $path {{27 1.2 16 64}} $scratch unknown
} -returnCodes error -match glob -result {*unknown parameter alpha*}

test model-garbled {a garbled value fails} -body {
    set path [file join $scratch garbled.txt]
    model::write_text $path [regsub -line {^cint .*$} $ideal_text "cint one"]
    model::run $image $path {{27 1.2 16 64}} $scratch garbled
} -returnCodes error -match glob -result {*unreadable line*}

test model-bad-code {a trim code beyond 0..31 fails} -body {
    run {} {{27 1.2 32 64}}
} -returnCodes error -match glob -result {*out of 0..31*}

foreach file [glob -nocomplain -directory $scratch *] { file delete -force $file }
cleanupTests
file delete -force $scratch
