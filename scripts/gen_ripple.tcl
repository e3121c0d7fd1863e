#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# gen_ripple.tcl  writes the ripple bench's clock and supply ripple
#-------------------------------------------------------------------------------
# Usage: tclsh scripts/gen_ripple.tcl ?X[:N] ...? > benches/ripple_stimulus.inc
# With phases X (ns) given, only their segments are written, as the iref-line
# runs (make iref-line) do for the worst phase. N is a segment's number of
# edges, 4 unless given.
#
# The ripple is the specification's stimulus, a 1 MHz, 50 mV square wave with
# 1 ns edges, in segments. Within a segment the wave is continuous and its
# edges land x ns before a clk falling edge, and so also 100 - x and 200 - x
# ns after one and x + 100 ns before one (edges are 500 ns apart against a
# 400 ns clock). The first five segments, 2 us each, step x by 20 ns, so they
# put an edge at every 20 ns of the clock cycle; the half period at each joint
# is 480 ns. The last edge before each clk rise lands 100 ns later in every
# cycle of a segment (mod 500 ns), so the 25 cycles whose integrating phase
# ends in the ripple see that edge at every 20 ns of its 500 ns range, each
# once, with alternating sign.
#
# Four more segments put a supply fall and a supply rise 3 ns and 5 ns before
# a clk rise, just before p2 falls and its plates open (x = 103 and 105 give
# the falls, 3 and 5 the rises, and also the same edges 3 and 5 ns before a clk
# fall). An edge lands at the same phase only once in 2 us, so each case comes
# once a run, and the bit of its integrating phase is the modulator's own. The
# first of them has six edges, which keeps every joint within 400 to 500 ns and
# moves the two falls 17 cycles apart. Every such edge follows at least two
# half periods of 500 ns.
#
# The clock has the shape of benches/clock.inc's but is held high (p1) from the
# start until the falling edge after clock_on, through the supply ramp. In p1
# the first integrator's swap latch is transparent and follows swap. Held low,
# the latch powered up as a balanced bistable and resolved during the ramp, and
# runs at reltol 1e-3 stopped there with 'timestep too small'.
# The time-step grid is the channel bench's (benches/clock.inc), which keeps
# steps short through the phase generator's edges and the comparator's
# regeneration (without it a run stopped 6.75 ns after a rising edge), plus
# a breakpoint every 0.5 ns from 5 to 11 ns after each
# falling edge, where p2 rises and the gating of the integrating switches
# changes. Runs at reltol 1e-3 stopped there with 'timestep too small'. The
# same source holds a breakpoint every ramp_step through the supply ramp: at
# slow_cold, runs stopped as vdd passed about 0.5 V, where every device is
# far below threshold (doc/failures.rst 7.5 and 7.8).

#--- timing (ns) -----------------------------------------------------------------
set period    400
set edge      1
set high      199
set clock_on  1200
# grid windows after each rising clk edge: start, end, step
set grid_windows {{0 2 0.2} {2 14 0.5} {200 202 0.2} {205 211 0.5}}
set ramp_from 200
set ramp_to   1200
set ramp_step 5
set ripple_on 8000
set segment   2000
set phases    {0 20 40 60 80 103:6 3 5 105}
if {[llength $argv] > 0} { set phases $argv }
set amplitude 0.025
# The run ends one late sample (190 ns) after the clk rise that ends the last
# segment, so that the cycle whose integrating phase ends there is measured.
set tail      200

source [file join [file dirname [info script]] pwl.tcl]

proc ns {t} {
    set s [format %.1f $t]
    regsub {\.0$} $s {} s
    return "${s}n"
}

#--- clock: high until the fall after clock_on, then one repeated cycle -----------------
# Both sources repeat from the quiet low half of the first cycle, 300 ns
# after clock_on.
set repeat_at [expr {$clock_on + 300}]
set clock [list "0 {vdd}"]
foreach base [list $clock_on [expr {$clock_on + $period}]] {
    if {$base > $clock_on} {
        lappend clock "[ns $base] 0" "[ns [expr {$base + $edge}]] {vdd}"
    }
    lappend clock "[ns [expr {$base + $edge + $high}]] {vdd}" \
                  "[ns [expr {$base + 2 * $edge + $high}]] 0" \
                  "[ns [expr {$base + 300}]] 0"
}

#--- grid: through the supply ramp, then after each clk edge --------------------------
# The first base has no rising edge (clk is held high), only the fall.
set points {}
for {set t $ramp_from} {$t <= $ramp_to} {incr t $ramp_step} { lappend points $t }
foreach base [list $clock_on [expr {$clock_on + $period}]] {
    foreach window $grid_windows {
        lassign $window from to step
        if {$base == $clock_on && $from < $period / 2} continue
        set steps [expr {round(($to - $from) / $step)}]
        for {set i 0} {$i <= $steps} {incr i} {
            lappend points [expr {$base + $from + $i * $step}]
        }
    }
    lappend points [expr {$base + 300}]
}
set grid [list "0 0"]
foreach t [lsort -real -unique $points] { lappend grid "[ns $t] 0" }

#--- ripple ------------------------------------------------------------------------
# Edge times of one segment: the first at or after its start that lands x ns
# before a clk falling edge (falling edges at period/2 + k period), then every
# 500 ns within the segment.
proc segment_edges {start x period count} {
    global clock_on
    set first [expr {$clock_on + $period / 2 - $x}]
    while {$first < $start} { incr first $period }
    set times {}
    for {set k 0} {$k < $count} {incr k} { lappend times [expr {$first + 500 * $k}] }
    return $times
}

if {($ripple_on - $clock_on) % $period != 0} { error "gen_ripple: the ripple must start on a clk rise" }
set points [list "0 0"]
set level 0.0
set sign 1
set start $ripple_on
set count 0
set last ""
foreach phase $phases {
    lassign [split $phase :] x edges
    if {$edges eq ""} { set edges 4 }
    set times [segment_edges $start $x $period $edges]

    # a segment of four edges takes 2 us; a longer one ends on the clk rise
    # after its last edge
    set length $segment
    if {$edges != 4} {
        set length [expr {$period * int(ceil(([lindex $times end] - $start + 1.0) / $period))}]
    }
    if {[lindex $times end] >= $start + $length} { error "gen_ripple: segment at $start ns overruns its [expr {$length / 1000.0}] us" }
    if {$last ne "" && ([lindex $times 0] - $last < 400 || [lindex $times 0] - $last > 500)} {
        error "gen_ripple: the joint at $start ns is [expr {[lindex $times 0] - $last}] ns, outside 400 to 500"
    }

    foreach t $times {
        set next [expr {$sign * $amplitude}]
        lappend points "[ns $t] $level" "[ns [expr {$t + $edge}]] $next"
        set level $next
        set sign [expr {-$sign}]
        incr count
    }
    set last [lindex $times end]
    incr start $length
}
set stop [expr {$start + $tail}]

puts "*-------------------------------------------------------------------------------"
puts "* ripple_stimulus.inc  clock and supply ripple of the ripple bench"
puts "*-------------------------------------------------------------------------------"
puts "* Generated by scripts/gen_ripple.tcl; edit the generator, not this file."
puts "* clk: as benches/clock.inc from $clock_on ns on, high before. Grid: a breakpoint every"
puts "* $ramp_step ns from $ramp_from to $ramp_to ns, through the supply ramp, and after each"
puts "* rising clk edge (from, to, step in ns):"
foreach window $grid_windows { puts "*   [join $window {, }]" }
puts "* Ripple: none until $ripple_on ns, then a 1 MHz, 50 mV square wave in"
puts "* [llength $phases] segments whose edges land x ns before a clk falling edge,"
puts "* x = [join $phases {, }] (x:N for N edges, else 4 in 2 us;"
puts "* $count edges, the first from 0 to +25 mV)."
puts "* The bench's transient ends at [expr {$stop / 1000.0}] us."
puts ""
puts [pwl_source "vclk   clks  0    " $clock "r=[ns $repeat_at]"]
puts [pwl_source "vgrid  grid  0    " $grid "r=[ns $repeat_at]"]
puts "rgrid  grid  0     1k"
puts [pwl_source "vrip   vrs   vsrc " $points]
