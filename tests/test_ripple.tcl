#-------------------------------------------------------------------------------
# test_ripple.tcl  tests of the ripple-rejection post script
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches post ripple.tcl]

# A record as wave::read returns it, from the columns of a test builder.
proc pack {names columns} {
    set d [dict create names $names]
    foreach name $names { dict set d $name [dict get $columns $name] }
    return $d
}

# 20 cycles of 400 ns, clk high first. Bits alternate 0 1 from cycle 0; the
# p2 of a cycle moves v1d by +10 mV for bit 0 and -12 mV for bit 1, plus
# extra(k) in cycle k. Ripple of the given swing starts at 4.96 us. bs takes
# each cycle's bit delay seconds after the cycle starts, as the comparator's
# output does some ns after the strobe.
proc record {extra swing {with_ripple 1} {delay 0}} {
    set names {time clk bs v1d ripple}
    foreach name $names { set col($name) {} }
    set v 0.0
    set times {0 1e-9 150e-9 200e-9 201e-9 300e-9 399e-9}
    set levels {0 1.2 1.2 1.2 0 0 0}
    if {$delay > 0} {
        set times [linsert $times 2 $delay]
        set levels [linsert $levels 2 1.2]
    }
    for {set k 0} {$k < 20} {incr k} {
        set t0 [expr {$k * 400e-9}]
        set bit [expr {$k % 2}]
        foreach dt $times clk $levels {
            set t [expr {$t0 + $dt}]
            if {$dt == 300e-9} {
                set v [expr {$v + ($bit ? -0.012 : 0.010)}]
                if {[dict exists $extra $k]} { set v [expr {$v + [dict get $extra $k]}] }
            }
            set r 0.0
            if {$with_ripple && $t >= 4.96e-6} { set r [expr {($k % 2 ? 0.5 : -0.5) * $swing}] }
            set level $bit
            if {$dt < $delay && $k > 0} { set level [expr {1 - $bit}] }
            lappend col(time) $t
            lappend col(clk) $clk
            lappend col(bs) [expr {$level ? 1.2 : 0.0}]
            lappend col(v1d) $v
            lappend col(ripple) $r
        }
    }
    return [pack $names [array get col]]
}

test ripple-known {0.5 mV in one sample is 40 dB} -body {
    lassign [ripple::measure [record {14 0.0005} 0.05] 1.2] worst spread count
    list [format %.1f [expr {$worst * 1e6}]] [format %.2f [expr {20 * log10(0.05 / $worst)}]] $count
} -result {500.0 40.00 7}

test ripple-late-bit {bs settling 10 ns after the clk rise reads the same} -body {
    set d [record {14 0.0005} 0.05 1 10e-9]
    set bs [dict get $d bs]
    set t [dict get $d time]
    # cycle 5 (bit 1) still carries bit 0 at the clk rise
    set before [wave::at $t $bs [expr {5 * 400e-9 + 1e-9}]]
    lassign [ripple::measure $d 1.2] worst spread count
    list $before [format %.1f [expr {$worst * 1e6}]] $count
} -result {0.0 500.0 7}

test ripple-order {the worse sample is found in either order} -body {
    lassign [ripple::measure [record {13 0.0001 16 -0.0005} 0.05] 1.2] a
    lassign [ripple::measure [record {13 -0.0005 16 0.0001} 0.05] 1.2] b
    list [format %.1f [expr {$a * 1e6}]] [format %.1f [expr {$b * 1e6}]]
} -result {500.0 500.0}

test ripple-per-bit {each bit has its own clean increment} -body {
    lassign [ripple::measure [record {15 0.0002} 0.05] 1.2] worst
    format %.1f [expr {$worst * 1e6}]
} -result {200.0}

test ripple-reference-spread {an unsettled reference shows in the spread} -body {
    lassign [ripple::measure [record {10 0.0003 15 0.0002} 0.05] 1.2] worst spread
    format %.1f [expr {$spread * 1e6}]
} -result {300.0}

test ripple-no-ripple {a record without ripple fails} -body {
    ripple::measure [record {} 0.05 0] 1.2
} -returnCodes error -match glob -result {ripple: the record carries 0.0 mV*}

test ripple-wrong-amplitude {a 100 mV swing fails} -body {
    ripple::measure [record {14 0.0005} 0.1] 1.2
} -returnCodes error -match glob -result {*mV of ripple, not 50*}

# 20 cycles as above, with a ripple step at offset (ns after each clk rise) in
# every cycle from cycle 12 on, a spike of the given height in v1d from the
# step (the OTA's recovery), and a ramp of v1d through p1 of slope
# (V/s) that every cycle shares. The spike lasts 44 ns from the step. extra(k) is added in the p2 of cycle k.
proc record_steps {extra offset spike slope {bs_level ""}} {
    set names {time clk bs v1d ripple}
    foreach name $names { set col($name) {} }
    set v 0.0
    set times {0 1 60 90 95 100 101 110 120 130 140 145 150 151 160 190 194 195 199 200 201 300 399}
    for {set k 0} {$k < 20} {incr k} {
        set t0 [expr {$k * 400e-9}]
        set bit [expr {$k % 2}]
        set r 0.0
        foreach dt $times {
            set t [expr {$t0 + $dt * 1e-9}]
            set clk [expr {$dt >= 1 && $dt <= 200 ? 1.2 : 0.0}]
            if {$dt == 300} {
                set v [expr {$v + ($bit ? -0.012 : 0.010)}]
                if {[dict exists $extra $k]} { set v [expr {$v + [dict get $extra $k]}] }
            }
            if {$k >= 12 && $dt >= $offset + 1} { set r [expr {($k % 2 ? 0.5 : -0.5) * 0.05}] }
            set out $v
            if {$dt <= 200} { set out [expr {$v + $slope * ($dt - 130) * 1e-9}] }
            if {$k >= 12 && $dt >= $offset + 1 && $dt < $offset + 45} { set out [expr {$out + $spike}] }
            set b [expr {$bit ? 1.2 : 0.0}]
            if {$bs_level ne "" && $k == 15 && $dt >= 201} { set b $bs_level }
            lappend col(time) $t
            lappend col(clk) $clk
            lappend col(bs) $b
            lappend col(v1d) $out
            lappend col(ripple) $r
        }
    }
    return [pack $names [array get col]]
}

test ripple-moved {a step within 60 ns before the early sample moves it to the late one} -body {
    # step 30 ns before the early sample, a 2 mV spike after it, 0.4 mV in cycle 15
    lassign [ripple::measure [record_steps {15 0.0004} 100 0.002 0.0] 1.2] worst spread count
    format %.1f [expr {$worst * 1e6}]
} -result {400.0}

test ripple-early {a step after the early sample leaves it in place} -body {
    # the spike runs from 151 to 195 ns, after the early sample at 130 ns
    lassign [ripple::measure [record_steps {15 0.0004} 150 0.002 0.0] 1.2] worst
    format %.1f [expr {$worst * 1e6}]
} -result {400.0}

test ripple-drift {the clean drift from the early to the late sample is taken off} -body {
    # v1d ramps by 1 uV/ns through p1, 60 uV from the early to the late sample;
    # uncorrected, the first increment under ripple (early to late) would err by 60 uV
    lassign [ripple::measure [record_steps {15 0.00004} 100 0.002 1e3] 1.2] worst
    format %.1f [expr {$worst * 1e6}]
} -result {40.0}

test ripple-drift-size {the ramp of the drift cases is 60 uV from the early to the late sample} -body {
    # a clean cycle of the record, read at both instants
    set d [record_steps {15 0.0004} 100 0.002 1e3]
    set t [dict get $d time]
    set v [dict get $d v1d]
    expr {round(([wave::at $t $v [expr {5 * 400e-9 + 190e-9}]] - [wave::at $t $v [expr {5 * 400e-9 + 130e-9}]]) * 1e6)}
} -result {60}

test ripple-bit-undefined {bs between the levels in a measured p2 fails} -body {
    ripple::measure [record_steps {} 100 0.0 0.0 0.6] 1.2
} -returnCodes error -match glob -result {ripple: bs is at 0.600 V*neither bit}

# 20 cycles, bits alternating 0 1 from cycle 0, and from cycle 12 on a ripple
# step lead seconds before every clk rise: a fall into cycles 12, 14, ... (bit
# 0) and a rise into cycles 13, 15, ... (bit 1).
proc record_near {lead} {
    set names {time clk bs v1d ripple}
    foreach name $names { set col($name) {} }
    set v 0.0
    set level 0.0
    set step [expr {400e-9 - $lead}]
    set times [lsort -real -unique [list 0 1e-9 130e-9 190e-9 200e-9 201e-9 300e-9 \
        [expr {$step - 1e-9}] $step [expr {$step + 1e-9}] 399e-9]]
    for {set k 0} {$k < 20} {incr k} {
        set t0 [expr {$k * 400e-9}]
        set bit [expr {$k % 2}]
        foreach dt $times {
            if {$dt == 300e-9} { set v [expr {$v + ($bit ? -0.012 : 0.010)}] }
            if {$k >= 12 && $dt >= $step + 1e-9} { set level [expr {$bit ? 0.025 : -0.025}] }
            lappend col(time) [expr {$t0 + $dt}]
            lappend col(clk) [expr {$dt >= 1e-9 && $dt <= 200e-9 ? 1.2 : 0.0}]
            lappend col(bs) [expr {$bit ? 1.2 : 0.0}]
            lappend col(v1d) $v
            lappend col(ripple) $level
        }
    }
    return [pack $names [array get col]]
}

test ripple-near-edge {steps 5 ns before the clk rise are counted by direction and bit} -body {
    lassign [ripple::measure [record_near 5e-9] 1.2] worst spread count near
    dict get $near
} -result {rise,0 0 rise,1 3 fall,0 4 fall,1 0}

test ripple-near-edge-far {steps 20 ns before the clk rise are not near} -body {
    lassign [ripple::measure [record_near 20e-9] 1.2] worst spread count near
    dict get $near
} -result {rise,0 0 rise,1 0 fall,0 0 fall,1 0}

test ripple-bench-end {the bench's transient ends where its stimulus says} -body {
    set fh [open [file join $root benches ripple.sp]]; set deck [read $fh]; close $fh
    set fh [open [file join $root benches ripple_stimulus.inc]]; set stim [read $fh]; close $fh
    regexp -line {^tran 20n ([0-9.]+)u uic} $deck -> stop
    regexp -line {transient ends at ([0-9.]+) us} $stim -> stated
    expr {$stop == $stated}
} -result 1

test ripple-bench-bitstream {the bench takes bs from the comparator and has no ideal element} -body {
    set fh [open [file join $root benches ripple.sp]]; set deck [read $fh]; close $fh
    set fh [open [file join $root cells giatherm.spice]]; set top [read $fh]; close $fh
    regexp -line {^xcmp\s+(.*)\s+comparator$} $top -> ports
    set ports [string map {vss 0} [regsub -all {\s+} [string trim $ports] " "]]
    # the netlist between the title line and the control block
    set ideal {}
    foreach line [lrange [split [lindex [split [string map {.control \x01} $deck] \x01] 0] \n] 1 end] {
        if {[regexp -nocase {^[befghsw]} $line] || [regexp -nocase {^\.model} $line]} { lappend ideal [lindex $line 0] }
    }
    list [regexp -line "^xcmp\\s+[join $ports {\s+}]\\s+comparator$" $deck] $ideal
} -result {1 {}}

cleanupTests
