#-------------------------------------------------------------------------------
# test_trim.tcl  tests of the one-point trim procedure
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] giatherm-trim-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]

set scaling {648.284 281.8264}

# Model output for the cases, the reading of each given by the command
# prefix reading_of, called with temperature, vdd and code.
proc output {cases reading_of} {
    lassign $::scaling a b
    set text "# case temperature vdd code cycles ones ones_low ones_high residue v1_half v1_end mu_low mu_high\n"
    set index 0
    foreach case $cases {
        lassign $case temperature vdd code cycles
        set reading [{*}$reading_of $temperature $vdd $code]
        set ones [expr {round($cycles * ($reading + $b) / $a)}]
        set low [expr {$ones / 2}]
        set mu [expr {double($ones) / $cycles}]
        append text [format "case %d %.3f %.4f %d %d %d %d %d %.6f %.9e %.9e %.9f %.9f\n" \
            $index $temperature $vdd $code $cycles $ones $low [expr {$ones - $low}] 0.0 0.0 0.0 $mu $mu]
        incr index
    }
    append text "end $index\n"
    return $text
}

# A part that reads 0.26 C less a code up and offset C high at code 16; after
# trim its error is bump C at -40 C and 1.08 V and 0.1 C elsewhere.
proc part_reading {offset bump temperature vdd code} {
    set reading [expr {$temperature + $offset - 0.26 * ($code - 16)}]
    if {$temperature != 27} {
        set trimmed [expr {$::trimmed_code}]
        set reading [expr {$temperature + 0.1 + (($temperature == -40 && $vdd == 1.08) ? $bump - 0.1 : 0.0)}]
    }
    return $reading
}

# Runner that answers from text, written to a file and read back like the
# model's own output.
proc canned {offset bump mangle cases tag} {
    set text [output $cases [list part_reading $offset $bump]]
    if {$tag eq "trim"} { set text [{*}$mangle $text] }
    set path [file join $::scratch $tag.out]
    if {$text ne "<missing>"} { model::write_text $path $text } else { file delete -force $path }
    return [model::parse_file $path $cases]
}

proc same {text} { return $text }
proc gone {text} { return <missing> }
proc blank {text} { return "" }
set trimmed_code 16

#--- worst ------------------------------------------------------------------------
test trim-worst-order {two unequal errors give the same worst in both orders} -body {
    list [trim::worst {{0.5 {85 C 1.20 V}} {-0.7 {-40 C 1.08 V}}}] \
         [trim::worst {{-0.7 {-40 C 1.08 V}} {0.5 {85 C 1.20 V}}}]
} -result {{-0.7 {-40 C 1.08 V}} {-0.7 {-40 C 1.08 V}}}

test trim-worst-tie {equal magnitudes give the same worst in both orders} -body {
    list [trim::worst {{0.7 b} {-0.7 a}}] [trim::worst {{-0.7 a} {0.7 b}}]
} -result {{-0.7 a} {-0.7 a}}

test trim-worst-garbled {a non-number fails} -body {
    trim::worst {{0.5 a} {nan b}}
} -returnCodes error -match glob -result {*not a number*}

#--- procedure ---------------------------------------------------------------------
test trim-pick {the code that brings the reading nearest 27 C is written} -body {
    set table [file join $scratch codes.txt]
    file delete -force $table
    set result [trim::procedure {canned 1.3 0.9 same} $scaling $table part_a]
    list [dict get $result code] [lindex [dict get $result worst] 1] \
         [expr {abs([lindex [dict get $result worst] 0] - 0.9) < 0.16}] \
         [lindex [split [string trim [model::read_text $table]] \n] end 1]
} -result {21 {-40 C 1.08 V} 1 21}

test trim-pick-other {a part reading low needs a lower code} -body {
    set result [trim::procedure {canned -1.3 -0.6 same} $scaling [file join $scratch codes.txt] part_b]
    list [dict get $result code] [expr {abs([lindex [dict get $result worst] 0] + 0.6) < 0.16}]
} -result {11 1}

test trim-table {a part trimmed again keeps one line} -body {
    set table [file join $scratch codes.txt]
    trim::procedure {canned 1.3 0.9 same} $scaling $table part_b
    set parts {}
    foreach line [split [string trim [model::read_text $table]] \n] {
        if {![string match "#*" $line]} { lappend parts [lrange $line 0 1] }
    }
    set parts
} -result {{part_a 21} {part_b 21}}

test trim-range-high {a part that needs a code above 31 is out of trim range} -body {
    trim::procedure {canned 6.0 0.1 same} $scaling [file join $scratch codes.txt] part_c
} -returnCodes error -match glob -result {*out of trim range: best code 31*}

test trim-range-low {a part that needs a code below 0 is out of trim range} -body {
    trim::procedure {canned -6.0 0.1 same} $scaling [file join $scratch codes.txt] part_d
} -returnCodes error -match glob -result {*out of trim range: best code 0*}

#--- model output ----------------------------------------------------------------------
test trim-missing {a missing model output fails} -body {
    trim::procedure {canned 1.3 0.9 gone} $scaling [file join $scratch codes.txt] part_e
} -returnCodes error -match glob -result {model output * is missing}

test trim-empty {an empty model output fails} -body {
    trim::procedure {canned 1.3 0.9 blank} $scaling [file join $scratch codes.txt] part_e
} -returnCodes error -result {model output is empty}

proc cut {text} { return [join [lrange [split $text \n] 0 20] \n] }
test trim-truncated {a truncated model output fails} -body {
    trim::procedure {canned 1.3 0.9 cut} $scaling [file join $scratch codes.txt] part_e
} -returnCodes error -match glob -result {model output is truncated*}

proc garble {text} { return [regsub {(case 7 27\.000 1\.2000 7 4096) \d+} $text {\1 1x40}] }
test trim-garbled {a garbled count fails} -body {
    trim::procedure {canned 1.3 0.9 garble} $scaling [file join $scratch codes.txt] part_e
} -returnCodes error -match glob -result {model output line 8 is garbled: ones is '1x40'}

proc shuffle {text} { return [string map {"case 3 27.000 1.2000 3 " "case 3 27.000 1.2000 4 "} $text] }
test trim-wrong-case {an output line for another case fails} -body {
    trim::procedure {canned 1.3 0.9 shuffle} $scaling [file join $scratch codes.txt] part_e
} -returnCodes error -match glob -result {*does not answer case 3*}

#--- on the model -------------------------------------------------------------------------
# Ideal parameters with the slope of VBE that the line 648.284 mu - 281.8264
# asks for (VG0 1.004 V at eta 3.5) and VBE 2.8 mV below its own at 27 C read
# about 0.75 C high at code 16, and about three codes up bring it back.
test trim-model {the trim on the model finds the code and a small error} -body {
    set params [file join $scratch model_params.txt]
    set text [model::read_text [file join $root tests cases model_params_ideal.txt]]
    regsub -all -line {^(vbe_ref\.\d\.\d)\s+\S+$} $text {\1 0.5884} text
    regsub -all -line {^(vg0\.\d\.\d)\s+\S+$} $text {\1 1.004} text
    model::write_text $params $text
    set image [model::build $scratch]
    set result [trim::procedure [list trim::run_model $image $params $scratch] $scaling \
                    [file join $scratch codes.txt] model_part]
    set code [dict get $result code]
    list [expr {$code >= 18 && $code <= 20}] [expr {abs([lindex [dict get $result worst] 0]) < 1.0}]
} -result {1 1}

foreach file [glob -nocomplain -directory $scratch *] { file delete -force $file }
cleanupTests
file delete -force $scratch
