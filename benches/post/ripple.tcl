#-------------------------------------------------------------------------------
# ripple.tcl  ripple rejection from the ripple bench's record
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/ripple.tcl [DATA]
# v1d is sampled 150 ns after each clk rise (mid p1, after the integrating
# phase before it). An increment is the change between two such samples; its
# bit is bs as that cycle's p2 begins. Increments that end in the 2 us before
# the ripple starts give the clean increment of each bit;
# the per-sample error of every later increment is its difference from the
# clean one of its bit, referred to the input by Cint/(2 Cs) = 1.

source [file join [file dirname [info script]] wave.tcl]

namespace eval ripple {
    variable reference 2.0e-6
    variable delay     150e-9
    variable gain      1.0
    variable amplitude 0.05
}

# Returns {reference_increments ripple_increments}, each a list of {bit value}.
proc ripple::increments {data vdd} {
    variable reference
    variable delay
    set t [wave::column $data time]
    set v [wave::column $data v1d]
    set r [wave::column $data ripple]
    set bs [wave::column $data bs]
    set half [expr {$vdd / 2.0}]

    set on ""
    foreach time $t value $r {
        if {abs($value) > 1e-3} { set on $time; break }
    }
    if {$on eq ""} { error "ripple: the record carries no ripple" }
    set warmup [expr {$on - $reference}]

    set rises [wave::crossings $t [wave::column $data clk] $half rise]
    set falls [wave::crossings $t [wave::column $data clk] $half fall]
    set stop [lindex $t end]
    set clean {}
    set rippled {}
    set previous ""
    foreach edge $rises {
        set sample [expr {$edge + $delay}]
        if {$sample > $stop} break
        set value [wave::at $t $v $sample]
        if {$previous ne "" && [lindex $previous 0] >= $warmup} {
            # bit of the p2 between the two samples
            set bit ""
            foreach fall $falls {
                if {$fall > [lindex $previous 0] && $fall < $sample} {
                    set bit [expr {[wave::at $t $bs $fall] > $half}]
                }
            }
            if {$bit eq ""} { error "ripple: no clk falling edge between samples at $sample" }
            set step [expr {$value - [lindex $previous 1]}]
            if {$sample < $on} {
                lappend clean [list $bit $step]
            } else {
                lappend rippled [list $bit $step]
            }
        }
        set previous [list $sample $value]
    }
    return [list $clean $rippled]
}

proc ripple::measure {data vdd} {
    variable gain
    variable amplitude
    set r [wave::column $data ripple]
    set swing [expr {[tcl::mathfunc::max {*}$r] - [tcl::mathfunc::min {*}$r]}]
    if {abs($swing - $amplitude) > 0.1 * $amplitude} {
        error "ripple: the record carries [expr {$swing * 1e3}] mV of ripple, not [expr {$amplitude * 1e3}]"
    }

    lassign [ripple::increments $data $vdd] reference rippled
    set spread 0.0
    foreach bit {0 1} {
        set values {}
        foreach item $reference { if {[lindex $item 0] == $bit} { lappend values [lindex $item 1] } }
        if {[llength $values] == 0} { error "ripple: no clean increment with bit $bit" }
        set clean($bit) [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    if {[llength $rippled] == 0} { error "ripple: no increment under ripple" }
    set worst 0.0
    foreach item $rippled {
        lassign $item bit step
        set worst [expr {max($worst, abs($step - $clean($bit)) * $gain)}]
    }
    if {$worst <= 0} { error "ripple: no increment differs from the clean one" }
    return [list $worst $spread [llength $rippled]]
}

proc ripple::main {argv} {
    variable amplitude
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join [wave::env SIGNOFF_DIR] ripple.dat]}]
    set data [wave::read $path]
    lassign [ripple::measure $data [wave::env SIGNOFF_VDD]] worst spread count
    wave::figure ripple_samples     $count %d
    wave::figure reference_spread_uv [expr {$spread * 1e6}] %.2f
    wave::figure worst_error_uv     [expr {$worst * 1e6}] %.2f
    wave::figure rejection_db       [expr {20 * log10($amplitude / $worst)}] %.2f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ripple::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
