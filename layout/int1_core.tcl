#-------------------------------------------------------------------------------
# int1_core.tcl  Magic layout of the first-integrator core
#-------------------------------------------------------------------------------

set root   [file normalize [file join [file dirname [info script]] ..]]
set build  [file join $root build layout]
file mkdir $build
cd $build

# Magic would load and add to the cells of an earlier run.
file delete {*}[glob -nocomplain *.mag *.ext]

#--- grid ----------------------------------------------------------------------
# Every net has one M3 track in each channel it uses, and an M4 spine joins
# its tracks. Device terminals drop to their track on M2 stubs, MIM plates on
# a via stack.

set track     0.42
set spine     0.42
set margin    0.35
set cap_gap   2.2
set cap_row   1.2
set cap_shield ""

#--- netlists ------------------------------------------------------------------
# Device nets and sizes come from the schematics, so the layout wires what
# LVS compares it with.

proc um {value} { return [string trimright $value u] }

proc read_cell {cell} {
    global root device ports
    set file [open [file join $root cells $cell.spice]]
    regsub -all {\n\+} [read $file] " " text
    close $file
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name  [lindex $words 0]
        if {[string match -nocase .subckt $name]} {
            set ports($cell) [lrange $words 2 end]
        }
        if {![string match -nocase x* $name]} continue
        set nets {}
        set params {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params $key [um $value]
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        set device($cell,$name) [list $model [lrange $nets 0 end-1] $params]
    }
}

#--- drawing -------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

proc where {label} {
    findlabel $label
    lassign [box values] x y
    return [list $x $y]
}

proc bounds {instance} {
    select cell $instance
    set values [box values]
    select clear
    return $values
}

#--- rows ----------------------------------------------------------------------
# A MOS row has a channel on each side: S/D and taps on the outer one, gates
# on the inner one. A MIM row has its channel underneath the plates.

proc channel_nets {cell kind items} {
    global device
    set outer {}
    set inner {}
    foreach item $items {
        lassign $item type value
        if {$type eq "tap"} { lappend outer $value; continue }
        if {$type ne "dev"} continue
        lassign $device($cell,$value) model nets
        if {$kind eq "c"} {
            lappend inner {*}[lrange $nets 0 1]
        } elseif {$model eq "rhigh"} {
            lappend outer {*}[lrange $nets 0 1]
        } else {
            lassign $nets d g s
            lappend outer $d $s
            lappend inner $g
        }
    }
    return [list [ranked $outer] [ranked $inner]]
}

# Nets named in rank come first and in that order, the rest alphabetically.
proc ranked {nets} {
    global rank
    set first {}
    foreach net $rank { if {$net in $nets && $net ni $first} { lappend first $net } }
    set rest {}
    foreach net [lsort -unique $nets] { if {$net ni $first} { lappend rest $net } }
    return [concat $first $rest]
}

proc add_channel {id nets y} {
    global track channel shields
    set channel($id) {}
    set i 0
    foreach net $nets {
        set ty [expr {$y + $track * $i}]
        if {[dict exists $channel($id) $net]} {
            lappend shields [list $net $ty]
        } else {
            dict set channel($id) $net $ty
        }
        incr i
    }
    return [expr {$y + $track * [llength $nets]}]
}

proc drop {id net x y} {
    global drops
    lappend drops [list $id $net $x $y]
}

proc place_mos {cell name kind x y outer inner} {
    global device
    lassign $device($cell,$name) model nets params
    lassign $nets d g s
    set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
    set width [expr {[dict get $params w] / $fingers}]
    set top [expr {$kind eq "n"}]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w $width l [dict get $params l] \
        nf $fingers guard 0 topc $top botc [expr {!$top}] viagate 0
    if {$fingers == 1} {
        lassign [where $name/D] xd yd
        lassign [where $name/S] xs
        lassign [where $name/G] xg yg
        drop $outer $d $xd $yd
        drop $outer $s $xs $yd
        set columns [list $xd $xs]
        set gates $xg
    } else {
        lassign [where $name/D0] x0 yd
        lassign [where $name/S1] x1
        lassign [where $name/G0] xg yg
        set pitch [expr {$x1 - $x0}]
        for {set i 0} {$i <= $fingers} {incr i} {
            drop $outer [expr {$i % 2 ? $s : $d}] [expr {$x0 + $i * $pitch}] $yd
            lappend columns [expr {$x0 + $i * $pitch}]
        }
        for {set i 0} {$i < $fingers} {incr i} {
            lappend gates [expr {$xg + $i * $pitch}]
        }
    }

    # Narrow devices get more S/D Metal1 for the minimum area.
    set away [expr {$top ? -0.4 : 0.4}]
    foreach xc $columns {
        rect m1 [expr {$xc - 0.15}] [expr {min($yd, $yd + $away) - 0.1}] \
            [expr {$xc + 0.15}] [expr {max($yd, $yd + $away) + 0.1}]
    }

    # The kit's gate via sits too close to the S/D vias on narrow devices,
    # so each gate contact is drawn out on Metal1 before it steps up.
    set step [expr {$top ? 0.45 : -0.45}]
    foreach xg $gates {
        set yv [expr {$yg + $step}]
        rect m1 [expr {$xg - 0.15}] [expr {min($yg, $yv - 0.15)}] \
            [expr {$xg + 0.15}] [expr {max($yg, $yv + 0.15)}]
        square via1 $xg $yv 0.1
        drop $inner $g $xg $yv
    }
    return [bounds $name]
}

proc place_res {cell name x y outer} {
    global device
    lassign $device($cell,$name) model nets params
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$model $name w [dict get $params w] \
        l [dict get $params l] bar 0 guard 0
    select cell $name
    clockwise 90
    lassign [box values] x1 y1
    move by [expr {$x - $x1}]um [expr {$y - $y1}]um
    select clear
    foreach label {R1 R2} net [lrange $nets 0 1] {
        lassign [where $name/$label] xt yt
        drop $outer $net $xt $yt
    }
    return [bounds $name]
}

# Substrate and well ties sit in the rows, one contact each.
proc place_tap {kind net x y outer} {
    set diff [expr {$kind eq "n" ? "psd" : "nsd"}]
    set cont [expr {$kind eq "n" ? "psc" : "nsc"}]
    set cx [expr {$x + 0.3}]
    set cy [expr {$y + 0.3}]
    rect $diff $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]
    square $cont $cx $cy 0.08
    square m1 $cx $cy 0.15
    square via1 $cx $cy 0.1
    square m2 $cx $cy 0.15
    drop $outer $net $cx $cy
    return [list $x $y [expr {$x + 0.6}] [expr {$y + 0.6}]]
}

# Top plates leave on a TopMetal1 tab to a Metal5 island on the right.
proc place_cap {cell name x cy id} {
    global device
    lassign $device($cell,$name) model nets params
    lassign $nets top bottom
    set w [dict get $params w]
    set l [dict get $params l]
    set half [expr {$l / 2 + 0.6}]
    box values ${x}um [expr {$cy - $half}]um ${x}um [expr {$cy - $half}]um
    magic::gencell sg13g2::$model $name w $w l $l
    set right [expr {$x + $w + 1.2}]
    set island [expr {$right + 0.61}]
    rect m5 [expr {$right + 0.3}] [expr {$cy - $half - 0.3}] \
        [expr {$right + 0.92}] [expr {$cy + $half + 0.3}]
    square via5 $island $cy 0.31
    rect m6 [expr {$right - 0.9}] [expr {$cy - 0.82}] [expr {$island + 0.63}] [expr {$cy + 0.82}]
    drop $id $top $island cap
    drop $id $bottom [expr {$x + 0.6}] cap
    # In the integrator array a grounded Metal5 strip stands in the gap to
    # the next unit, so no top-plate island faces another unit's bottom
    # plate; the strips join from row to row and meet vss on every row.
    if {$::cap_shield ne ""} {
        set sx [expr {$right + 1.55}]
        set reach [expr {$half + 0.6 + $::cap_row / 2}]
        rect m5 [expr {$sx - 0.25}] [expr {$cy - $reach}] [expr {$sx + 0.25}] [expr {$cy + $reach}]
        drop $id $::cap_shield $sx cap
    }
    return [list $x [expr {$cy - $half}] [expr {$island + 0.31}] [expr {$cy + $half}]]
}

#--- leaf builder --------------------------------------------------------------
# rows: {kind items} from the bottom up, kind n, p or c; items {dev NAME},
# {tap NET}, {gap WIDTH}. order: track order of MIM rows, flipped every row.
# side: where the port spines go (right, left or inside); reach: where they
# end (top or bottom). ranks: nets that take the first tracks, in order.

proc build_leaf {cell rows {order {}} {side right} {reach top} {ranks {}}} {
    global device ports track spine margin cap_gap cap_row channel drops shields rank
    set rank $ranks
    read_cell $cell
    load $::prefix$cell -force
    array unset channel
    set drops {}
    set shields {}
    set y 0
    set xmax 0
    set xmin 0
    set wells {}
    set r 0
    foreach row $rows {
        lassign $row kind items
        incr r
        lassign [channel_nets $cell $kind $items] outer inner
        if {$kind eq "c"} {
            if {$order ne ""} { set inner [expr {$r % 2 ? $order : [lreverse $order]}] }
            set height 0
            foreach item $items {
                lassign $item type name
                if {$type eq "dev"} {
                    set l [dict get [lindex $device($cell,$name) 2] l]
                    set height [expr {max($height, $l + 1.2)}]
                }
            }
            set cy [expr {$y + $height / 2 + $cap_row / 2}]
            add_channel $r.c $inner [expr {$cy - $track * ([llength $inner] - 1) / 2.0}]
            set left [expr {[info exists ::width($cell,$r)] ? -0.5 * $::width($cell,$r) : 0}]
            set x $left
            foreach item $items {
                lassign $item type name
                if {$type eq "gap"} { set x [expr {$x + $name}]; continue }
                set box [place_cap $cell $name $x $cy $r.c]
                set xmin [expr {min($xmin, [lindex $box 0])}]
                set xmax [expr {max($xmax, [lindex $box 2])}]
                set ::width($cell,$r) [expr {[lindex $box 2] - $left}]
                set w [dict get [lindex $device($cell,$name) 2] w]
                set x [expr {$x + $w + 1.2 + $cap_gap}]
            }
            set y [expr {$y + $height + $cap_row}]
            continue
        }
        if {$kind eq "n"} {
            set below $outer; set above $inner
        } else {
            set below $inner; set above $outer
        }
        set y [add_channel $r.b $below [expr {$y + $margin}]]
        set y [expr {$y + $margin}]
        set left [expr {[info exists ::width($cell,$r)] ? -0.5 * $::width($cell,$r) : 0}]
        set x $left
        set top $y
        set start 0
        set bulk ""
        foreach item $items {
            lassign $item type value
            switch $type {
                gap { set x [expr {$x + $value}]; continue }
                tap { set box [place_tap $kind $value $x $y $r.[expr {$kind eq "n" ? "b" : "a"}]] }
                dev {
                    lassign $device($cell,$value) model nets
                    if {$model eq "rhigh"} {
                        set box [place_res $cell $value $x $y $r.b]
                    } elseif {$kind eq "n"} {
                        set box [place_mos $cell $value n $x $y $r.b $r.a]
                    } else {
                        set box [place_mos $cell $value p $x $y $r.a $r.b]
                    }
                }
            }
            if {$kind eq "p"} {
                set net [expr {$type eq "tap" ? $value : [lindex $nets 3]}]
                if {$net ne $bulk} {
                    if {$bulk ne ""} { lappend wells [list $start $y $xend $bulk] }
                    set bulk $net
                    set start [lindex $box 0]
                }
                set xend [lindex $box 2]
            }
            set top [expr {max($top, [lindex $box 3])}]
            set xmin [expr {min($xmin, [lindex $box 0])}]
            set xmax [expr {max($xmax, [lindex $box 2])}]
            set x [expr {[lindex $box 2] + 0.45}]
        }

        set ::width($cell,$r) [expr {$x - 0.45 - $left}]
        if {$kind eq "p"} {
            lappend wells [list $start $y $xend $bulk]
            foreach well $wells {
                lassign $well x1 y1 x2
                rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$top + 0.4}]
            }
            set wells {}
        }
        set y [expr {$top + $margin}]
        set y [add_channel $r.a $above $y]
        set y [expr {$y + $margin}]
    }

    #--- tracks and spines
    # A net gets a spine if it is a port or uses more than one channel.
    foreach item $drops {
        lassign $item id net
        dict lappend users $net $id
    }
    set spines $ports($cell)
    dict for {net ids} $users {
        if {$net ni $spines && [llength [lsort -unique $ids]] > 1} { lappend spines $net }
    }
    # Ports go to the side in rank order unless side is inside; every other
    # spine takes the free M4 slot nearest the centre of its terminals, which
    # keeps the tracks short. M4 pads of the MIM drops are kept clear.
    set pads {}
    foreach item $drops {
        lassign $item id net x yfrom
        if {$yfrom eq "cap"} { lappend pads $x }
        dict lappend centre $net $x
    }
    # A port named twice in rank gets a second spine at that place in the
    # stack, a shield joined to every track of the net.
    set spines [ranked $spines]
    set stack {}
    set shieldx {}
    if {$side ne "inside"} {
        foreach net $rank { if {$net in $ports($cell)} { lappend stack $net } }
        foreach net $spines { if {$net in $ports($cell) && $net ni $stack} { lappend stack $net } }
    }
    set i 0
    foreach net $stack {
        set x [expr {$side eq "right" ? $xmax + 1.0 + $spine * $i : $xmin - 1.0 - $spine * $i}]
        if {[info exists sx($net)]} { lappend shieldx [list $net $x] } else { set sx($net) $x }
        incr i
    }
    set j 0
    foreach net $spines {
        incr j
        if {[info exists sx($net)]} continue
        set xs [dict get $centre $net]
        set want [expr {round([tcl::mathop::+ {*}$xs] / [llength $xs] / $spine)}]
        if {$side eq "inside"} { incr want [expr {$j - [llength $spines] / 2}] }
        for {set k 0} {1} {incr k} {
            set x [expr {$spine * ($want + ($k % 2 ? ($k + 1) / 2 : -$k / 2))}]
            set clear 1
            foreach pad $pads { if {abs($pad - $x) < 0.56} { set clear 0 } }
            foreach other [array names sx] { if {abs($sx($other) - $x) < 0.41} { set clear 0 } }
            foreach other $shieldx { if {abs([lindex $other 1] - $x) < 0.41} { set clear 0 } }
            if {$clear} break
        }
        set sx($net) $x
    }
    foreach item $drops {
        lassign $item id net x yfrom
        set ty [dict get $channel($id) $net]
        if {$yfrom eq "cap"} {
            square via4 $x $ty 0.1
            square m4 $x $ty 0.25
            square via3 $x $ty 0.1
        } else {
            # stubs reach past both vias and hold the minimum M2 area
            set y1 [expr {min($yfrom, $ty) - 0.15}]
            set y2 [expr {max($yfrom, $ty) + 0.15}]
            if {$y2 - $y1 < 0.75} {
                if {$ty < $yfrom} { set y1 [expr {$y2 - 0.75}] } else { set y2 [expr {$y1 + 0.75}] }
            }
            rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
            square via2 $x $ty 0.1
        }
        lappend span($id,$net) $x
    }
    foreach item $shieldx {
        lassign $item net x
        foreach key [array names span *,$net] {
            lassign [split $key ,] id
            set ty [dict get $channel($id) $net]
            lappend span($key) $x
            square via3 $x $ty 0.1
            lappend shieldys($net,$x) $ty
        }
    }
    foreach key [array names span] {
        lassign [split $key ,] id net
        set ty [dict get $channel($id) $net]
        set xs $span($key)
        if {$net in $spines} {
            lappend xs $sx($net)
            square via3 $sx($net) $ty 0.1
            lappend ys($net) $ty
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $x1 + 0.8)}]
        rect m3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
    }
    # A net named twice in a MIM row's order also runs the full row width
    # as a shield.
    foreach item $shields {
        lassign $item net ty
        rect m3 -0.15 [expr {$ty - 0.1}] [expr {$xmax + 0.15}] [expr {$ty + 0.1}]
        square via3 $sx($net) $ty 0.1
        lappend ys($net) $ty
    }

    set edge [expr {$reach eq "top" ? $y : 0}]
    foreach net $spines {
        set list [expr {$reach eq "top" ? $edge - 1.0 : $edge + 1.0}]
        if {[info exists ys($net)]} { lappend list {*}$ys($net) }
        if {$net in $ports($cell)} { lappend list $edge }
        rect m4 [expr {$sx($net) - 0.1}] [expr {[tcl::mathfunc::min {*}$list] - 0.15}] \
            [expr {$sx($net) + 0.1}] [expr {[tcl::mathfunc::max {*}$list] + 0.15}]
    }
    foreach item $shieldx {
        lassign $item net x
        set list [concat $shieldys($net,$x) $edge]
        rect m4 [expr {$x - 0.1}] [expr {[tcl::mathfunc::min {*}$list] - 0.15}] \
            [expr {$x + 0.1}] [expr {[tcl::mathfunc::max {*}$list] + 0.15}]
    }
    foreach net $ports($cell) {
        pin $net m4 $sx($net) [expr {$edge + ($reach eq "top" ? -0.1 : 0.1)}]
        set ::port_x($cell,$net) $sx($net)
    }
    set ::height($cell) $y
    select top cell
    set ::bbox($cell) [box values]
    if {$::prefix eq ""} { gds write $cell.gds }
}

# A first pass in a scratch cell measures the MOS rows, so the second can
# centre each of them on x = 0, the leaf's axis of symmetry.
set prefix ""
proc build_centred {cell args} {
    set ::prefix scratch_
    build_leaf $cell {*}$args
    load $cell -force
    cellname delete scratch_$cell
    set ::prefix ""
    build_leaf $cell {*}$args
}

#--- core builder --------------------------------------------------------------
# The switches and the OTA sit below one channel, the array and the CMFB
# above it. Their port spines meet one M3 track per core net in the channel;
# the leaves' sides are chosen so that no spines from above and below share
# an x.

proc place_leaf {instance cell x y} {
    global bbox
    lassign $bbox($cell) x1 y1
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    identify $instance
    return [list [expr {$x - $x1}] [expr {$y - $y1}]]
}

proc build_core {below above order} {
    global device ports track port_x height bbox
    read_cell int1_core
    load int1_core -force

    # lower row, port spines up
    set x 0
    set top 0
    foreach instance $below {
        set cell [lindex $device(int1_core,$instance) 0]
        set offset($instance) [place_leaf $instance $cell $x 0]
        lassign $bbox($cell) x1 y1 x2 y2
        set x [expr {$x + $x2 - $x1 + 2.0}]
        set top [expr {max($top, $y2 - $y1)}]
        set edge($instance) [expr {[lindex $offset($instance) 1] + $height($cell)}]
    }

    # channel
    set nets $order
    foreach instance [concat $below $above] {
        foreach net [lindex $device(int1_core,$instance) 1] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    set base [expr {$top + 1.0}]
    set i 0
    set shields {}
    foreach net $nets {
        set y [expr {$base + $track * $i}]
        if {[info exists ty($net)]} {
            lappend shields [list $net $y]
        } else {
            set ty($net) $y
        }
        incr i
    }

    # upper row, port spines down
    set x 0
    set y [expr {$base + $track * $i + 1.0}]
    foreach instance $above {
        set cell [lindex $device(int1_core,$instance) 0]
        set offset($instance) [place_leaf $instance $cell $x $y]
        lassign $bbox($cell) x1 y1 x2 y2
        set x [expr {$x + $x2 - $x1 + 2.0}]
        set edge($instance) [lindex $offset($instance) 1]
    }

    foreach instance [concat $below $above] {
        lassign $device(int1_core,$instance) cell connections
        foreach port $ports($cell) net $connections {
            set px [expr {[lindex $offset($instance) 0] + $port_x($cell,$port)}]
            set y1 [expr {min($edge($instance), $ty($net))}]
            set y2 [expr {max($edge($instance), $ty($net))}]
            rect m4 [expr {$px - 0.1}] [expr {$y1 - 0.15}] [expr {$px + 0.1}] [expr {$y2 + 0.15}]
            square via3 $px $ty($net) 0.1
            lappend span($net) $px
            foreach shield $shields {
                lassign $shield name ys
                if {$name eq $net && $ys > $y1 && $ys < $y2} { square via3 $px $ys 0.1 }
            }
        }
    }
    foreach net [array names ty] {
        set x1 [expr {[tcl::mathfunc::min {*}$span($net)] - 0.15}]
        set x2 [expr {max([tcl::mathfunc::max {*}$span($net)] + 0.15, $x1 + 0.8)}]
        rect m3 $x1 [expr {$ty($net) - 0.1}] $x2 [expr {$ty($net) + 0.1}]
    }

    # A net named twice in the channel order also runs the channel's width
    # as a shield, joined to every spine of that net that crosses it.
    set all {}
    foreach net [array names span] { lappend all {*}$span($net) }
    set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.15}]
    foreach shield $shields {
        lassign $shield name ys
        rect m3 $x1 [expr {$ys - 0.1}] $x2 [expr {$ys + 0.1}]
    }
    foreach net $ports(int1_core) {
        pin $net m3 [expr {[tcl::mathfunc::min {*}$span($net)]}] $ty($net)
    }
    select top cell
    gds write int1_core.gds
}

#===============================================================================
# int1_caps
#===============================================================================
# The generator's site plan, row by row: xc_rRRcCC in the 8 x 16 core and
# xd_ in the ring. Each side's summing node and top plates take the outer
# tracks, with vss between them and the bottom plates and outputs: a top
# plate beside an output track is a switched capacitor across Cint (a leak
# of 11 % a cycle when dop ran beside outn), and one beside a bottom plate
# adds to Cs or Cv alone and moves their ratio. The order flips every row so
# that like tracks face each other. Spines sit at the array centre, vip and
# vin at the two ends of their row.

set rows {}
for {set r -1} {$r <= 8} {incr r} {
    set items {}
    for {set c -1} {$c <= 16} {incr c} {
        if {$r >= 0 && $r < 8 && $c >= 0 && $c < 16} {
            lappend items [list dev [format xc_r%dc%02d $r $c]]
        } else {
            lappend items [list dev xd_r[string map {- m} $r]c[string map {- m} $c]]
        }
    }
    lappend rows [list c $items]
}
set cap_shield vss
build_leaf int1_caps $rows {sump dop vop vss outn dip vip vin din outp vss von don sumn} inside bottom \
    {vip dip outn outp din vin vss sump dop vop von don sumn}
set cap_shield ""

#===============================================================================
# cmfb
#===============================================================================
# Sense and refresh units are each common-centroid over two MIM rows; the
# switches mirror about the centre line. cmfb runs between the outputs and
# the clocks beyond them, so both outputs see the same clock coupling.

build_centred cmfb {
    {n {{tap vss} {dev XM1N} {dev XM3N} {dev XM5N} {dev XM7N}
        {dev XM8N} {dev XM6N} {dev XM4N} {dev XM2N} {tap vss}}}
    {p {{tap vdd} {dev XM1P} {dev XM5P} {dev XM6P} {dev XM2P} {tap vdd}}}
    {c {{dev XCR4} {dev XCS4} {dev XCS2} {dev XCR2}}}
    {c {{dev XCR1} {dev XCS1} {dev XCS3} {dev XCR3}}}
} {} left bottom {vss outp cmfb outn vbias_cm vcm_out p1 p1b p2 p2b vdd}

#===============================================================================
# ota
#===============================================================================
# Input pair ABBA in its own well on tail; sinks, cascodes, sources and
# boosters mirror about the row centres. vdd takes the first track of every
# channel, so none of its stubs crosses the long outp track. The inputs, and
# the outputs, each run between two vss spines: ibias moves by several mV
# after a supply step, and its spine beside inn alone put 16 fF of that on
# one summing node.

build_centred ota {
    {n {{tap vss} {dev XMGO1} {dev XMGM1} {dev XMB2} {dev XMB1} {dev XMNB}
        {tap vss} {dev XMNP} {dev XMB3} {dev XMB4} {dev XMGM2} {dev XMGO2}
        {tap vss}}}
    {p {{tap tail} {dev XMI1} {dev XMI3} {dev XMI4} {dev XMI2} {tap tail}}}
    {n {{tap vss} {dev XMCN1} {dev XMNK} {dev XMNR} {dev XMBR} {tap vss}
        {dev XMNQ} {dev XMNC} {dev XMCN2} {tap vss} {gap 0.6} {dev XRCM} {gap 0.6} {tap vss}}}
    {p {{tap vdd} {dev XMGT1} {dev XMGA1} {dev XMGB1} {dev XMS1} {dev XMCP1}
        {tap vdd} {dev XMPB} {dev XMT} {tap vdd} {dev XMPN} {dev XMPC} {dev XMPR} {dev XMSU}
        {tap vdd} {dev XMCP2} {dev XMS2} {dev XMGB2} {dev XMGA2} {dev XMGT2} {tap vdd}}}
    {c {{dev XCC1} {dev XCCM} {dev XCC2}}}
} {} right top {vdd vss inp inn vss bias_nc outn outp gdio_n vref vss ibias vbias_cm cmfb}

#===============================================================================
# int1_switches
#===============================================================================
# Logic in the lower rows; the sampling switches above mirror about the
# centre. In the channels and port spines the moving plates and outputs keep
# apart from the top plates and summing nodes, with vss between them; vdd
# sits between the OTA outputs only, and the digital spines beyond vcm_in,
# away from the summing nodes. A second vss spine outside don matches the one
# outside dop. vip and vin take the first and last places, each beside its
# own dVBE plate: every femtofarad from a VBE plate to another net draws
# about 0.6 fC from vbe_l in each phase, which vbe_l has not recovered when
# the plates open. A second vbe_h spine keeps the digital spines off vin.

build_centred int1_switches {
    {n {{tap vss} {dev xl_tgn} {dev xl_i1n} {dev xl_i2n} {dev xl_fbn}
        {dev xl_bqn} {dev xl_bbn} {dev xa_n1} {dev xa_n2} {dev xa_n3}
        {dev xa_n4} {dev xa_in} {tap vss} {dev xb_n1} {dev xb_n2}
        {dev xb_n3} {dev xb_n4} {dev xb_in} {dev xg_dn1} {dev xg_dn2}
        {dev xg_din} {tap vss} {dev xg_vn1} {dev xg_vn2} {dev xg_vin}
        {dev xg_cn1} {dev xg_cn2} {dev xg_cin} {dev xg_wn1} {dev xg_wn2}
        {dev xg_win} {dev xr_in} {tap vss}}}
    {p {{tap vdd} {dev xl_tgp} {dev xl_i1p} {dev xl_i2p} {dev xl_fbp}
        {dev xl_bqp} {dev xl_bbp} {dev xa_p1} {dev xa_p2} {dev xa_p3}
        {dev xa_p4} {dev xa_ip} {tap vdd} {dev xb_p1} {dev xb_p2} {dev xb_p3}
        {dev xb_p4} {dev xb_ip} {dev xg_dp1} {dev xg_dp2} {dev xg_dip}
        {dev xg_vp1} {dev xg_vp2} {dev xg_vip} {tap vdd} {dev xg_cp1} {dev xg_cp2}
        {dev xg_cip} {dev xg_wp1} {dev xg_wp2} {dev xg_wip} {dev xr_ip}
        {tap vdd}}}
    {n {{tap vss} {dev xs_d1n} {dev xs_d2n} {dev xs_v1n} {dev xs_v2n}
        {dev xo_d1} {dev xo_d2} {dev xo_v1} {dev xo_v2} {dev xr_s1}
        {tap vss} {dev xr_on} {tap vss} {dev xr_s2} {dev xo_v4} {dev xo_v3}
        {dev xo_d4} {dev xo_d3} {dev xs_v3n} {dev xs_v4n} {dev xs_d4n}
        {dev xs_d3n} {tap vss}}}
    {p {{tap vdd} {dev xs_d1p} {dev xs_d2p} {dev xs_v1p} {dev xr_op}
        {dev xs_v4p} {dev xs_d4p} {dev xs_d3p} {tap vdd}}}
} {} left top {vip dip outp vdd outn vbe_l vbe_h vss dop vop sump sumn von don vss vcm_in din vin vbe_h}

#===============================================================================
# int1_core
#===============================================================================

# Channel order: clocks with vdd among them, the outputs between quiet bias
# nets, the references, the moving plates, vss, then the top plates and
# summing node of one side, vbias_cm, those of the other side and a vss
# shield. dop and don must see the same capacitance to quiet nets, since the
# summing-node common mode moves by several mV under supply ripple. Each VBE
# plate runs between two tracks of its own dVBE plate, the only neighbour
# that draws nothing from vbe_l.
build_core {xsw xota} {xcap xcmfb} {
    vbe_l vbe_h bs bs_b swap swq swqb rst vdd p1 p1b p1d p1db p2 p2b p2d
    p2db ibias v1p cmfb v1n vcm_out vcm_in dip vip dip din vin din vss dop vop
    sump vbias_cm sumn von don vss
}
cellname delete (UNNAMED)
writeall force
quit -noprompt
