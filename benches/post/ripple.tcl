#-------------------------------------------------------------------------------
# ripple.tcl  ripple rejection from the ripple bench's record
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/ripple.tcl [DATA]
# v1d is sampled once a cycle in p1, when the first integrator holds the charge
# of the integrating phase before it. An increment is the change between two
# such samples; its bit is bs through that cycle's p2. Increments that end in
# the 2 us before the ripple starts give the clean increment of each bit; the
# per-sample error of every later increment is its difference from the clean
# one of its bit, referred to the input by Cint/(2 Cs) = 1.
#
# The sample is taken 130 ns after the clk rise. A supply step moves the OTA's
# output for some 40 ns without changing the charge on Cint, and the next
# increment gives it back, so a sample within 60 ns after a ripple edge would
# count that recovery as an error twice. Such a cycle is sampled 190 ns after
# the rise instead, 60 ns or more after the edge, and the clean drift of v1d
# from 130 to 190 ns (the mean over the clean cycles of the same bit) is taken
# off.
#
# A cycle whose integrating phase ends within 10 ns after a ripple edge, that
# is whose p2 falls just after a supply step, is counted by the step's
# direction and the cycle's bit, so the log shows which of these cases a run
# met.

source [file join [file dirname [info script]] wave.tcl]

namespace eval ripple {
    variable reference 2.0e-6
    variable early     130e-9
    variable late      190e-9
    variable guard     60e-9
    variable near      10e-9
    variable gain      1.0
    variable amplitude 0.05
}

# Times at which the ripple steps: crossings of a quarter of its amplitude
# either way, so a step from zero counts too.
proc ripple::edges {times values} {
    variable amplitude
    set found {}
    foreach level [list [expr {$amplitude / 4}] [expr {-$amplitude / 4}]] {
        foreach direction {rise fall} {
            lappend found {*}[wave::crossings $times $values $level $direction]
        }
    }
    return [lsort -real $found]
}

# The bit that bs holds from t0 to t1, or an error if it is not a clean level.
proc ripple::bit {t bs t0 t1 vdd} {
    set a [wave::at $t $bs $t0]
    set b [wave::at $t $bs $t1]
    foreach v [list $a $b] {
        if {$v > 0.1 * $vdd && $v < 0.9 * $vdd} {
            error "ripple: bs is at [format %.3f $v] V in the p2 from [format %.4g $t0] s, neither bit"
        }
    }
    if {($a > 0.5 * $vdd) != ($b > 0.5 * $vdd)} {
        error "ripple: bs changes in the p2 from [format %.4g $t0] s"
    }
    return [expr {$a > 0.5 * $vdd}]
}

# Direction of the ripple step at time t: rise or fall.
proc ripple::direction {times values t} {
    set before [wave::at $times $values [expr {$t - 2e-9}]]
    set after  [wave::at $times $values [expr {$t + 2e-9}]]
    return [expr {$after > $before ? "rise" : "fall"}]
}

# Returns {clean rippled}: clean is a list of {bit step drift}, with drift the
# change of v1d from the early to the late sample at the end of the increment;
# rippled is a list of {bit step start_moved end_moved previous_bit near},
# its late samples not yet corrected, with near the direction of a ripple step
# in the 10 ns before the clk rise that ends its integrating phase, or empty.
proc ripple::increments {data vdd} {
    variable reference
    variable early
    variable late
    variable guard
    variable near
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
    set steps [ripple::edges $t $r]

    set clk [wave::column $data clk]
    set rises [wave::crossings $t $clk $half rise]
    set falls [wave::crossings $t $clk $half fall]
    set stop [lindex $t end]
    set clean {}
    set rippled {}
    set previous ""
    set previous_bit ""
    foreach edge $rises {
        set a [expr {$edge + $early}]
        set b [expr {$edge + $late}]
        if {$b > $stop} break
        set moved 0
        foreach step $steps {
            if {$step > $a} break
            if {$step >= $a - $guard} { set moved 1 }
        }
        set va [wave::at $t $v $a]
        set vb [wave::at $t $v $b]
        set sample [list $a [expr {$moved ? $vb : $va}] $moved [expr {$vb - $va}]]
        if {$previous ne "" && [lindex $previous 0] >= $warmup} {
            # bit of the p2 between the two samples
            set bit ""
            foreach fall $falls {
                if {$fall > [lindex $previous 0] && $fall < $a} {
                    set bit [ripple::bit $t $bs [expr {$fall + 5e-9}] [expr {$edge - 5e-9}] $vdd]
                }
            }
            if {$bit eq ""} { error "ripple: no clk falling edge between samples at $a" }
            set step [expr {[lindex $sample 1] - [lindex $previous 1]}]
            if {$a < $on} {
                if {$moved} { error "ripple: a clean sample was moved at $a" }
                lappend clean [list $bit $step [lindex $sample 3]]
            } else {
                set last ""
                foreach step_time $steps {
                    if {$step_time > $edge} break
                    if {$step_time >= $edge - $near} { set last $step_time }
                }
                set direction [expr {$last eq "" ? "" : [ripple::direction $t $r $last]}]
                lappend rippled [list $bit $step [lindex $previous 2] $moved $previous_bit $direction]
            }
            set previous_bit $bit
        }
        set previous $sample
    }
    return [list $clean $rippled]
}

proc ripple::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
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
    # clean increment and early-to-late drift of each bit
    set spread 0.0
    foreach bit {0 1} {
        set steps {}
        set drifts {}
        foreach item $reference {
            lassign $item b step d
            if {$b == $bit} { lappend steps $step; lappend drifts $d }
        }
        if {[llength $steps] == 0} { error "ripple: no clean increment with bit $bit" }
        set clean($bit) [ripple::mean $steps]
        set drift($bit) [ripple::mean $drifts]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps])}]
    }
    if {[llength $rippled] == 0} { error "ripple: no increment under ripple" }

    set worst 0.0
    set near [dict create rise,0 0 rise,1 0 fall,0 0 fall,1 0]
    foreach item $rippled {
        lassign $item bit step start_moved end_moved previous_bit direction
        # a late sample is brought back to the early instant
        if {$end_moved} { set step [expr {$step - $drift($bit)}] }
        if {$start_moved} { set step [expr {$step + $drift($previous_bit)}] }
        set worst [expr {max($worst, abs($step - $clean($bit)) * $gain)}]
        if {$direction ne ""} { dict incr near $direction,$bit }
    }
    if {$worst <= 0} { error "ripple: no increment differs from the clean one" }
    return [list $worst $spread [llength $rippled] $near]
}

proc ripple::main {argv} {
    variable amplitude
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join [wave::env SIGNOFF_DIR] ripple.dat]}]
    set data [wave::read $path]
    lassign [ripple::measure $data [wave::env SIGNOFF_VDD]] worst spread count near
    wave::figure ripple_samples     $count %d
    foreach direction {rise fall} {
        foreach bit {0 1} {
            wave::figure near_${direction}_bit$bit [dict get $near $direction,$bit] %d
        }
    }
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
