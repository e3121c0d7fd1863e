#-------------------------------------------------------------------------------
# channel.tcl  bitstream mean, reading and swings of the channel bench
#-------------------------------------------------------------------------------
# Usage: tclsh benches/post/channel.tcl [DATA [SCALING]]
# DATA defaults to $SIGNOFF_DIR/channel.dat, SCALING to model/scaling.spice.
# The temperature and supply come from SIGNOFF_TEMP and SIGNOFF_VDD.

source [file join [file dirname [info script]] wave.tcl]

namespace eval channel {
    variable cycles 256
}

# Bit of each counted cycle: bs as the next p2 begins (clk falling), for the
# first $cycles falling clk edges after rst is released.
proc channel::bits {data vdd} {
    variable cycles
    set t [wave::column $data time]
    set half [expr {$vdd / 2.0}]
    set release [wave::crossings $t [wave::column $data rst] $half fall]
    if {[llength $release] != 1} { error "channel: expected one rst release, found [llength $release]" }
    set release [lindex $release 0]

    set edges {}
    foreach edge [wave::crossings $t [wave::column $data clk] $half fall] {
        if {$edge > $release} { lappend edges $edge }
    }
    if {[llength $edges] < $cycles} {
        error "channel: only [llength $edges] counted cycles, $cycles needed"
    }
    set edges [lrange $edges 0 [expr {$cycles - 1}]]

    set bs [wave::column $data bs]
    set swap [wave::column $data swap]
    set bits {}
    set swaps {}
    foreach edge $edges {
        lappend bits  [expr {[wave::at $t $bs $edge] > $half}]
        lappend swaps [expr {[wave::at $t $swap $edge] > $half}]
    }
    return [list $release $edges $bits $swaps]
}

proc channel::mean {bits} {
    return [expr {double([tcl::mathop::+ {*}$bits]) / [llength $bits]}]
}

# Largest magnitude of a column from t0 to the end.
proc channel::peak {data name t0} {
    set t [wave::column $data time]
    set peak 0.0
    foreach time $t value [wave::column $data $name] {
        if {$time >= $t0 && abs($value) > $peak} { set peak [expr {abs($value)}] }
    }
    return $peak
}

proc channel::main {argv} {
    variable cycles
    set dir [expr {[llength $argv] > 0 ? "" : [wave::env SIGNOFF_DIR]}]
    set path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $dir channel.dat]}]
    set scaling [expr {[llength $argv] > 1 ? [lindex $argv 1] : "model/scaling.spice"}]
    set vdd  [wave::env SIGNOFF_VDD]
    set temp [wave::env SIGNOFF_TEMP]

    set data [wave::read $path]
    lassign [channel::bits $data $vdd] release edges bits swaps

    # swap must be low for the first half and high for the second
    set half [expr {$cycles / 2}]
    set first  [lrange $bits 0 [expr {$half - 1}]]
    set second [lrange $bits $half end]
    if {[lsearch [lrange $swaps 0 [expr {$half - 1}]] 1] >= 0 || [lsearch [lrange $swaps $half end] 0] >= 0} {
        error "channel: swap is not low for the first half and high for the second"
    }

    set params [wave::params $scaling]
    foreach name {scale_a scale_b} {
        if {![dict exists $params $name]} { error "channel: $scaling has no $name" }
    }
    set mean [channel::mean $bits]
    set reading [expr {[dict get $params scale_a] * $mean - [dict get $params scale_b]}]

    wave::figure ones           [tcl::mathop::+ {*}$bits] %d
    wave::figure mean           $mean
    set low  [channel::mean $first]
    set high [channel::mean $second]
    wave::figure mean_swap_low  $low
    wave::figure mean_swap_high $high
    wave::figure swap_delta     [expr {abs($high - $low)}]
    wave::figure reading_c      $reading %.3f
    wave::figure reading_error_c [expr {abs($reading - $temp)}] %.3f

    set t [wave::column $data time]
    set stop [lindex $edges end]
    wave::figure idd_ua     [expr {1e6 * [wave::average $t [wave::column $data idd] $release $stop]}] %.2f
    wave::figure v1_peak_mv [expr {1e3 * [channel::peak $data v1d $release]}] %.1f
    wave::figure v2_peak_mv [expr {1e3 * [channel::peak $data v2d $release]}] %.1f
    set first_edge [lindex $edges 0]
    wave::figure sum_cm_mv  [expr {1e3 * [wave::at $t [wave::column $data sumcm] $first_edge]}] %.1f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {channel::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
