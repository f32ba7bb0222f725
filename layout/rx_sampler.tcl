# ---------------------------------------------------------------------------
# rx_sampler.tcl    layout of the StrongARM sampler
# ---------------------------------------------------------------------------

set out [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out
cd $out
load rx_sampler
snap internal
drc off

# ---------------------------------------------------------------------------
# Grid and drawing helpers
# ---------------------------------------------------------------------------

# Coordinates are in um. Magic's internal unit is 5 nm.
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1_at {x y} {
    centred m1 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
}

proc via2_at {x y} {
    centred via2 $x $y 0.28 0.28
    centred m3 $x $y 0.34 0.40
}

proc mcon_at {x y} {
    centred li $x $y 0.25 0.17
    centred mcon $x $y 0.17 0.17
    centred m1 $x $y 0.23 0.29
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------

# Every horizontal metal 2 wire is a track: a net at a height, stretched
# over all the points that touch it. Two nets on one height must not meet.
set tracks [dict create]
set via1s  [list]
set lines  [list]

proc touch {net y x} {
    global tracks
    set key [list $net [format %.3f $y]]
    if {[dict exists $tracks $key]} {
        lassign [dict get $tracks $key] lo hi
        dict set tracks $key [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set tracks $key [list $x $x]
    }
}

proc draw_tracks {} {
    global tracks
    set spans [list]
    dict for {key span} $tracks {
        lassign $key net y
        lassign $span lo hi
        rect m2 [expr {$lo - 0.2}] [expr {$y - 0.15}] [expr {$hi + 0.2}] [expr {$y + 0.15}]
        lappend spans [list $y [expr {$lo - 0.2}] [expr {$hi + 0.2}] $net]
    }
    foreach a $spans {
        foreach b $spans {
            lassign $a ya loa hia neta
            lassign $b yb lob hib netb
            if {$neta ne $netb && abs($ya - $yb) < 0.44 && $loa < $hib + 0.14 && $lob < $hia + 0.14} {
                error "tracks $neta and $netb meet near y = $ya"
            }
        }
    }
}

# Vertical metal 3 line of one net through the given track heights
proc line {net x ys} {
    global lines via1s
    foreach y $ys {
        touch $net $y $x
        via2_at $x $y
        foreach v $via1s {
            lassign $v vx vy
            if {abs($vy - $y) < 0.01 && abs($vx - $x) < 0.34} {
                error "line $net at x = $x lands on a via1 at y = $y"
            }
        }
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.17}] [expr {$lo - 0.2}] [expr {$x + 0.17}] [expr {$hi + 0.2}]
    foreach other $lines {
        lassign $other onet ox olo ohi
        if {$onet ne $net && abs($ox - $x) < 0.64 && $olo < $hi + 0.5 && $lo < $ohi + 0.5} {
            error "metal 3 lines $net and $onet meet near x = $x"
        }
    }
    lappend lines [list $net $x $lo $hi]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Finger pitch of the kit's generator: 0.48 um for 0.15 um gates, which it
# stretches to a 0.185 um effective length, and l + 0.29 um otherwise.
proc pitch {l} { return [expr {$l < 0.185 ? 0.48 : $l + 0.29}] }

set cursor 0.0
set row_y  0.0
set dev    [dict create]

# One device of the kit's generator, placed with its first strip at the
# cursor. Gates have poly contacts only, because the li bars drawn below
# strap them and leave metal 1 free for the strips. A cover under 100
# shortens the source and drain contacts to that share of the finger.
proc fet {name kind w l nf {gap 1.0} {cover 100}} {
    global cursor row_y dev
    set p [sky130::sky130_fd_pr__${kind}fet_01v8_defaults]
    foreach {key value} [list w $w l $l nf $nf guard 0 viagate 0 diffcov $cover viasrc $cover viadrn $cover] {
        dict set p $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name {*}$p

    if {$nf == 1} {
        set half [expr {$l / 2.0 + 0.145}]
    } else {
        set half [expr {$nf * [pitch $l] / 2.0}]
    }
    set cx [expr {$cursor + $half}]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {[i $cx] - ($x1 + $x2) / 2}]
    move n [expr {[i $row_y] - ($y1 + $y2) / 2}]
    select clear

    set strips [list]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$cx - $half + $k * 2.0 * $half / $nf}]
    }
    set offset [expr {$kind eq "p" ? 0.32 : 0.275}]
    dict set dev $name [dict create kind $kind w $w l $l nf $nf y $row_y strips $strips cover $cover \
        top [expr {$row_y + $w / 2.0 + $offset}] bottom [expr {$row_y - $w / 2.0 - $offset}] \
        strap [expr {[lindex $strips end] + 0.42}] pad [expr {max(0.165, $l / 2.0 - 0.08)}]]
    set cursor [expr {[lindex $strips end] + $gap}]
}

proc strip_list {name which} {
    global dev
    set strips [dict get $dev $name strips]
    set picked [list]
    for {set k 0} {$k < [llength $strips]} {incr k} {
        if {$which eq "all" || ($which eq "even" && $k % 2 == 0) || ($which eq "odd" && $k % 2 == 1)
            || ([string is integer $which] && $k == $which)} {
            lappend picked [lindex $strips $k]
        }
    }
    return $picked
}

# Source or drain strips to a track (metal 2) or a rail (metal 1)
proc sd {name which net y {layer m2}} {
    global dev via1s
    set d [dict get $dev $name]
    set edge [expr {$y > [dict get $d y] ? 1 : -1}]
    set from [expr {[dict get $d y] + $edge * ([dict get $d w] / 2.0 - 0.05)}]
    # Strips with short contacts are met at the middle of the finger
    if {[dict get $d cover] < 100} { set from [dict get $d y] }
    foreach x [strip_list $name $which] {
        rect m1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] [expr {$y + $edge * 0.16}]
        if {$layer eq "m2"} {
            via1_at $x $y
            lappend via1s [list $x $y]
            touch $net $y $x
        }
    }
}

# Gate strap: li bars over the top and bottom poly contacts, joined by a
# metal 1 strap beside the last strip, taken on to a track or rail
proc gate {name net y {layer m2}} {
    global dev via1s
    set d [dict get $dev $name]
    set strips [dict get $d strips]
    set nf [dict get $d nf]
    set x [dict get $d strap]
    set first [expr {([lindex $strips 0] + [lindex $strips 1]) / 2.0 - [dict get $d pad]}]
    set alternate [expr {$nf > 1 && [dict get $d l] < 0.26}]
    set rows [list]
    if {!$alternate || $nf > 1} { lappend rows [dict get $d top] }
    lappend rows [dict get $d bottom]
    if {$alternate} {
        # Contacts alternate: finger 0 at the bottom, finger 1 at the top.
        set top_first [expr {([lindex $strips 1] + [lindex $strips 2]) / 2.0 - [dict get $d pad]}]
        rect li $top_first [expr {[dict get $d top] - 0.085}] [expr {$x + 0.125}] [expr {[dict get $d top] + 0.085}]
        rect li $first [expr {[dict get $d bottom] - 0.085}] [expr {$x + 0.125}] [expr {[dict get $d bottom] + 0.085}]
    } else {
        foreach row $rows {
            rect li $first [expr {$row - 0.085}] [expr {$x + 0.125}] [expr {$row + 0.085}]
        }
    }
    foreach row $rows { mcon_at $x $row }
    set lo [expr {min([dict get $d bottom], $y) - 0.145}]
    set hi [expr {max([dict get $d top], $y) + 0.145}]
    if {$y < [dict get $d bottom]} { set lo [expr {$y - 0.16}] }
    if {$y > [dict get $d top]}    { set hi [expr {$y + 0.16}] }
    rect m1 [expr {$x - 0.115}] $lo [expr {$x + 0.115}] $hi
    if {$layer eq "m2"} {
        via1_at $x $y
        lappend via1s [list $x $y]
        touch $net $y $x
    }
}

# ---------------------------------------------------------------------------
# Rails and wells
# ---------------------------------------------------------------------------

proc rail {type x1 x2 y} {
    if {$type eq "vss"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}

# Track heights of a channel: lo tracks serve the row below, hi tracks the
# row above, and a net on both sides is joined by a metal 3 line.
proc channel {bottom nlo nhi {pitch 0.5}} {
    set ys [dict create]
    for {set k 0} {$k < $nlo} {incr k} { dict set ys lo$k [expr {$bottom + 0.55 + $pitch * $k}] }
    set base [expr {$bottom + 0.55 + $pitch * $nlo + 0.3}]
    for {set k 0} {$k < $nhi} {incr k} { dict set ys hi[expr {$nhi - 1 - $k}] [expr {$base + $pitch * $k}] }
    return [list $ys [expr {$base + $pitch * ($nhi - 1) + 0.55}]]
}

# Device extent above and below the row centre
proc reach {w kind} { return [expr {$w / 2.0 + ($kind eq "p" ? 0.49 : 0.45)}] }

# A spot for a metal 3 line inside the spans that the net already has on
# every height it joins, or in the gap between them, clear of via1 cuts
# and of other lines
set sensitive {x1 x2 o1 o2 gp gn}

proc free_x {net ys} {
    global tracks via1s lines sensitive
    set los [list]
    set his [list]
    foreach y $ys {
        set key [list $net [format %.3f $y]]
        if {![dict exists $tracks $key]} { error "net $net has no track at y = $y" }
        lassign [dict get $tracks $key] a b
        lappend los $a
        lappend his $b
    }
    set lo [tcl::mathfunc::max {*}$los]
    set hi [tcl::mathfunc::min {*}$his]
    if {$lo > $hi} { lassign [list $hi $lo] lo hi }
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    set mid [expr {($lo + $hi) / 2.0}]
    set steps [expr {int(($hi - $lo + 12.0) / 0.05) + 1}]
    for {set k 0} {$k <= $steps} {incr k} {
        # search outwards from the middle, up to 6 um beyond the range
        set x [expr {$mid + ($k % 2 ? 1 : -1) * ($k + 1) / 2 * 0.05}]
        set clear 1
        foreach v $via1s {
            lassign $v vx vy
            foreach y $ys {
                if {abs($vy - $y) < 0.01 && abs($vx - $x) < 0.36} { set clear 0 }
            }
        }
        foreach other $lines {
            lassign $other onet ox olo ohi
            # lines of the comparator's inner nodes keep a wider gap
            set gap [expr {$net in $sensitive || $onet in $sensitive ? 1.5 : 0.7}]
            if {abs($ox - $x) < $gap && $olo < $yhi + 0.5 && $ylo < $ohi + 0.5} { set clear 0 }
        }
        if {$clear} { return [expr {round($x * 200) / 200.0}] }
    }
    error "no room for a line of $net near x = $lo to $hi"
}

proc join_tracks {net ys} {
    set x [free_x $net $ys]
    line $net $x $ys
    return $x
}

# ---------------------------------------------------------------------------
# Trim legs
# ---------------------------------------------------------------------------

# Each column holds one leg of the code side (a) or the fixed copy (b):
# 0.64/0.15 over 0.64/0.33 over the 1.28/0.15 switch, one finger a unit.
# The code side fills the lower tier and the fixed copy the upper one, so
# that x1 and x2 each cross one tier only; interleaving the two sides
# doubled both, and their load sets the decision time. The gradient offset
# between the tiers is trimmed out with the rest. Each leg stays in one
# piece, because the wiring of its upper node must grow with the bit's
# width, and bit 5 stands in the middle of its tier.
set legs_t2 {{4 a 16 0} {2 a 4 0} {0 a 1 0} {5 a 32 0} {1 a 2 0} {3 a 8 0}}
set legs_t1 {{4 b 16 0} {2 b 4 0} {0 b 1 0} {5 b 32 0} {1 b 2 0} {3 b 8 0}}

# Heights of one tier above its base, and the tier's total height
proc tier_heights {nslot} {
    set h [dict create]
    dict set h rail 0.25
    # tail lies next to the switches, the gate tracks under it
    foreach {key y} {bot2 1.05 bot1 1.55 tail 2.05} { dict set h $key $y }
    set y [expr {2.45 + [reach 1.28 n]}]
    dict set h s $y
    lassign [channel [expr {$y + [reach 1.28 n]}] $nslot [expr {$nslot + 1}]] c2 top
    dict set h c2 $c2
    set y [expr {$top + [reach 0.64 n]}]
    dict set h b $y
    set bar [expr {$y + [reach 0.64 n] + 0.5}]
    dict set h bar $bar
    set y [expr {$bar + 0.5 + [reach 0.64 n]}]
    dict set h t $y
    # x1 and x2 are kept apart by vb, and away from the leg nodes
    for {set k 0} {$k < 3} {incr k} { dict set h top$k [expr {$y + [reach 0.64 n] + 0.55 + 1.0 * $k}] }
    dict set h height [expr {$y + [reach 0.64 n] + 0.55 + 2.0 + 0.45}]
    return $h
}

proc tier {name columns base nslot near stretch} {
    global cursor row_y dev
    set h [tier_heights $nslot]
    set tier_y [dict create]
    dict for {key value} $h { if {$key ne "c2"} { dict set tier_y $key [expr {$base + $value}] } }
    foreach {key value} [dict get $h c2] { dict set tier_y c2$key [expr {$base + $value}] }
    set Y $tier_y

    # The drain track next to the legs alternates between tiers, so that
    # x1 and x2 carry the same strip lengths. A drain track under the row
    # would lie beside the leg nodes, whose coupling to x1 or x2 bends the
    # trim steps.
    dict set Y x1 [dict get $Y [expr {$near eq "x1" ? "top0" : "top2"}]]
    dict set Y x2 [dict get $Y [expr {$near eq "x1" ? "top2" : "top0"}]]

    set left 1.0
    set seen [dict create]
    set n 0
    foreach column $columns {
        lassign $column bit side units slot
        set width [expr {$units == 1 ? 0.62 : $units * 0.62}]
        set centre [expr {$left + $width / 2.0}]
        set tag "$name$n"
        incr n
        set node n$bit$side
        set mid  m$bit$side
        set x12 [expr {$side eq "a" ? "x1" : "x2"}]

        foreach {row l w} {t 0.15 0.64 b 0.33 0.64 s 0.15 1.28} {
            set half [expr {$units == 1 ? $l / 2.0 + 0.145 : $units * [pitch $l] / 2.0}]
            set row_y [dict get $Y $row]
            set cursor [expr {$centre - $half}]
            fet leg$bit${side}_${row}_$tag n $w $l $units
        }

        # top device: drain on x1 or x2, source down to the node's bar
        sd leg$bit${side}_t_$tag odd $x12 [dict get $Y $x12]
        sd leg$bit${side}_t_$tag even $node [dict get $Y bar] m1
        gate leg$bit${side}_t_$tag vb [dict get $Y top1]

        # bottom device: drain up to the bar, gate strap down to vb
        sd leg$bit${side}_b_$tag even $node [dict get $Y bar] m1
        sd leg$bit${side}_b_$tag odd $mid [dict get $Y c2hi[expr {$slot + 1}]]
        gate leg$bit${side}_b_$tag vb [dict get $Y c2hi0]
        foreach row {t b} {
            foreach x [strip_list leg$bit${side}_${row}_$tag even] { lappend bars($node) $x }
        }

        # switch to the tail
        sd leg$bit${side}_s_$tag odd $mid [dict get $Y c2lo$slot]
        sd leg$bit${side}_s_$tag even tail [dict get $Y tail]
        if {$side eq "a"} {
            gate leg$bit${side}_s_$tag trim$bit [dict get $Y [expr {$slot == 0 ? "bot1" : "bot2"}]]
        } elseif {$bit == 5} {
            gate leg$bit${side}_s_$tag vdd [dict get $Y bot1]
        } else {
            gate leg$bit${side}_s_$tag vss [dict get $Y rail] m1
        }

        # the first column of a node carries the jump of its lower node
        if {![dict exists $seen $node]} {
            dict set seen $node 1
            line $mid [expr {$left - 0.45}] [list [dict get $Y c2lo$slot] [dict get $Y c2hi[expr {$slot + 1}]]]
        }
        set left [expr {$left + $width + 1.1}]
    }

    # The upper node of a leg is a metal 1 bar under its top devices, so its
    # wiring grows with the bit's width. Halves side by side share one bar;
    # the halves of the fixed copy, which stand apart, are joined over their
    # bars on metal 2.
    set y [dict get $Y bar]
    foreach node [array names bars] {
        set pieces [list]
        foreach x [lsort -real $bars($node)] {
            if {[llength $pieces] && $x - [lindex $pieces end 1] < 1.5} {
                lset pieces end 1 $x
            } else {
                lappend pieces [list $x $x]
            }
        }
        foreach piece $pieces {
            lassign $piece lo hi
            rect m1 [expr {$lo - 0.115}] [expr {$y - 0.16}] [expr {$hi + 0.115}] [expr {$y + 0.16}]
            if {[llength $pieces] > 1} {
                set x [expr {round(($lo + $hi) / 2.0 * 200) / 200.0}]
                via1_at $x $y
                touch $node $y $x
            }
        }
        if {[llength $pieces] == 1} {
            box values [i [lindex $pieces 0 0]] [i $y] [i [lindex $pieces 0 0]] [i $y]
            label $node c metal1
        }
    }

    # Nets in stretch run the whole width of the tier, which evens out the
    # loads of x1 and x2 where the other side's columns stand outermost.
    foreach net $stretch {
        touch $net [dict get $Y $net] 1.0
        touch $net [dict get $Y $net] [expr {$left - 1.1}]
    }
    dict set Y right $left
    return $Y
}

# ---------------------------------------------------------------------------
# Floorplan: trim tiers
# ---------------------------------------------------------------------------

set tier_height [dict get [tier_heights 1] height]
set t2 [tier t2 $legs_t2 0.0 1 x1 {}]
set t1 [tier t1 $legs_t1 $tier_height 1 x2 {}]
set y_r2 [expr {2 * $tier_height + 0.25}]

# ---------------------------------------------------------------------------
# Floorplan: comparator and calibration path
# ---------------------------------------------------------------------------

# Tracks under the comparator's nfet row (A), between its rows (L below,
# H above) and over its pfet row (C). The inner nodes x1, x2, o1, o2, q and
# qb are spaced 1 um apart, which keeps their load near that of a lone
# wire; shields at the usual pitch would double it.
foreach {name y} {A0 0 A5 0.5 A4 1.0 A3 1.5 A1 2.5 A2 3.5} { set $name [expr {$y_r2 + 0.8 + $y}] }
set y_n [expr {$A2 + 0.45 + [reach 3.8 n]}]
lassign [channel [expr {$y_n + [reach 3.8 n]}] 5 6 1.0] chan_b top
foreach {name slot} {L1 lo0 L2 lo1 LQ lo2 LQB lo3 L0 lo4
                     H1 hi0 H2 hi1 HQ hi2 HQB hi3 H3 hi4 H4 hi5} {
    set $name [dict get $chan_b $slot]
}
set y_p [expr {$top + [reach 2 p]}]
set C0 [expr {$y_p + [reach 2 p] + 0.55}]
set y_r3 [expr {$C0 + 0.7}]

# nfet row of the comparator: the tail device, then the SR latch halves,
# latch nfets and the input pair ABBA with dummies. The tail sits at the
# end, because its load matters little and between the halves it would
# lengthen o1 and o2.
set row_y $y_n
set cursor 1.0
fet xtail     n 3.8 0.15 10
fet xsq_n2    n 1   0.15 1
fet xsq_n1    n 1   0.15 1
fet xlat_n1   n 1   0.15 2
fet dummy_l   n 2   0.15 1
fet xin_p_l   n 2   0.15 2
fet xin_n_l   n 2   0.15 2
fet xin_n_r   n 2   0.15 2
fet xin_p_r   n 2   0.15 2
fet dummy_r   n 2   0.15 1
fet xlat_n2   n 1   0.15 2
fet xsqb_n1   n 1   0.15 1
fet xsqb_n2   n 1   0.15 1
set right_n $cursor
set x_centre [expr {([lindex [dict get $dev xin_n_l strips] end] + [lindex [dict get $dev xin_n_r strips] 0]) / 2.0}]

sd   xsq_n2 0 vss $y_r2 m1
sd   xsq_n2 1 sq $L0
gate xsq_n2 o1 $L1
sd   xsq_n1 0 sq $L0
sd   xsq_n1 1 q $LQ
gate xsq_n1 qb $LQB
sd   xlat_n1 even x1 $A1
sd   xlat_n1 odd o1 $L1
gate xlat_n1 o2 $L2
foreach side {l r} {
    sd   dummy_$side all vss $y_r2 m1
    gate dummy_$side vss $y_r2 m1
    sd   xin_p_$side even tail $A0
    sd   xin_p_$side odd x1 $A1
    gate xin_p_$side gp $A3
    sd   xin_n_$side even tail $A0
    sd   xin_n_$side odd x2 $A2
    gate xin_n_$side gn $A4
}
sd   xtail even vss $y_r2 m1
sd   xtail odd tail $A0
gate xtail clk $A5
sd   xlat_n2 even x2 $A2
sd   xlat_n2 odd o2 $L2
gate xlat_n2 o1 $L1
sd   xsqb_n1 0 qb $LQB
sd   xsqb_n1 1 sqb $L0
gate xsqb_n1 q $LQ
sd   xsqb_n2 0 sqb $L0
sd   xsqb_n2 1 vss $y_r2 m1
gate xsqb_n2 o2 $L2

# pfet row of the comparator, mirrored about the tail's centre line
set row_y $y_p
set cursor [expr {max(1.0, $x_centre - 0.5 - (3 * 0.44 + 2 * 0.96 + 4 * 1.0))}]
fet xsq_p1    p 2   0.15 1
fet xsq_p2    p 2   0.15 1
fet xpre_x1   p 1.5 0.15 2
fet xpre_o1   p 1   0.15 1
fet xlat_p1   p 1   0.15 2
fet xlat_p2   p 1   0.15 2
fet xpre_o2   p 1   0.15 1
fet xpre_x2   p 1.5 0.15 2
fet xsqb_p2   p 2   0.15 1
fet xsqb_p1   p 2   0.15 1
set right_p $cursor

sd   xsq_p1 0 vdd $y_r3 m1
sd   xsq_p1 1 q $HQ
gate xsq_p1 o1 $H1
sd   xsq_p2 0 q $HQ
sd   xsq_p2 1 vdd $y_r3 m1
gate xsq_p2 qb $HQB
sd   xpre_x1 even vdd $y_r3 m1
sd   xpre_x1 odd x1 $H3
gate xpre_x1 clk $C0
sd   xpre_o1 0 vdd $y_r3 m1
sd   xpre_o1 1 o1 $H1
gate xpre_o1 clk $C0
sd   xlat_p1 even vdd $y_r3 m1
sd   xlat_p1 odd o1 $H1
gate xlat_p1 o2 $H2
sd   xlat_p2 even vdd $y_r3 m1
sd   xlat_p2 odd o2 $H2
gate xlat_p2 o1 $H1
sd   xpre_o2 0 o2 $H2
sd   xpre_o2 1 vdd $y_r3 m1
gate xpre_o2 clk $C0
sd   xpre_x2 even vdd $y_r3 m1
sd   xpre_x2 odd x2 $H4
gate xpre_x2 clk $C0
sd   xsqb_p2 0 vdd $y_r3 m1
sd   xsqb_p2 1 qb $HQB
gate xsqb_p2 q $HQ
sd   xsqb_p1 0 qb $HQB
sd   xsqb_p1 1 vdd $y_r3 m1
gate xsqb_p1 o2 $H2

# ---------------------------------------------------------------------------
# Floorplan: calibration path
# ---------------------------------------------------------------------------

# pfet row on the vdd tap, nfet row above, gp side left of the centre line
# and gn side right of it; D tracks lie between the two rows. The vref
# strips leave each row on the side away from gp_in, because every fF from
# the data onto vref shows twelve times in the lane's vref ripple.
set P_vref [expr {$y_r3 + 0.8}]
set y_p2 [expr {$P_vref + 0.55 + [reach 3 p]}]
lassign [channel [expr {$y_p2 + [reach 3 p]}] 6 6] chan_d top
foreach {name slot} {P_in lo0 P_g lo1 P_cal lo2 P_calb lo3 P_inp lo4 P_vss lo5
                     N_in hi0 N_g hi1 N_cal hi2 N_calb hi3 N_inp hi4 N_vdd hi5} {
    set $name [dict get $chan_d $slot]
}
set y_n2 [expr {$top + [reach 3 n]}]
set N_vref [expr {$y_n2 + [reach 3 n] + 0.55}]
set y_r5 [expr {$N_vref + 0.8}]

set row_y $y_p2
set cursor [expr {max(1.0, $x_centre - 1.5 - (2 * 1.92 + 0.96 + 2 * 1.0))}]
fet xpad_p    p 3   0.15 4
fet xtie_p    p 3   0.15 4 1.0 30
fet xsw_p     p 2   0.15 2 3.0
fet xref_p    p 2   0.15 2
fet xrefpad_p p 3   0.15 4
fet xcal_p    p 3   0.15 4
set right_p2 $cursor

sd   xpad_p even inp $P_inp
sd   xpad_p odd gp_in $P_in
gate xpad_p cal $P_cal
sd   xtie_p even vref $P_vref
sd   xtie_p odd gp_in $P_in
gate xtie_p calb $P_calb
sd   xsw_p odd gp_in $P_in
sd   xsw_p even gp $P_g
gate xsw_p vss $P_vss
sd   xref_p odd gn_in $P_in
sd   xref_p even gn $P_g
gate xref_p vss $P_vss
sd   xrefpad_p even vref $P_vref
sd   xrefpad_p odd gn_in $P_in
gate xrefpad_p vss $P_vss
sd   xcal_p even vdd $y_r3 m1
sd   xcal_p odd calb $P_calb
gate xcal_p cal $P_cal

set row_y $y_n2
set cursor [expr {max(1.0, $x_centre - 1.5 - (2 * 0.96 + 0.44 + 2 * 1.0))}]
fet xpad_n    n 3   0.15 2
fet xtie_n    n 3   0.15 2 1.0 30
fet xsw_n     n 2   0.15 1 3.0
fet xref_n    n 2   0.15 1
fet xrefpad_n n 3   0.15 2
fet xcal_n    n 3   0.15 2
set right_n2 $cursor

sd   xpad_n even inp $N_inp
sd   xpad_n odd gp_in $N_in
gate xpad_n calb $N_calb
sd   xtie_n even vref $N_vref
sd   xtie_n odd gp_in $N_in
gate xtie_n cal $N_cal
sd   xsw_n 0 gp_in $N_in
sd   xsw_n 1 gp $N_g
gate xsw_n vdd $N_vdd
sd   xref_n 0 gn $N_g
sd   xref_n 1 gn_in $N_in
gate xref_n vdd $N_vdd
sd   xrefpad_n even vref $N_vref
sd   xrefpad_n odd gn_in $N_in
gate xrefpad_n vdd $N_vdd
sd   xcal_n even vss $y_r5 m1
sd   xcal_n odd calb $N_calb
gate xcal_n cal $N_cal

# ---------------------------------------------------------------------------
# Floorplan: vb capacitor
# ---------------------------------------------------------------------------

# xcb is 16 gates of 5/5 in two rows of eight, sharing a vss tap between them
set y_d  [expr {$y_r5 + 1.05}]
set y_x1 [expr {$y_d + 0.5 + [reach 5 n]}]
set y_r4 [expr {$y_x1 + [reach 5 n] + 0.5}]
set y_x2 [expr {$y_r4 + 0.5 + [reach 5 n]}]
set y_e  [expr {$y_x2 + [reach 5 n] + 0.55}]
set y_top [expr {$y_e + 0.5}]

foreach {name y strap} [list xcb_1 $y_x1 $y_d xcb_2 $y_x2 $y_e] {
    set row_y $y
    set cursor 1.0
    fet $name n 5 5 8
    sd   $name all vss $y_r4 m1
    gate $name vb $strap
}

# ---------------------------------------------------------------------------
# Joins between rows
# ---------------------------------------------------------------------------

# x1, x2 and tail rise through the middle of the legs to the pair
foreach {net ys} [list \
    x1   [list [dict get $t2 x1] $A1 $H3] \
    x2   [list [dict get $t1 x2] $A2 $H4] \
    tail [list [dict get $t2 tail] [dict get $t1 tail] $A0]] {
    join_tracks $net $ys
}

foreach {net ys} [list \
    o1 [list $L1 $H1] o2 [list $L2 $H2] q [list $LQ $HQ] qb [list $LQB $HQB] \
    gp [list $A3 $P_g $N_g] gn [list $A4 $P_g $N_g] clk [list $A5 $C0] \
    gp_in [list $P_in $N_in] gn_in [list $P_in $N_in] cal [list $P_cal $N_cal] \
    calb [list $P_calb $N_calb] inp [list $P_inp $N_inp]] {
    set port_x($net) [join_tracks $net $ys]
}

# ---------------------------------------------------------------------------
# Margin lines, resistor and supplies
# ---------------------------------------------------------------------------

set x_m [expr {max([dict get $t2 right], [dict get $t1 right], $right_n, $right_p, $right_n2, $right_p2, [lindex [dict get $dev xcb_1 strips] end] + 1.0) + 0.5}]
set x_vdd [expr {$x_m + 3.8}]
set x_vss -2.5
set x_res [expr {$x_m + 2.2}]


# xrb runs up the right side from vb near the legs towards vref
set p [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults]
foreach {key value} {l 30 guard 0} { dict set p $key $value }
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xrb {*}$p
select cell xrb
lassign [box values] x1 y1 x2 y2
set res_bottom 1.0
move e [expr {[i $x_res] - ($x1 + $x2) / 2}]
move n [expr {[i $res_bottom] - $y1}]
select clear
set res_top [expr {$res_bottom + ($y2 - $y1) / 200.0}]

# A stub height on a resistor head, clear of every track that reaches the
# margin and of the vdd tracks that will cross it to the right strap
proc clear_y {from to} {
    global tracks x_m t1 N_vdd
    set busy [list [dict get $t1 bot1] $N_vdd]
    dict for {key span} $tracks {
        if {[lindex $span 1] > $x_m - 1.0} { lappend busy [lindex $key 1] }
    }
    for {set y $from} {$y <= $to} {set y [expr {$y + 0.05}]} {
        set clear 1
        foreach other $busy {
            if {abs($other - $y) < 0.5} { set clear 0 }
        }
        if {$clear} { return [expr {round($y * 200) / 200.0}] }
    }
    error "no stub height between $from and $to"
}
set y_vb   [clear_y [expr {$res_bottom + 0.4}] [expr {$res_bottom + 1.7}]]
set y_vref [clear_y [expr {$res_top - 1.7}] [expr {$res_top - 0.4}]]
foreach {net y} [list vb $y_vb vref $y_vref] {
    via1_at $x_res $y
    lappend via1s [list $x_res $y]
    touch $net $y $x_res
}
line vb   $x_m [list $y_vb [dict get $t2 top1] [dict get $t2 c2hi0] [dict get $t1 top1] [dict get $t1 c2hi0] $y_d $y_e]
line vref [expr {$x_m + 0.8}] [list $y_vref $P_vref $N_vref]

# vss taps and the left strap, vdd tap and the right strap
foreach y [list [dict get $t2 rail] [dict get $t1 rail] $y_r2 $y_r5 $y_r4] {
    rail vss -1.8 [expr {$x_m - 0.4}] $y
    rect m1 [expr {$x_vss - 0.5}] [expr {$y - 0.25}] -1.8 [expr {$y + 0.25}]
}
rect m1 [expr {$x_vss - 0.5}] [expr {[dict get $t2 rail] - 0.25}] [expr {$x_vss + 0.5}] [expr {$y_r4 + 0.25}]
rail vdd -0.5 [expr {$x_m - 0.4}] $y_r3
rect m1 [expr {$x_m - 0.4}] [expr {$y_r3 - 0.25}] [expr {$x_vdd + 0.5}] [expr {$y_r3 + 0.25}]
set y_low_vdd [dict get $t1 bot1]
rect m1 [expr {$x_vdd - 0.5}] [expr {$y_low_vdd - 0.3}] [expr {$x_vdd + 0.5}] [expr {$N_vdd + 0.3}]
foreach y [list $y_low_vdd $N_vdd] {
    via1_at $x_vdd $y
    touch vdd $y $x_vdd
}
via1_at $x_vss $P_vss
touch vss $P_vss $x_vss
rect nwell -1.0 [expr {$y_p - [reach 2 p] - 0.4}] [expr {$x_m - 0.2}] [expr {$y_p2 + [reach 3 p] + 0.4}]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# trim inputs leave at the bottom edge on metal 3
set y_edge -1.5
foreach bit {0 1 2 3 4 5} {
    set y [dict get $t2 bot1]
    set name [lindex [lsearch -all -inline [dict keys $dev] leg${bit}a_s_*] 0]
    touch trim$bit $y [expr {[lindex [dict get $dev $name strips] 0] + 0.1}]
    set port_x(trim$bit) [free_x trim$bit [list $y]]
    line trim$bit $port_x(trim$bit) [list $y]
    rect m3 [expr {$port_x(trim$bit) - 0.17}] $y_edge [expr {$port_x(trim$bit) + 0.17}] $y
}

draw_tracks

# One label on each inner net, so that extractions keep the schematic's
# names. A second label would let Magic join two pieces across an open.
set ports {inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 q qb vdd vss}
set named [dict create]
dict for {key span} $tracks {
    lassign $key net y
    if {$net in $ports || [dict exists $named $net]} { continue }
    dict set named $net 1
    box values [i [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]] [i $y] \
               [i [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]] [i $y]
    label $net c metal2
}

set port_y(inp)  $P_inp
set port_y(clk)  $A5
set port_y(cal)  $P_cal
set port_y(q)    $LQ
set port_y(qb)   $LQB
set port_x(vref) [expr {$x_m + 0.8}]
set port_y(vref) $P_vref
foreach bit {0 1 2 3 4 5} { set port_y(trim$bit) [expr {$y_edge + 0.3}] }

set index 1
foreach name $ports {
    switch $name {
        vdd     { centred m1 $x_vdd $y_r3 0.5 0.4; set layer metal1 }
        vss     { centred m1 $x_vss $y_r2 0.5 0.4; set layer metal1 }
        default { centred m3 $port_x($name) $port_y($name) 0.34 0.4; set layer metal3 }
    }
    label $name c $layer
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts "rx_sampler: [expr {($x_vdd + 0.5 - $x_vss + 0.5)}] um x [expr {$y_top - $y_edge}] um"
writeall force
gds write rx_sampler.gds
quit -noprompt
