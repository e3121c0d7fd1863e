#!/usr/bin/env tclsh
#-------------------------------------------------------------------------------
# model_params.tcl  model parameters from the corner's block simulations
#-------------------------------------------------------------------------------
# Usage: tclsh scripts/model_params.tcl OUTPUT   (in a signoff command bench)

source [file join [file dirname [file normalize [info script]]] .. benches post charge_balance.tcl]
source [file join [file dirname [file normalize [info script]]] .. trim model.tcl]

namespace eval model_params {
    variable root      [file normalize [file join [file dirname [info script]] ..]]
    variable supplies  {1.08 1.2 1.32}
    variable t_ref     300.15
    variable kelvin    273.15
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
    variable t_first   -40
    variable t_step    5
    variable t_count   26

    # unit counts of int1_caps and int2_network
    variable int2_gain 0.5
    variable adder_v1  [expr {4.0 / 6.0}]
    variable adder_v2  [expr {2.0 / 6.0}]

    # conditions {temperature vdd code} of the charge-balance runs
    variable charge_conditions {{-40 1.2 16} {27 1.2 16} {85 1.2 16}}

    # The trim steps are swept at 1.2 V only: from 1.08 to 1.32 V the ends of
    # the trim moved by 0.06 mV at typical, about 0.015 C.
    variable code_supply 1.2

    # CPU seconds of every simulation, summed
    variable cpu 0.0

    # A charge-balance run that stops with 'timestep too small' at a clk edge
    # is run again once at the tighter tolerance below, which went through in
    # every stopped case tried (doc/failures.rst 8.5). reruns lists them.
    variable charge_rerun ".options method=gear reltol=1e-3"
    variable reruns {}
}

proc model_params::thermal {celsius} {
    variable kelvin
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + $kelvin) / $charge}]
}

proc model_params::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { error "model_params: $name is not set" }
    return $::env($name)
}

#--- simulation ----------------------------------------------------------------
# Runs one deck in dir under /usr/bin/time and returns its log. Any ngspice
# error, failed analysis or missing output voids the run. With rerun, an
# options line, a run that stopped with 'timestep too small' is run once more
# with that line added; a second failure voids it.
proc model_params::simulate {dir name deck {rerun ""}} {
    variable reruns
    if {$rerun ne ""} {
        if {![catch {run_deck $dir $name $deck} log]} { return $log }
        if {![string match -nocase "*timestep too small*" $log]} { error $log }
        set stop ?
        regexp -nocase {time = ([0-9.e+-]+)} $log -> stop
        lappend reruns [list $dir $name $stop]
        regsub {\n\.end\n*$} $deck "\n$rerun\n.end\n" deck
    }
    return [run_deck $dir $name $deck]
}

proc model_params::run_deck {dir name deck} {
    variable cpu
    set here [pwd]
    set spiceinit [file join [file dirname [env SIGNOFF_HEADER]] .. .. .. spice .spiceinit]
    model::write_text [file join $dir $name.sp] $deck
    cd $dir
    try {
        if {[file exists $spiceinit] && ![file exists .spiceinit]} { file copy $spiceinit .spiceinit }
        set status [catch {exec /usr/bin/time -f "cpu %U %S" -o $name.time ngspice -b $name.sp > $name.log 2>@1} message]
        set log [expect_file $name.log]
        set timed [regexp {cpu ([0-9.]+) ([0-9.]+)} [expect_file $name.time] -> user system]
        if {$timed} { set cpu [expr {$cpu + $user + $system}] }
        if {$status} {
            set tail [join [lrange [split $log \n] end-15 end] \n]
            error "model_params: ngspice failed on $name ($message), the log ends:\n$tail"
        }
        # Warnings that the solver recovered from (a singular matrix before gmin
        # stepping) do not void a run. The records are checked by their readers.
        foreach line [split $log \n] {
            if {[regexp -nocase {^\s*error|simulation interrupted|dc solution failed|timestep too small|simulation\(s\) aborted|transient solution failed} $line]} {
                error "model_params: ngspice reported on $name: $line"
            }
        }
        if {!$timed} { error "model_params: no CPU time for $name" }
    } finally {
        cd $here
    }
    return $log
}

proc model_params::expect_file {path} {
    if {![file exists $path]} { error "model_params: [file tail $path] was not written" }
    return [model::read_text $path]
}

#--- front-end deck ------------------------------------------------------------
# bias and front_end come first and in the order of the giatherm netlist, so
# a mismatch sample draws them as the whole-channel decks do.
proc model_params::front_end_deck {header netlist} {
    variable supplies
    variable code_supply
    variable t_first
    variable t_step
    variable t_count
    set t_last [expr {$t_first + $t_step * ($t_count - 1)}]

    set deck "model parameters: front-end DC outputs over temperature, trim code, swap and supply\n"
    append deck ".include $header\n.include $netlist\n\n"
    append deck "xbias   iref     ibias1   ibias2   vdd      0        bias\n"
    append deck "xfe     iref     t4       t3       t2       t1       t0       swap     swap_b\n"
    append deck "+       vbe_l    vbe_h    vdd      0        front_end\n\n"
    append deck "vsup    vdd      0        1.2\n"
    append deck "iref    iref_src 0        5u\n"
    append deck "rsrc    iref_src 0        20meg\n"
    append deck "rser    iref     iref_src 1k\n"
    append deck "xload1  ibias1   ibias1   0        0        sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u\n"
    append deck "xload2  ibias2   ibias2   0        0        sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u\n"
    foreach pin {swap swap_b} {
        append deck [format "%-7s %-8s 0        0\n" v$pin s$pin]
        append deck [format "%-7s %-8s %-8s 1k\n" r$pin s$pin $pin]
    }

    # The trim pins take the bits of v(code) at the supply's level, so one DC
    # sweep of vcode steps through the codes from each solution to the next.
    append deck "vcode   code     0        16\n"
    append deck "rcode   code     0        1meg\n"
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        append deck [format "%-7s %-8s 0        v = v(vdd) * (floor(v(code) / %d + 0.01) - 2 * floor(v(code) / %d + 0.01))\n" \
            bt$bit st$bit $weight [expr {2 * $weight}]]
        append deck [format "%-7s %-8s %-8s 1k\n" rt$bit st$bit t$bit]
    }

    append deck "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    set index 0
    foreach vdd $supplies {
        append deck "alter vsup dc = $vdd\n"
        foreach swap {0 1} {
            append deck "alter vswap dc = [expr {$swap * $vdd}]\n"
            append deck "alter vswap_b dc = [expr {(1 - $swap) * $vdd}]\n"
            append deck "dc temp $t_first $t_last $t_step\n"
            append deck "wrdata fe_sweep_${index}_$swap.data v(vbe_l) v(vbe_h)\n"
            if {$vdd == $code_supply} {
                append deck "dc vcode 0 31 1 temp 27 27 1\n"
                append deck "wrdata fe_code_$swap.data v(vbe_l) v(vbe_h)\n"
            }
        }
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# {temperature vbe_l vbe_h} rows of one sweep file
proc model_params::read_sweep {path {first ""} {step ""} {count ""}} {
    variable t_first
    variable t_step
    variable t_count
    if {$first eq ""} { lassign [list $t_first $t_step $t_count] first step count }
    set lines [split [string trim [expect_file $path]] \n]
    set header [string tolower [lindex $lines 0]]
    if {![string match "*sweep*v(vbe_l)*v(vbe_h)*" $header]} { error "model_params: $path has no sweep header" }
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $count} { error "model_params: $path has [llength $rows] rows, $count expected" }
    set points {}
    set index 0
    foreach row $rows {
        set fields [regexp -all -inline {\S+} $row]
        if {[llength $fields] != 3} { error "model_params: $path row $index is not three numbers" }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "model_params: $path row $index holds '$field'"
            }
        }
        lassign $fields temperature vbe_l vbe_h
        if {abs($temperature - ($first + $index * $step)) > 1e-6} {
            error "model_params: $path row $index is at $temperature, [expr {$first + $index * $step}] expected"
        }
        plausible $vbe_l $vbe_h "$path at $temperature C"
        lappend points [list $temperature $vbe_l $vbe_h]
        incr index
    }
    return $points
}

proc model_params::plausible {vbe_l vbe_h where} {
    set dvbe [expr {$vbe_h - $vbe_l}]
    if {$vbe_l < 0.3 || $vbe_l > 0.95 || $dvbe < 0.02 || $dvbe > 0.1} {
        error "model_params: implausible front-end output $where: VBE $vbe_l V, dVBE $dvbe V"
    }
}

#--- fits ------------------------------------------------------------------------
# Least squares of y = sum c_i x_i. rows: {y x1 x2 ...}. Returns the c_i.
proc model_params::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $size} { error "model_params: too few points for a fit" }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} { set m($i,$j) 0.0 }
    }
    foreach row $rows {
        set y [lindex $row 0]
        set x [lrange $row 1 end]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + [lindex $x $i] * [lindex $x $j]}]
            }
            set m($i,$size) [expr {$m($i,$size) + [lindex $x $i] * $y}]
        }
    }
    # Gauss-Jordan with partial pivoting
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i $col} {$i < $size} {incr i} {
            if {abs($m($i,$col)) > abs($m($pivot,$col))} { set pivot $i }
        }
        if {abs($m($pivot,$col)) < 1e-300} { error "model_params: singular fit" }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($col,$j); set m($col,$j) $m($pivot,$j); set m($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $col} { continue }
            set factor [expr {$m($i,$col) / $m($col,$col)}]
            for {set j $col} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($col,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} { lappend result [expr {$m($i,$size) / $m($i,$i)}] }
    return $result
}

# VBE(T) = VG0 (1 - x) + VBEr x - eta (kT/q) ln x, x = T/Tr. Returns
# {vg0 vbe_ref eta worst_residual}.
proc model_params::fit_vbe {points} {
    variable t_ref
    variable kelvin
    set rows {}
    foreach point $points {
        lassign $point celsius vbe
        set x [expr {($celsius + $kelvin) / $t_ref}]
        lappend rows [list $vbe [expr {1.0 - $x}] $x [expr {-[thermal $celsius] * log($x)}]]
    }
    lassign [least_squares $rows] vg0 vbe_ref eta
    set worst 0.0
    foreach row $rows {
        lassign $row y a b c
        set residual [expr {abs($y - $vg0 * $a - $vbe_ref * $b - $eta * $c)}]
        if {$residual > $worst} { set worst $residual }
    }
    return [list $vg0 $vbe_ref $eta $worst]
}

# dVBE/(kT/q) = l0 + l1 (T - Tr). Returns {l0 l1 worst_residual_volts}.
proc model_params::fit_ratio {points} {
    variable t_ref
    variable kelvin
    set rows {}
    foreach point $points {
        lassign $point celsius dvbe
        lappend rows [list [expr {$dvbe / [thermal $celsius]}] 1.0 [expr {$celsius + $kelvin - $t_ref}]]
    }
    lassign [least_squares $rows] l0 l1
    set worst 0.0
    foreach point $points row $rows {
        lassign $point celsius dvbe
        set residual [expr {abs($dvbe - [thermal $celsius] * ($l0 + $l1 * [lindex $row 2]))}]
        if {$residual > $worst} { set worst $residual }
    }
    return [list $l0 $l1 $worst]
}

# ln(I(n)/I(16)) = sum_b (n_b - m_b) t_b over the codes of both swap states.
# points: {code vbe vbe16}. Returns {t0 .. t4 worst_residual_volts}.
proc model_params::fit_trim {points} {
    set vt [thermal 27.0]
    set rows {}
    foreach point $points {
        lassign $point code vbe vbe16
        set row [list [expr {($vbe - $vbe16) / $vt}]]
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend row [expr {(($code >> $bit) & 1) - ($bit == 4 ? 1 : 0)}]
        }
        lappend rows $row
    }
    set steps [least_squares $rows]
    set worst 0.0
    foreach row $rows {
        set fitted 0.0
        foreach step $steps x [lrange $row 1 end] { set fitted [expr {$fitted + $step * $x}] }
        set residual [expr {abs([lindex $row 0] - $fitted) * $vt}]
        if {$residual > $worst} { set worst $residual }
    }
    return [concat $steps $worst]
}

#--- capacitor deck ----------------------------------------------------------------
# Each plate pair of the int1_caps leaf at 1 MHz, one plate driven and every
# other pin held by a source whose current is read.
proc model_params::caps_deck {header netlist} {
    set pins {dip dop din don vip vop vin von sump sumn outp outn}
    set deck "model parameters: first-integrator capacitors of the sample\n"
    append deck ".include $header\n.include $netlist\n\n"
    append deck "xcap    [join [lmap pin $pins {string cat n$pin}] " "] 0 int1_caps\n"
    foreach pin $pins { append deck [format "%-7s %-8s 0        dc 0 ac 0\n" v$pin n$pin] }
    append deck "\n.control\nset num_threads=1\n"
    foreach {drive sense name} {dip dop cs_p din don cs_n vip vop cv_p vin von cv_n sump outn cint_p sumn outp cint_n} {
        append deck "alter v$drive ac = 1\nac lin 1 1meg 1meg\n"
        append deck "let c = mag(i(v$sense)) / (2 * pi * 1e6)\n"
        append deck "echo \"cap $name \$&c\"\n"
        append deck "alter v$drive ac = 0\n"
    }
    append deck ".endc\n.end\n"
    return $deck
}

proc model_params::read_caps {log} {
    set caps {}
    foreach line [split $log \n] {
        if {[regexp {^cap (\S+) (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || $value <= 0} { error "model_params: garbled capacitor line: $line" }
            dict set caps $name $value
        }
    }
    foreach name {cs_p cs_n cv_p cv_n cint_p cint_n} {
        if {![dict exists $caps $name]} { error "model_params: no capacitor $name in the log" }
    }
    set cs   [expr {([dict get $caps cs_p] + [dict get $caps cs_n]) / 2}]
    set cv   [expr {([dict get $caps cv_p] + [dict get $caps cv_n]) / 2}]
    set cint [expr {([dict get $caps cint_p] + [dict get $caps cint_n]) / 2}]
    set alpha [expr {$cs / $cv}]
    if {$alpha < 8 || $alpha > 12 || $cint / $cs < 1.5 || $cint / $cs > 2.5} {
        error "model_params: implausible capacitors: Cs $cs, Cv $cv, Cint $cint"
    }
    return [list $cs $cv $cint]
}

#--- OTA deck ------------------------------------------------------------------------
# The open-loop set-up of the ota_ac bench: CMFB held in its integrating-phase
# state, inputs biased through a slow cross-coupled path, gain at 10 Hz.
proc model_params::ota_deck {header netlist vdd} {
    set deck "model parameters: OTA DC gain and input offset\n"
    append deck ".include $header\n.include $netlist\n\n"
    append deck {xbias    iref     ibias1   ibias2   vdd      0        bias
xota     inp      inn      outp     outn     cmfb     vbias_cm ibias1   vdd      0   ota
xcmfb    outp     outn     cmfb     vcm_out  vbias_cm p1       p1b      p2       p2b vdd 0 cmfb
xload2   ibias2   ibias2   0        0        sg13_lv_nmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
}
    append deck "vdd      vdd      0        $vdd\n"
    append deck {rin1     vdd      vcm_in   300k
rin2     vcm_in   0        100k
cin      vcm_in   0        10p
rout1    vdd      vcm_out  200k
rout2    vcm_out  0        200k
cout     vcm_out  0        10p
iref     iref     0        5u
rref     iref     0        10meg
cref     iref     0        1p
rp1      p1       0        1k
rp1b     p1b      vdd      1k
rp2      p2       vdd      1k
rp2b     p2b      0        1k
cloadp   outp     0        1.3p
cloadn   outn     0        1.3p
vacp     drivep   0        dc 0 ac 0.5
vacn     driven   0        dc 0 ac 0.5 180
cbigp    drivep   inp      1u
cbign    driven   inn      1u
rdcp     vcm_in   inp      100meg
rdcn     vcm_in   inn      100meg
rfbp     outn     inp      2g
rfbn     outp     inn      2g
rcmp     outp     cmsense  1g
rcmn     outn     cmsense  1g
vshift   cmsense  cmfb     0.3

.control
set num_threads=1
op
let shift = v(vcm_out) - v(vbias_cm)
alter vshift dc = $&shift
op
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let voc = (v(outp) + v(outn)) / 2 - v(vcm_out)
set vid_op = "$&vid"
set vod_op = "$&vod"
set voc_op = "$&voc"
ac dec 5 10 1k
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let a0 = gain[0]
let vos = $vod_op / a0 - $vid_op
echo "ota $&a0 $&vos $vod_op $voc_op"
.endc
.end
}
    return $deck
}

proc model_params::read_ota {log} {
    set found ""
    foreach line [split $log \n] {
        if {[string match "ota *" $line]} {
            if {$found ne ""} { error "model_params: two OTA lines in the log" }
            set found [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $found] != 5} { error "model_params: no OTA line in the log" }
    lassign $found tag gain offset vod voc
    foreach value [list $gain $offset $vod $voc] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "model_params: garbled OTA line: $found"
        }
    }
    if {abs($voc) > 0.05 || abs($vod) > 0.2 || $gain < 100} {
        error "model_params: OTA operating point out of range: gain $gain, vod $vod V, common mode off by $voc V"
    }
    return [list $gain $offset]
}

#--- bench decks ------------------------------------------------------------------------
# A bench deck on the corner's header and cells. Its own include of the
# schematic core is dropped, since the cells hold the drawn core's extraction.
proc model_params::bench_deck {bench header netlist} {
    variable root
    set lines [split [model::read_text [file join $root benches $bench.sp]] \n]
    set deck "[lindex $lines 0]\n.include $header\n.include $netlist\n"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            if {$path eq "cells/int1_core.spice"} { continue }
            set line ".include [file join $root $path]"
        }
        append deck "$line\n"
    }
    return $deck
}

#--- branch charges ---------------------------------------------------------------------
# The charge-balance deck (benches/charge_balance.sp) on the corner's cells,
# one run a condition {temperature vdd code}. Each run of the same deck and
# seed draws the same silicon.
proc model_params::charge_deck {header netlist temperature vdd code} {
    set deck [bench_deck charge_balance $header $netlist]
    append deck "* condition of this run\n.temp $temperature\n.param vdd = $vdd\n.param code = $code\n.param swap = 0\n"
    # .end must stay last
    regsub {\n\.end\n(.*)$} $deck "\n\\1" deck
    return "$deck.end\n"
}

# Steps and DC front end of each swap state from one run's record:
# {state c a vbe dvbe}, c and a with the OTA's finite gain taken out as the
# model applies it.
proc model_params::charge_steps {path cv cs cint gain} {
    set data [wave::read $path]
    set results [balance::measure $data]
    set swaps [wave::column $data swap]
    set dc_l  [wave::column $data dc_l]
    set dc_h  [wave::column $data dc_h]
    set steps {}
    foreach result $results {
        lassign $result state mu c a
        set row [lsearch -exact -real $swaps [expr {double($state)}]]
        if {$row < 0} { error "model_params: no DC row for swap state $state in $path" }
        set vbe  [lindex $dc_l $row]
        set dvbe [expr {[lindex $dc_h $row] - $vbe}]
        set c [expr {$c * (1.0 + (1.0 + $cs / $cint) / $gain)}]
        set a [expr {$a * (1.0 + (1.0 + $cv / $cint) / $gain)}]
        lappend steps [list $state $c $a $vbe $dvbe]
    }
    return $steps
}

# Fit of each branch over every condition and both swap states:
#   step = sign (g0 + g1 (T - Tr) + g2 (T - Tr)^2) K X + F
# with sign +1 for the dVBE branch with swap low and its opposite otherwise,
# K = 2 C/Cint, X the DC VBE or dVBE, and F the part that the swap does not
# invert (OTA offset, injection at the OTA-side plates). g1 and g2 are fitted
# where two and three temperatures are given, and the VBE branch has neither.
# points: {temperature state c a vbe dvbe}.
proc model_params::fit_charges {points cv cs cint} {
    variable t_ref
    variable kelvin
    set temperatures [lsort -unique -real [lmap point $points {lindex $point 0}]]
    set rows_s {}
    set rows_v {}
    foreach point $points {
        lassign $point temperature state c a vbe dvbe
        set sign [expr {$state ? -1.0 : 1.0}]
        set xs [expr {$sign * 2.0 * $cs / $cint * $dvbe}]
        set xv [expr {-$sign * 2.0 * $cv / $cint * $vbe}]
        set offset [expr {$temperature + $kelvin - $t_ref}]
        set row [list $c $xs]
        if {[llength $temperatures] > 1} { lappend row [expr {$xs * $offset}] }
        if {[llength $temperatures] > 2} { lappend row [expr {$xs * $offset * $offset}] }
        lappend rows_s [concat $row 1.0]
        lappend rows_v [list $a $xv 1.0]
    }
    set fit_s [least_squares $rows_s]
    set f_s [lindex $fit_s end]
    lassign [concat [lrange $fit_s 0 end-1] 0.0 0.0] g0 g1 g2
    lassign [least_squares $rows_v] gv f_v
    set worst 0.0
    foreach row $rows_s {
        set fitted $f_s
        foreach coefficient [lrange $fit_s 0 end-1] x [lrange $row 1 end-1] {
            set fitted [expr {$fitted + $coefficient * $x}]
        }
        set worst [expr {max($worst, abs([lindex $row 0] - $fitted))}]
    }
    foreach row $rows_v { set worst [expr {max($worst, abs([lindex $row 0] - $gv * [lindex $row 1] - $f_v))}] }
    return [list $gv $f_v $g0 $g1 $g2 $f_s $worst]
}

# Model table entries from the fit, the same for every supply. The model
# multiplies each fixed charge by the swap's sign, so a charge that the swap
# does not invert is entered with opposite signs in the two states.
proc model_params::charge_table {fit cint} {
    variable supplies
    lassign $fit gv f_v g0 g1 g2 f_s
    set table {}
    for {set k 0} {$k < [llength $supplies]} {incr k} {
        foreach swap {0 1} sign {1.0 -1.0} {
            dict set table gain_vbe.$k.$swap   $gv
            dict set table gain_dvbe.$k.$swap  $g0
            dict set table gain_slope.$k.$swap $g1
            dict set table gain_curve.$k.$swap $g2
            dict set table fixed_vbe.$k.$swap  [expr {-$sign * $f_v * $cint}]
            dict set table fixed_dvbe.$k.$swap [expr {$sign * $f_s * $cint}]
        }
    }
    return $table
}

#--- measure ---------------------------------------------------------------------------
# Runs every deck in dir and returns {params report}: the parameter dict and
# a list of {name value format} for the bench to print.
proc model_params::measure {dir {conditions ""}} {
    variable supplies
    variable t_ref
    variable int2_gain
    variable adder_v1
    variable adder_v2
    variable charge_conditions
    variable charge_rerun
    variable cpu
    variable reruns
    set cpu 0.0
    set reruns {}
    if {$conditions ne ""} { set charge_conditions $conditions }
    set header  [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    file mkdir $dir

    set params [dict create t_ref $t_ref]
    set report {}

    # front end
    simulate $dir front_end [front_end_deck $header $netlist]
    set worst_vbe 0.0
    set worst_ratio 0.0
    for {set k 0} {$k < [llength $supplies]} {incr k} {
        dict set params supply.$k.0 [lindex $supplies $k]
        foreach swap {0 1} {
            set sweep [read_sweep [file join $dir fe_sweep_${k}_$swap.data]]
            lassign [fit_vbe [lmap point $sweep {lrange $point 0 1}]] vg0 vbe_ref eta residual
            set worst_vbe [expr {max($worst_vbe, $residual)}]
            set ratio_points [lmap point $sweep {
                list [lindex $point 0] [expr {[lindex $point 2] - [lindex $point 1]}]
            }]
            lassign [fit_ratio $ratio_points] l0 l1 residual
            set worst_ratio [expr {max($worst_ratio, $residual)}]
            dict set params vg0.$k.$swap $vg0
            dict set params vbe_ref.$k.$swap $vbe_ref
            dict set params eta.$k.$swap $eta
            dict set params ln_ratio.$k.$swap $l0
            dict set params ln_slope.$k.$swap $l1
        }
    }
    set trim_points {}
    foreach swap {0 1} {
        set codes [read_sweep [file join $dir fe_code_$swap.data] 0 1 32]
        set vbe16 [lindex $codes 16 1]
        foreach point $codes {
            lassign $point code vbe
            lappend trim_points [list [expr {int(round($code))}] $vbe $vbe16]
        }
    }
    set steps [fit_trim $trim_points]
    set worst_trim [lindex $steps end]
    for {set k 0} {$k < [llength $supplies]} {incr k} {
        for {set bit 0} {$bit < 5} {incr bit} { dict set params trim_ln.$k.$bit [lindex $steps $bit] }
    }
    lappend report [list vbe_fit_residual_uv [expr {1e6 * $worst_vbe}] %.1f]
    lappend report [list dvbe_fit_residual_uv [expr {1e6 * $worst_ratio}] %.1f]
    lappend report [list trim_fit_residual_uv [expr {1e6 * $worst_trim}] %.1f]

    # capacitors
    lassign [read_caps [simulate $dir caps [caps_deck $header $netlist]]] cs cv cint
    dict set params cs $cs
    dict set params cv $cv
    dict set params cint $cint
    lappend report [list alpha [expr {$cs / $cv}] %.5f]

    # OTA at the corner's supply
    lassign [read_ota [simulate $dir ota [ota_deck $header $netlist [env SIGNOFF_VDD]]]] gain offset
    dict set params ota_gain $gain
    lappend report [list ota_gain_db [expr {20 * log10($gain)}] %.2f]
    lappend report [list ota_leaf_offset_mv [expr {1e3 * $offset}] %.4f]

    # branch charges, with the core's own offset in their fixed parts
    set points {}
    set index 0
    foreach condition $charge_conditions {
        lassign $condition temperature vdd code
        set run [file join $dir charge_$index]
        file mkdir $run
        simulate $run charge_balance [charge_deck $header $netlist $temperature $vdd $code] $charge_rerun
        foreach step [charge_steps [file join $run charge_balance.dat] $cv $cs $cint $gain] {
            lappend points [concat $temperature $step]
        }
        incr index
    }
    set fit [fit_charges $points $cv $cs $cint]
    lassign $fit gv f_v g0 g1 g2 f_s worst
    set params [dict merge $params [charge_table $fit $cint]]
    dict set params ota_offset 0.0
    lappend report [list gain_vbe $gv %.6f]
    lappend report [list gain_dvbe $g0 %.6f]
    lappend report [list fixed_vbe_uv [expr {1e6 * $f_v}] %.2f]
    lappend report [list fixed_dvbe_uv [expr {1e6 * $f_s}] %.2f]
    lappend report [list charge_fit_residual_uv [expr {1e6 * $worst}] %.2f]

    dict set params int2_gain $int2_gain
    dict set params adder_v1 $adder_v1
    dict set params adder_v2 $adder_v2
    dict set params cmp_offset 0.0
    foreach item $reruns {
        lassign $item where name stop
        puts "model_params: $name in [file tail $where] stopped with 'timestep too small' at $stop s and was run again with '$charge_rerun'"
    }
    lappend report [list charge_reruns [llength $reruns] %d]
    lappend report [list params_cpu_s $cpu %.1f]
    return [list $params $report]
}

proc model_params::write {path params note} {
    set text "# Written by scripts/model_params.tcl: $note\n"
    dict for {name value} $params {
        append text [format "%-18s %.12g\n" $name $value]
    }
    model::write_text $path.partial $text
    file rename -force $path.partial $path
}

proc model_params::note {} {
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne "" ? $::env(SIGNOFF_SEED) : "none"}]
    variable charge_conditions
    set conditions [join [lmap condition $charge_conditions {format "%s C %s V code %s" {*}$condition}] ", "]
    return "corner [env SIGNOFF_CORNER] seed $seed; branch charges from the charge-balance deck at $conditions"
}

proc model_params::main {arguments} {
    if {[llength $arguments] != 1} { error "usage: tclsh scripts/model_params.tcl OUTPUT" }
    set output [file normalize [lindex $arguments 0]]
    lassign [measure [file join [env SIGNOFF_DIR] params]] params report
    write $output $params [note]
    foreach item $report {
        lassign $item name value format
        puts "$name = [format $format $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_params::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
