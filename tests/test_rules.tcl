#-------------------------------------------------------------------------------
# test_rules.tcl  tests of the LU.b and wide-metal rule script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root   [file normalize [file join [file dirname [info script]] ..]]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set script [file join $root layout rules.py]
set folder [file join $root build rule_cases]
set cases  [file join $folder rule_cases.gds]

set rule_names {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

#--- helpers -------------------------------------------------------------------
# exit status and printed text of one run of the rule script
proc run_rules {args} {
    global python script
    if {![catch {exec $python $script {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        return [list [lindex $code 2] $output]
    }
    return [list -1 $output]
}

# the full report for the given non-zero counts, with its exit status
proc report {args} {
    global rule_names
    set lines {}
    foreach name $rule_names {
        set count [expr {[dict exists $args $name] ? [dict get $args $name] : 0}]
        lappend lines "$name = $count"
    }
    return [list [expr {[llength $args] > 0}] [join $lines \n]]
}

proc case {cell} {
    global cases
    run_rules $cases $cell
}

#--- drawn cases ---------------------------------------------------------------
file delete -force $folder
exec $python [file join $root tests cases draw_rule_cases.py] $folder

#--- LU.b ----------------------------------------------------------------------
test lub-near {N+ area 19.5 um from a tie} -body {
    case lub_near
} -result [report]

test lub-far {N+ area reaching 20.5 um from a tie} -body {
    case lub_far
} -result [report LU.b 1]

test lub-diagonal-near {N+ corner 19.8 um from a tie corner} -body {
    case lub_diagonal_near
} -result [report]

test lub-diagonal-far {N+ corner 20.5 um from a tie corner} -body {
    case lub_diagonal_far
} -result [report LU.b 1]

test lub-strip {a strip from 5 to 30 um counts} -body {
    case lub_strip
} -result [report LU.b 1]

test lub-in-well {N+ inside an n-well does not count} -body {
    case lub_in_well
} -result [report]

test lub-well-p-plus {P+ inside an n-well is no tie} -body {
    case lub_well_p_plus
} -result [report LU.b 1]

test lub-blocked {Activ under nSD:block is not N+} -body {
    case lub_blocked
} -result [report]

test lub-no-tie {N+ with no tie at all} -body {
    case lub_no_tie
} -result [report LU.b 1]

#--- Metal1 --------------------------------------------------------------------
test m1-space-021 {0.4 um line, 0.21 um space} -body {
    case m1_space_021
} -result [report M1.e 1]

test m1-space-023 {0.4 um line, 0.23 um space} -body {
    case m1_space_023
} -result [report]

test m1-width-030 {a 0.3 um line is not wide} -body {
    case m1_width_030
} -result [report]

test m1-run-100 {a run of exactly 1 um does not count} -body {
    case m1_run_100
} -result [report]

test m1-run-110 {a run of 1.1 um counts} -body {
    case m1_run_110
} -result [report M1.e 1]

test m1-both-wide {two wide lines give one violation} -body {
    case m1_both_wide
} -result [report M1.e 1]

test m1-alone {a wide plate alone} -body {
    case m1_alone
} -result [report]

#--- Metal2 to Metal5 ----------------------------------------------------------
test m2-space-023 {0.45 um line, 0.23 um space} -body {
    case m2_space_023
} -result [report M2.e 1]

test m2-space-025 {0.45 um line, 0.25 um space} -body {
    case m2_space_025
} -result [report]

test m2-width-039 {a 0.39 um line is not wide} -body {
    case m2_width_039
} -result [report]

test m2-run-100 {a run of exactly 1 um does not count} -body {
    case m2_run_100
} -result [report]

test m3-to-m5 {each of Metal3 to Metal5 at 0.23 um, placed in subcells} -body {
    case m3_to_m5_space_023
} -result [report M3.e 1 M4.e 1 M5.e 1]

#--- lines over 10 um ----------------------------------------------------------
test wide-059 {10.5 um line, 11 um run, 0.59 um space} -body {
    case m1_wide_059
} -result [report M1.f 1]

test wide-061 {10.5 um line, 11 um run, 0.61 um space} -body {
    case m1_wide_061
} -result [report]

test wide-run-100 {a run of exactly 10 um does not count} -body {
    case m1_wide_run_100
} -result [report]

test wide-width-100 {a 10 um line is not over 10 um} -body {
    case m1_wide_width_100
} -result [report]

test wide-metal4 {Metal4 at 0.59 um} -body {
    case m4_wide_059
} -result [report M4.f 1]

#--- TopMetal2 -----------------------------------------------------------------
test tm2-space-49 {5.5 um line, 55 um run, 4.9 um space} -body {
    case tm2_space_49
} -result [report TM2.bR 1]

test tm2-space-51 {5.5 um line, 55 um run, 5.1 um space} -body {
    case tm2_space_51
} -result [report]

test tm2-run-500 {a run of exactly 50 um does not count} -body {
    case tm2_run_500
} -result [report]

test tm2-width-50 {a 5 um line is not over 5 um} -body {
    case tm2_width_50
} -result [report]

#--- inputs that must fail -----------------------------------------------------
test input-missing {a missing file fails} -body {
    run_rules [file join $folder missing.gds] lub_near
} -match glob -result {2 {rules: no such file*}}

test input-truncated {a truncated stream fails} -body {
    run_rules [file join $folder truncated.gds] lub_near
} -match glob -result {2 {rules: cannot read*}}

test input-text {a text file fails} -body {
    run_rules [file join $folder text.gds] lub_near
} -match glob -result {2 {rules: cannot read*}}

test input-no-top {a missing top cell fails} -body {
    run_rules $cases no_such_cell
} -match glob -result {2 {rules: * has no cell no_such_cell}}

test input-no-layer {a layer table without pSD fails} -body {
    run_rules $cases lub_near --layers [file join $folder no_psd.lyp]
} -match glob -result {2 {rules: layer table * lacks pSD.drawing}}

cleanupTests
