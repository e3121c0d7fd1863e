#-------------------------------------------------------------------------------
# test_post.tcl  tests of the bench post scripts
#-------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] giatherm-tests-[pid]]
file mkdir $scratch
configure -tmpdir $scratch
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root benches post channel.tcl]

#--- synthetic channel record --------------------------------------------------
# A 400 ns clock (high first), rst released at 800 ns, swap high from counted
# cycle 128, and bs given by pattern; bs changes 5 ns after each clk rise, so a
# sampler on the wrong clk edge reads the previous bit.
proc synthetic {path pattern {vdd 1.2} {cycles 258} {swap_at 130} {second ""}} {
    if {$second eq ""} { set second $pattern }
    set fh [open $path w]
    puts $fh "time clk rst swap bs idd v1d v2d sumcm"
    set bits {0 0}
    for {set k 0} {[llength $bits] < $cycles} {incr k} {
        set use [expr {$k < 128 ? $pattern : $second}]
        lappend bits [lindex $use [expr {$k % [llength $use]}]]
    }
    for {set k 0} {$k < $cycles} {incr k} {
        set t0 [expr {$k * 400e-9}]
        set bit [lindex $bits $k]
        set prev [lindex $bits [expr {max($k - 1, 0)}]]
        set rst [expr {$k < 2 ? $vdd : 0}]
        set swap [expr {$k >= $swap_at ? $vdd : 0}]
        set swap_prev [expr {$k - 1 >= $swap_at ? $vdd : 0}]
        set v1 [expr {$k == 100 ? -0.31 : 0.1 * (($k % 3) - 1)}]
        foreach {dt clk b s} [list 0 0 $prev $swap_prev 1e-9 $vdd $prev $swap 5e-9 $vdd $prev $swap \
                                 6e-9 $vdd $bit $swap 200e-9 $vdd $bit $swap 201e-9 0 $bit $swap \
                                 399e-9 0 $bit $swap] {
            set r [expr {($k == 2 && $dt == 0) ? $vdd : $rst}]
            set bv [expr {$b ? $vdd : 0}]
            puts $fh [format "%.12g %g %g %g %g %g %g %g %g" [expr {$t0 + $dt}] $clk $r $s $bv \
                          100e-6 $v1 [expr {0.02 * $v1}] 0.3]
        }
    }
    close $fh
}

proc run_main {data scaling} {
    set ::env(SIGNOFF_VDD) 1.2
    set ::env(SIGNOFF_TEMP) 27
    set out [open [file join [temporaryDirectory] out.txt] w]
    set saved [interp alias {} puts]
    rename ::puts ::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} { ::real_puts $::capture [lindex $args 0] } else { ::real_puts {*}$args }
    }
    set ::capture $out
    set code [catch {channel::main [list $data $scaling]} message]
    rename ::puts {}
    rename ::real_puts ::puts
    close $out
    if {$code} { error $message }
    set fh [open [file join [temporaryDirectory] out.txt]]
    set text [read $fh]
    close $fh
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] { dict set result $name $value }
    return $result
}

#--- wave reader ---------------------------------------------------------------
test read-ramp {interpolation and average on a known ramp} -body {
    set d [wave::read [file join $cases wave_ramp.dat]]
    set t [wave::column $d time]
    set v [wave::column $d v]
    list [format %.4f [wave::at $t $v 2e-9]] [format %.4f [expr {[wave::average $t $v 0 3e-9] }]]
} -result {3.0000 2.1667}

test read-missing {a missing file fails} -body {
    wave::read [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {wave: cannot read*}

test read-garbled {a garbled number fails} -body {
    wave::read [file join $cases wave_garbled.dat]
} -returnCodes error -match glob -result {wave: bad number*}

test read-ragged {a short row fails} -body {
    wave::read [file join $cases wave_ragged.dat]
} -returnCodes error -match glob -result {wave: ragged row*}

test read-headless {a file without names fails} -body {
    wave::read [file join $cases wave_headless.dat]
} -returnCodes error -match glob -result {wave: * no header line}

test crossing-direction {rise and fall are told apart} -body {
    set t {0 1 2 3 4}
    set v {0 1 0 1 0}
    list [wave::crossings $t $v 0.5 rise] [wave::crossings $t $v 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test params-garbled {a garbled scaling value fails} -body {
    wave::params [file join $cases scaling_garbled.spice]
} -returnCodes error -match glob -result {*not a number}

#--- channel post --------------------------------------------------------------
test channel-mean {known density, reading and halves} -body {
    set path [file join [temporaryDirectory] ch1.dat]
    # 3 of 8 ones in the first half, 5 of 8 in the second
    synthetic $path {1 0 0 1 0 0 1 0}
    set r [run_main $path [file join $cases scaling_good.spice]]
    list [dict get $r ones] [dict get $r mean] [dict get $r reading_c] [dict get $r idd_ua]
} -result {96 0.375 -38.750 100.00}

test channel-edge {a sampler on the rising edge would read other bits} -body {
    set path [file join [temporaryDirectory] ch2.dat]
    synthetic $path {1 1 0 0 0 0 0 0}
    set r [run_main $path [file join $cases scaling_good.spice]]
    dict get $r mean
} -result {0.25}

test channel-halves-order {unequal halves in both orders} -body {
    set a [file join [temporaryDirectory] ch3.dat]
    set b [file join [temporaryDirectory] ch4.dat]
    synthetic $a {1 0 0 0} 1.2 258 130 {1 1 1 0}
    set ra [run_main $a [file join $cases scaling_good.spice]]
    synthetic $b {1 1 1 0} 1.2 258 130 {1 0 0 0}
    set rb [run_main $b [file join $cases scaling_good.spice]]
    list [dict get $ra mean_swap_low] [dict get $ra mean_swap_high] [dict get $ra swap_delta] \
         [dict get $rb mean_swap_low] [dict get $rb mean_swap_high] [dict get $rb swap_delta]
} -result {0.25 0.75 0.5 0.75 0.25 0.5}

test channel-peak {the swing peak is the largest magnitude, negative included} -body {
    set path [file join [temporaryDirectory] ch5.dat]
    synthetic $path {1 0}
    set r [run_main $path [file join $cases scaling_good.spice]]
    list [dict get $r v1_peak_mv] [dict get $r v2_peak_mv] [dict get $r sum_cm_mv]
} -result {310.0 6.2 300.0}

test channel-swap-missing {a record whose swap never rises fails} -body {
    set path [file join [temporaryDirectory] ch6.dat]
    synthetic $path {1 0} 1.2 258 999
    run_main $path [file join $cases scaling_good.spice]
} -returnCodes error -match glob -result {channel: swap is not low*}

test channel-short {a record with too few cycles fails} -body {
    set path [file join [temporaryDirectory] ch7.dat]
    synthetic $path {1 0} 1.2 200
    run_main $path [file join $cases scaling_good.spice]
} -returnCodes error -match glob -result {channel: only*}

test channel-garbled-scaling {a garbled scaling file fails} -body {
    set path [file join [temporaryDirectory] ch8.dat]
    synthetic $path {1 0}
    run_main $path [file join $cases scaling_garbled.spice]
} -returnCodes error -match glob -result {*not a number}

foreach name {ch1 ch2 ch3 ch4 ch5 ch6 ch7 ch8} {
    file delete [file join [temporaryDirectory] $name.dat]
}
file delete [file join [temporaryDirectory] out.txt]
cleanupTests
file delete -force $scratch
