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
# Device sizes
# ---------------------------------------------------------------------------

# Widths and lengths in um, as in spice/rx_sampler.spice. Multi-finger
# devices divide their width over a fixed finger count: tail 10, pair 4,
# latches 2, the 6 and 12 um calibration devices and switch halves 2.
set size [dict create {*}{
    tail_w      40
    pair_w      10
    latn_w      2       latp_w      2
    pre_w       1.5
    sqp_w       2       sqn_w       1
    padn_w      12      padp_w      12
    tien_w      6       tiep_w      12
    caln_w      6       calp_w      12
    swn_w       3       swp_w       4
    shunt_w     1
    dn_w        1       dp_w        2
    res_w       0.35
    res2_l      40      res1_l      20      div_l       4.5
    cdec_w      5       cdec_l      7
}]
proc size_of {key} { global size; return [dict get $size $key] }

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

# Coordinates are in um from the current origin. Magic's unit is 5 nm.
set ox 0.0
set oy 0.0
proc origin {x y} { global ox oy; set ox $x; set oy $y }
proc i {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    global ox oy
    box values [i [expr {$ox + min($x1, $x2)}]] [i [expr {$oy + min($y1, $y2)}]] \
               [i [expr {$ox + max($x1, $x2)}]] [i [expr {$oy + max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc mcon {x y} {
    centred mcon $x $y 0.17 0.17
    centred m1   $x $y 0.23 0.29
}
proc via1 {x y} {
    centred via1 $x $y 0.26 0.26
    centred m1   $x $y 0.26 0.32
    centred m2   $x $y 0.32 0.26
}
proc via2 {x y} {
    centred via2 $x $y 0.28 0.28
    centred m2   $x $y 0.28 0.37
    centred m3   $x $y 0.34 0.34
}
proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
    centred m3   $x $y 0.42 0.6
    centred m4   $x $y 0.4 0.4
}
proc stack {x y {from m1}} {
    if {$from eq "li"} { mcon $x $y }
    if {$from in {li m1}} { via1 $x $y }
    via2 $x $y
    via3 $x $y
}

# Poly bar with li over it, joining gate fingers at their contact row
proc gatebar {x1 x2 y} {
    rect poly $x1 [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    rect li   $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Tap strip: p+ in the substrate (vss) or n+ in a well (vdd), with li over it
proc tap {type x1 x2 y {height 0.37}} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
    rect $cont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li    [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
}
proc vtap {type x y1 y2 {width 0.37}} {
    if {$type eq "p"} { set diff psd; set cont psc } else { set diff nsd; set cont nsc }
    rect $diff [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
    rect $cont [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    rect li    [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
}

# A generator cell centred at x y; flip mirrors it left to right
proc device {name model x y params {flip 0}} {
    global ox oy
    set p [sky130::${model}_defaults]
    foreach {key value} [concat {guard 0 viagate 0} $params] { dict set p $key $value }
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$p
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move e [expr {[i [expr {$ox + $x}]] - ($x1 + $x2) / 2}]
    move n [expr {[i [expr {$oy + $y}]] - ($y1 + $y2) / 2}]
    select clear
}

proc nfet {name x y w nf {flip 0} {extra {}}} {
    device $name sky130_fd_pr__nfet_01v8 $x $y [concat [list w $w l 0.15 nf $nf] $extra] $flip
}
proc nlvt {name x y w nf {flip 0} {extra {}}} {
    device $name sky130_fd_pr__nfet_01v8_lvt $x $y [concat [list w $w l 0.15 nf $nf] $extra] $flip
}
proc pfet {name x y w nf {flip 0} {extra {}}} {
    device $name sky130_fd_pr__pfet_01v8 $x $y [concat [list w $w l 0.15 nf $nf] $extra] $flip
}
proc res {name x y l} {
    device $name sky130_fd_pr__res_xhigh_po_0p35 $x $y [list w [size_of res_w] l $l]
}

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# Each block has its own frame. The comparator's x runs from its axis and
# its y from the tail row. The calibration path hangs under it on the same
# axis, with y from the bottom of its nfet row. The trim ladder stands to
# the right, with y from the foot of its strips. gt leaves the
# calibration path at the height of xr2's foot, which places the first two
# frames against the third.

# comparator rows, channels and tracks
set wt [expr {[size_of tail_w] / 10.0}]
set wp [expr {[size_of pair_w] / 4.0}]
set wn [expr {[size_of latn_w] / 2.0}]
set wl [expr {[size_of latp_w] / 2.0}]
set wr [size_of pre_w]
set wsp [size_of sqp_w]
set wsn [size_of sqn_w]

set yT   0.0
set yTb  [expr {-$wt / 2.0 - 0.275}]
set cPB  [expr {-$wt / 2.0 - 0.8}]
set yP   [expr {$wt / 2.0 + $wp / 2.0 + 1.2}]
set yPb  [expr {$yP - $wp / 2.0 - 0.275}]
set yPt  [expr {$yP + $wp / 2.0 + 0.275}]
set yL   [expr {$yP + $wp / 2.0 + $wn / 2.0 + 1.1}]
set yLt  [expr {$yL + $wn / 2.0 + 0.275}]
set eN   [expr {$yL + $wn / 2.0}]
set cP   [expr {$eN + 0.8}]
set cN   [expr {$cP + 0.75}]
set eP   [expr {$cN + 0.8}]
set yQ   [expr {$eP + $wl / 2.0}]
set yR   [expr {$eP + $wr / 2.0}]
set yQb  [expr {$eP - 0.32}]
set eT   [expr {$eP + max($wl, $wr)}]
set yQt  [expr {$eT + 0.32}]
set yQd  [expr {$eP + $wl + 0.32}]
set cClk [expr {$eT + 0.66}]
set cNT  [expr {$eT + 1.2}]
set yS1  [expr {$cNT + 0.8 + $wsp / 2.0}]
set tS1  [expr {$yS1 + $wsp / 2.0}]
set bS2  [expr {$tS1 + 1.2}]
set yS2  [expr {$bS2 + $wsn / 2.0}]
set tS2  [expr {$yS2 + $wsn / 2.0}]
set ypo  [expr {$yS1 - $wsp / 2.0 - 0.32}]

set gn_y [expr {$yPb - 0.05}]
set gp_y [expr {$gn_y - 0.5}]
set x1_y [expr {$yP + $wp / 2.0 + 0.2}]
set x2_y [expr {$yL - $wn / 2.0 - 0.2}]
set o1_y [expr {$cP - 0.05}]
set o2_y [expr {$cN + 0.05}]
set q_y  [expr {$tS2 + 0.75}]
set qb_y [expr {$q_y + 0.5}]
set cST  [expr {$qb_y + 0.6}]

set pring 3.59
set nring 5.11
set xclk  5.9

# calibration path rows and tracks
set wPn [expr {[size_of padn_w] / 2.0}]
set wTn [expr {[size_of tien_w] / 2.0}]
set wCn [expr {[size_of caln_w] / 2.0}]
set wSn [size_of swn_w]
set wPp [expr {[size_of padp_w] / 2.0}]
set wTp [expr {[size_of tiep_w] / 2.0}]
set wCp [expr {[size_of calp_w] / 2.0}]
set wSp [size_of swp_w]
set wNrow [tcl::mathfunc::max $wTn $wCn $wSn]
set wNmax [tcl::mathfunc::max $wPn $wNrow]
set wPmax [tcl::mathfunc::max $wPp $wTp $wCp $wSp]

set cCp      -0.85
set cCn      [expr {$cCp - 1.2}]
set eCp      [expr {$cCn - 0.8}]
set bCp      [expr {$eCp - $wPmax}]
set bank_half 7.2
set mid_y    [expr {($cCp + $cCn) / 2.0}]
set link_y   [expr {$cCn + 0.1}]
set gpin_y   [expr {$wNmax + 0.45}]
set vddg_y   [expr {$gpin_y + 0.45}]
set cal_top  [expr {$vddg_y + 0.5}]
set calb_top [expr {$cal_top + 0.5}]
set jog_y    [expr {$calb_top + 0.5}]
set vssg_y   [expr {$bCp - 0.95}]
set cal_bot  [expr {$vssg_y - 0.5}]
set calb_bot [expr {$cal_bot - 0.5}]
set vref_y   [expr {$calb_bot - 0.5}]
set inp_y    $vssg_y
set wSh      [size_of shunt_w]
if {$wPp != $wTp} { error "pad and tie pfet fingers must match, they share gate bars" }

# gt block under the calibration path
set wd    [size_of cdec_w]
set ld    [size_of cdec_l]
set xr1x  -2.5
set yd    [expr {$vref_y - 1.6 - $wd / 2.0 - 0.44}]
set gnd_t [expr {$yd + $wd / 2.0 + 0.275}]
set gnd_b [expr {$yd - $wd / 2.0 - 0.275}]
set cDt   [expr {$gnd_b - 0.75}]
set r1top [expr {$vref_y - 0.7}]
set r1len [expr {[size_of div_l] + 4.32}]
set r1ft  [expr {$r1top - $r1len + 1.0}]
set gt_y  [expr {min($r1ft, $cDt - 0.45)}]

# trim ladder and its switches
set pitch 0.83
set l2  [size_of res2_l]
set l1  [size_of res1_l]
set hf  1.08
set ht  [expr {$l2 + 3.24}]
set hl  [expr {$l1 + 3.24}]
set cRb -0.7
set wdn [size_of dn_w]
set wdp [size_of dp_w]
set yBt [expr {$l2 + 4.32 + 0.59}]
set yBn [expr {$yBt + 0.8 + $wdn / 2.0}]
set tBn [expr {$yBn + $wdn / 2.0}]
set bBp [expr {$tBn + 1.0}]
set yBp [expr {$bBp + $wdp / 2.0}]
set tBp [expr {$yBp + $wdp / 2.0}]
set yBv [expr {$tBp + 0.8}]
proc column {col} { global pitch; return [expr {$col * $pitch}] }

# frame origins
set xa  $bank_half
set xr0 [expr {$xa + $bank_half + 0.75}]
set yr0 0.9
set yc  [expr {$yr0 + $hf - $gt_y}]
set ya  [expr {$yc + $jog_y + 0.55 - $cPB}]

# Step the comparator up when its vdd ring row comes within 1.1 um of the
# trim switches' vss tap, because their supply stripes would merge.
if {abs($ya + $cNT - $yr0 - $yBt) < 1.1} { set ya [expr {$yr0 + $yBt + 1.1 - $cNT}] }
set xd  [expr {($xr1x + 0.925 + $xr0 - $xa - 0.925) / 2.0}]
set xds [expr {$ld / 2.0 + 0.145}]

set edge_r [expr {$xr0 + [column 16] + 0.6}]
set bot_y  [expr {$yr0 + $cRb - 0.3}]
set top_y  [expr {max($yr0 + $yBv + 0.95, $ya + $cST + 0.6)}]

# ---------------------------------------------------------------------------
# Comparator: tail
# ---------------------------------------------------------------------------

# The tail and the pair are halves mirrored about the axis, so every gate
# contact has its mirror image.
origin $xa $ya
nfet xtail_l -1.2 $yT $wt 5
nfet xtail_r  1.2 $yT $wt 5 1

# clk bar under the fingers, picked up beyond each end
gatebar -2.325 2.325 $yTb
foreach s {-1 1} {
    rect li [expr {$s * 2.325}] [expr {$yTb - 0.085}] [expr {$s * 2.885}] [expr {$yTb + 0.085}]
    mcon [expr {$s * 2.8}] $yTb
    via1 [expr {$s * 2.8}] $yTb
}

# tail strips up to the pair and across on a bar, vss strips down to the
# ring
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {-2.4 + 0.48 * $k}]
    if {$k % 2} {
        vwire m1 $x [expr {$wt / 2.0 - 0.1}] [expr {$yP - $wp / 2.0 + 0.1}] 0.23
        via1 $x $yT
    } else {
        vwire m1 $x $cPB [expr {-$wt / 2.0 + 0.1}] 0.23
    }
}
hwire m2 -2.08 2.08 $yT

# ---------------------------------------------------------------------------
# Comparator: input pair
# ---------------------------------------------------------------------------

# ABBA, with xin_p (A) on the outer fingers, xin_n (B) on the inner ones
# and a dummy beyond each end. Strips from the left: tail x1 tail x2 tail
# x2 tail x1 tail.
nlvt xpair_l  -0.96 $yP $wp 4
nlvt xpair_r   0.96 $yP $wp 4 1
nlvt xpair_dl -2.72 $yP $wp 1
nlvt xpair_dr  2.72 $yP $wp 1

# gate bars under the row, and the bridge of the two inner top contacts
gatebar -1.845 -1.125 $yPb
gatebar -0.885  0.885 $yPb
gatebar  1.125  1.845 $yPb
gatebar -0.405  0.405 $yPt

# gp and gn on their own tracks. The contacts sit a little under the bars
# to clear the x strips above.
foreach x {-1.44 1.44} {
    mcon $x [expr {$yPb - 0.02}]
    vwire m1 $x $gp_y $yPb 0.26
    via1 $x $gp_y
}
foreach x {-0.48 0.48} {
    mcon $x [expr {$yPb - 0.02}]
    via1 $x $gn_y
}
hwire m2 -4.64 1.6 $gp_y
hwire m2 -1.6 4.64 $gn_y

# x1 and x2 strips up to the latch, joined on tracks of mirrored extent
foreach x {-1.44 -0.48 0.48 1.44} {
    vwire m1 $x [expr {$yP + $wp / 2.0 - 0.1}] [expr {$yL - $wn / 2.0 + 0.1}] 0.23
}
foreach x {-1.44 1.44} { via1 $x $x1_y }
foreach x {-0.48 0.48} { via1 $x $x2_y }
hwire m2 -4.64 1.6 $x1_y
hwire m2 -1.6 4.64 $x2_y

# dummies tied to the tail row's outer vss strips
foreach s {-1 1} {
    rect m1 [expr {$s * 2.285}] [expr {$wt / 2.0 - 0.2}] [expr {$s * 3.075}] [expr {$yP + $wp / 2.0}]
    mcon [expr {$s * 2.72}] $yPb
}

# ---------------------------------------------------------------------------
# Comparator: latch nfets
# ---------------------------------------------------------------------------

# xlat_n1 (A) in two halves outside, xlat_n2 (B) inside, with a dummy
# beyond each end. Strips from the left: o1 x1, x2 o2 x2, x1 o1.
nlvt xlat_n1_l -1.68 $yL $wn 1
nlvt xlat_n1_r  1.68 $yL $wn 1 1
nlvt xlat_n2    0.0  $yL $wn 2
nlvt xlat_ndl  -2.72 $yL $wn 1
nlvt xlat_ndr   2.72 $yL $wn 1

# o2 gates of the outer halves, o1 gate of the inner pair
set ypick [expr {$eN + 0.3}]
gatebar -0.315 0.405 $yLt
hwire li -0.565 0.565 $yLt 0.17
foreach s {-1 1} {
    rect li [expr {$s * 1.115}] [expr {$yLt - 0.085}] [expr {$s * 1.845}] [expr {$yLt + 0.085}]
    mcon [expr {$s * 1.2}] $ypick
    mcon [expr {$s * 0.48}] $ypick
}

# dummies tied to the ring
foreach s {-1 1} {
    rect m1 [expr {$s * 2.365}] [expr {$yL - $wn / 2.0}] [expr {$s * ($pring - 0.1)}] [expr {$yLt + 0.145}]
    mcon [expr {$s * 2.72}] $yLt
}

# ---------------------------------------------------------------------------
# Comparator: latch and precharge pfets
# ---------------------------------------------------------------------------

# xlat_p1 (A) outside, xlat_p2 (B) inside, then dummies, then the
# precharge pairs: xpre_x1 and xpre_o1 on the left, xpre_o2 and xpre_x2
# mirrored on the right. Every device stands on the row's lower edge, and
# the row's top and the clk bar follow the taller of the latch and the
# precharge widths, so the bar never crosses a diffusion.
pfet xlat_p1_l -1.68 $yQ $wl 1
pfet xlat_p1_r  1.68 $yQ $wl 1 1
pfet xlat_p2    0.0  $yQ $wl 2
pfet xlat_pdl  -2.72 $yQ $wl 1
pfet xlat_pdr   2.72 $yQ $wl 1
pfet xpre_l    -4.0  $yR $wr 2
pfet xpre_r     4.0  $yR $wr 2 1

# A pfet finger without a contact at a bar's side ends short of it, so
# the bar's poly reaches down to that end.
set ypickp [expr {$eP - 0.3}]
gatebar -0.405 0.315 $yQb
rect poly 0.165 $yQb 0.315 [expr {$eP - 0.12}]
hwire li -0.565 0.565 $yQb 0.17
foreach s {-1 1} {
    rect li [expr {$s * 1.115}] [expr {$yQb - 0.085}] [expr {$s * 1.845}] [expr {$yQb + 0.085}]
    mcon [expr {$s * 1.2}] $ypickp
    mcon [expr {$s * 0.48}] $ypickp
}

# clk over each precharge pair, picked up outside its vdd strip from the
# clk track. A li bar across the axis ran over the latch pfets' top gate
# contacts and loaded o2 more than o1.
foreach s {-1 1} {
    gatebar [expr {$s * 4.315}] [expr {$s * 3.595}] $yQt
    rect poly [expr {$s * 4.315}] [expr {$eT + 0.12}] [expr {$s * 3.595}] $yQt
    rect li [expr {$s * 4.315}] [expr {$yQt - 0.085}] [expr {$s * 3.595}] [expr {$cClk + 0.085}]
    hwire li [expr {$s * 3.595}] [expr {$s * 4.715}] $cClk 0.17
    mcon [expr {$s * 4.6}] $cClk
    via1 [expr {$s * 4.6}] $cClk
}
via2 0 $cClk

# vdd strips up to the ring, dummies tied to them
foreach x {-4.0 -1.44 -0.48 0.48 1.44 4.0} {
    vwire m1 $x $yQ $cNT 0.23
}
foreach s {-1 1} {
    rect m1 [expr {$s * 2.365}] [expr {$yQ - $wl / 2.0}] [expr {$s * 3.075}] $cNT
    mcon [expr {$s * 2.72}] $yQd
}

# ---------------------------------------------------------------------------
# Comparator: channel between the latch rows
# ---------------------------------------------------------------------------

# o1 and o2 cross both rings on metal 1 and meet on tracks of mirrored
# extent
foreach x {-1.92 0 1.92} {
    vwire m1 $x [expr {$eN - 0.1}] [expr {$eP + 0.1}] 0.23
}
foreach x {-1.2 -0.48 0.48 1.2} {
    vwire m1 $x $ypick $ypickp 0.23
}
vwire m1 -3.52 $o1_y [expr {$eP + 0.1}] 0.23
vwire m1  3.52 $o2_y [expr {$eP + 0.1}] 0.23
foreach x {-3.52 -1.92 -0.48 0.48 1.92} { via1 $x $o1_y }
foreach x {-1.2 0 1.2 3.52} { via1 $x $o2_y }
hwire m2 -3.68 2.08 $o1_y
hwire m2 -2.08 3.68 $o2_y

# x1 and x2 rise outside the nfet ring to the precharge pair
foreach {x y} [list -4.48 $x1_y 4.48 $x2_y] {
    via2 $x $y
    vwire m3 $x $y $yR
    via2 $x $yR
    via1 $x $yR
}

# ---------------------------------------------------------------------------
# Comparator: rings and well
# ---------------------------------------------------------------------------

# The ring segments between the latch rows carry li only, so that o1 and
# o2 cross them on metal 1.
tap p [expr {-$pring - 0.185}] [expr {$pring + 0.185}] $cPB
hwire m1 -5.35 5.35 $cPB
tap p [expr {-$pring - 0.185}] [expr {$pring + 0.185}] $cP
foreach s {-1 1} {
    vtap p [expr {$s * $pring}] [expr {$cPB - 0.185}] [expr {$cP + 0.185}]
    vwire m1 [expr {$s * $pring}] [expr {$cPB - 0.15}] $eN
    for {set y [expr {$cPB + 0.6}]} {$y < $eN - 0.2} {set y [expr {$y + 0.6}]} {
        mcon [expr {$s * $pring}] $y
    }
}
for {set x [expr {-$pring + 0.3}]} {$x < $pring - 0.2} {set x [expr {$x + 0.48}]} {
    mcon $x $cPB
}

tap n [expr {-$nring - 0.185}] [expr {$nring + 0.185}] $cN
tap n [expr {-$nring - 0.185}] [expr {$nring + 0.185}] $cNT
hwire m1 [expr {-$nring - 0.15}] [expr {$nring + 0.15}] $cNT
foreach s {-1 1} {
    vtap n [expr {$s * $nring}] [expr {$cN - 0.185}] [expr {$cNT + 0.185}]
    vwire m1 [expr {$s * $nring}] [expr {$cN + 0.15}] [expr {$cNT + 0.15}]
    for {set y [expr {$cN + 0.5}]} {$y < $cNT - 0.3} {set y [expr {$y + 0.6}]} {
        mcon [expr {$s * $nring}] $y
    }
}
for {set x [expr {-$nring + 0.3}]} {$x < $nring - 0.2} {set x [expr {$x + 0.48}]} {
    mcon $x $cNT
}
rect nwell [expr {-$nring - 0.365}] [expr {$cN - 0.365}] [expr {$nring + 0.365}] [expr {$tS1 + 0.25}]

# ---------------------------------------------------------------------------
# Comparator: SR latch
# ---------------------------------------------------------------------------

# Two NAND gates over the ring, the q half left and the qb half right.
# Their gates run as poly columns from the pfet row to the nfet row, as in
# a standard cell: o1 and o2 outside, the cross-coupled inputs inside.
pfet xsq_p  -1.68 $yS1 $wsp 2
pfet xsqb_p  1.68 $yS1 $wsp 2 1
nfet xsq_n  -1.68 $yS2 $wsn 2
nfet xsqb_n  1.68 $yS2 $wsn 2 1

foreach s {-1 1} {
    # gate columns
    rect poly [expr {$s * 1.845}] [expr {$tS1 + 0.1}] [expr {$s * 1.995}] [expr {$bS2 - 0.1}]
    rect poly [expr {$s * 1.365}] [expr {$tS1 + 0.4}] [expr {$s * 1.515}] $bS2

    # vdd strips down to the ring, vss strips up to the tap
    foreach x {2.16 1.2} {
        vwire m1 [expr {$s * $x}] $cNT [expr {$yS1 - $wsp / 2.0 + 0.1}] 0.23
    }
    vwire m1 [expr {$s * 2.16}] [expr {$tS2 - 0.1}] $cST 0.23

    # output: pfet strip and nfet strip joined across the channel
    set yj [expr {$tS1 + 0.6}]
    vwire m1 [expr {$s * 1.68}] [expr {$tS1 - 0.1}] [expr {$yj + 0.115}] 0.23
    hwire m1 [expr {$s * 1.795}] [expr {$s * 1.085}] $yj 0.23
    vwire m1 [expr {$s * 1.2}] [expr {$yj - 0.115}] [expr {$bS2 + 0.1}] 0.23

    # o1 or o2 at the pfet's lower contact, beside the vdd strip
    rect li [expr {$s * 2.685}] [expr {$ypo - 0.085}] [expr {$s * 1.755}] [expr {$ypo + 0.085}]
    mcon [expr {$s * 2.6}] $ypo
    via1 [expr {$s * 2.6}] $ypo
    hwire m2 [expr {$s * 3.68}] [expr {$s * 2.44}] $ypo
    via2 [expr {$s * 3.52}] $ypo

    # cross-coupled input at the nfet's upper contact
    set ypq [expr {$tS2 + 0.275}]
    rect li [expr {$s * 1.765}] [expr {$ypq - 0.085}] [expr {$s * 1.275}] [expr {$ypq + 0.085}]
    mcon [expr {$s * 1.68}] [expr {$tS2 + 0.3}]

    # a top-level piece over the middle strip, so that its label holds
    centred m1 [expr {$s * 1.68}] $yS2 0.23 0.4
}

# q and qb cross over the axis on their tracks
vwire m1 -1.2  [expr {$tS2 - 0.1}] $q_y 0.23
vwire m1  1.68 [expr {$tS2 + 0.3}] $q_y 0.23
vwire m1  1.2  [expr {$tS2 - 0.1}] $qb_y 0.23
vwire m1 -1.68 [expr {$tS2 + 0.3}] $qb_y 0.23
foreach x {-1.2 1.68} { via1 $x $q_y }
foreach x {1.2 -1.68} { via1 $x $qb_y }
hwire m2 -1.36 1.84 $q_y
hwire m2 -1.84 1.36 $qb_y

# o1 and o2 rise from their tracks to the NAND gates
via2 -3.52 $o1_y
via2  3.52 $o2_y
vwire m3 -3.52 $o1_y $ypo
vwire m3  3.52 $o2_y $ypo

# tap over the nfets
tap p -2.6 2.6 $cST
hwire m1 -2.6 2.6 $cST
for {set x -2.3} {$x < 2.4} {set x [expr {$x + 0.46}]} { mcon $x $cST }

# ---------------------------------------------------------------------------
# Calibration path
# ---------------------------------------------------------------------------

# The pad switch, tie and series gate sit left of the axis, and their
# copies on the reference side are mirrored right of it, so gp_in and
# gn_in carry the same diffusion and wiring. The cal inverter stands on
# the axis between them. nfets stand on one line and pfets hang from
# another, so every strip meets its partner in the other row straight
# across the channel between them.
origin $xa $yc

# On each side the pad switch stands outside the tie, with strips gp_in
# inp gp_in, then gp_in tm vref tm gp_in, from the left. inp faces only
# gp_in, and vref only the tie's middle node. The pad switch carries
# contacts over the middle 30 % of each finger only, to shorten the length
# over which inp faces gp_in while it is open in calibration. With full
# contacts the extraction showed 3.9 fF between them, with these 1.8 fF.
# The pad nfet's fingers are twice as tall as the rest of the row, which
# keeps its strips in line with the pad pfet's, and the tracks over the
# row clear it.
set pad {diffcov 30 viasrc 30 viadrn 30}
nlvt xpad_n       -6.36 [expr {$wPn / 2.0}] $wPn 2 0 $pad
nlvt xtie_n       -4.36 [expr {$wTn / 2.0}] $wTn 4
nlvt xsw_n        -2.60 [expr {$wSn / 2.0}] $wSn 1
nfet xtie_sh      -1.56 [expr {$wNrow - $wSh / 2.0}] $wSh 1
nfet xcal_n        0.0  [expr {$wCn / 2.0}] $wCn 2
nfet xreftie_sh    1.56 [expr {$wNrow - $wSh / 2.0}] $wSh 1 1
nlvt xref_n        2.60 [expr {$wSn / 2.0}] $wSn 1 1
nlvt xreftie_n     4.36 [expr {$wTn / 2.0}] $wTn 4 1
nlvt xrefpad_n     6.36 [expr {$wPn / 2.0}] $wPn 2 1 $pad
pfet xpad_p       -6.36 [expr {$eCp - $wPp / 2.0}] $wPp 2 0 $pad
pfet xtie_p       -4.36 [expr {$eCp - $wPp / 2.0}] $wPp 4
pfet xsw_p        -2.60 [expr {$eCp - $wSp / 2.0}] $wSp 1
pfet xcal_p        0.0  [expr {$eCp - $wCp / 2.0}] $wCp 2
pfet xref_p        2.60 [expr {$eCp - $wSp / 2.0}] $wSp 1 1
pfet xreftie_p     4.36 [expr {$eCp - $wPp / 2.0}] $wPp 4 1
pfet xrefpad_p     6.36 [expr {$eCp - $wPp / 2.0}] $wPp 2 1 $pad

# strips straight across the channel
foreach s {-1 1} {
    foreach x {5.32 4.84 4.36 3.88 3.40 2.84 2.36} {
        vwire m1 [expr {$s * $x}] [expr {$eCp - 0.1}] 0.1 0.23
    }
}
vwire m1 0.0 [expr {$eCp - 0.1}] 0.1 0.23

# gp_in and gn_in over the nfet row and on bars across the pad switch's
# contacts, and the series gate's strip through the channel
foreach s {-1 1} {
    foreach x {5.32 3.40} {
        vwire m1 [expr {$s * $x}] [expr {$wTn - 0.1}] $gpin_y 0.23
        via1 [expr {$s * $x}] $gpin_y
    }
    hwire m2 [expr {$s * 5.48}] [expr {$s * 3.24}] $gpin_y
    foreach y [list [expr {$wPn / 2.0}] [expr {$eCp - $wPp / 2.0}]] {
        foreach x {5.32 5.88 6.84} { via1 [expr {$s * $x}] $y }
        hwire m2 [expr {$s * 5.16}] [expr {$s * 7.0}] $y
    }
    foreach x {3.40 2.84} { via1 [expr {$s * $x}] $link_y }
    hwire m2 [expr {$s * 3.56}] [expr {$s * 2.68}] $link_y
}

# Middle nodes across the channel to their shunts. The shunts' vss
# strips end on the tap stacks at 1.8 um each side of the axis, placed
# with the supplies.
foreach s {-1 1} {
    foreach x {4.84 3.88 1.32} { via1 [expr {$s * $x}] $mid_y }
    hwire m2 [expr {$s * 5.0}] [expr {$s * 1.16}] $mid_y
    vwire m1 [expr {$s * 1.32}] $mid_y [expr {$wNrow - $wSh + 0.1}] 0.23
    vwire m1 [expr {$s * 1.80}] $cCp [expr {$wNrow - $wSh + 0.1}] 0.23
}

# taps between the rows, cal inverter sources to them
tap p [expr {0.15 - $bank_half}] [expr {$bank_half - 0.15}] $cCp
tap n [expr {0.3 - $bank_half}] [expr {$bank_half - 0.3}] $cCn
foreach x {-0.48 0.48} {
    vwire m1 $x $cCp 0.1 0.23
    mcon $x $cCp
    vwire m1 $x [expr {$eCp - 0.1}] $cCn 0.23
    mcon $x $cCn
}
rect nwell [expr {-$bank_half}] [expr {$bCp - 0.7}] $bank_half [expr {$cCn + 0.365}]

# inp and gt run from the pad switch's nfet contacts through its pfet
# contacts to their tracks under the pfet row. vref and gt leave the
# tie's centre strips there.
set contact_y [expr {$wPn / 2.0}]
set row_foot [expr {$bCp + 0.1}]
foreach {x y top} [list -6.36 $inp_y $contact_y 6.36 $vref_y $contact_y -4.36 $vref_y $row_foot 4.36 $vref_y $row_foot] {
    vwire m1 $x $y $top 0.23
    via1 $x $y
}
hwire m2 [expr {-$bank_half}] -6.2 $inp_y
hwire m2 4.2 6.52 $vref_y

# ---------------------------------------------------------------------------
# Calibration path: gates
# ---------------------------------------------------------------------------

# nfet gates over the row, picked up on tracks under the comparator. The
# copies share the cal and calb tracks of the originals across the axis.
foreach s {-1 1} {
    foreach {x1 x2 w} [list 6.675 5.955 $wPn 5.155 3.475 $wTn 1.725 1.395 $wNrow] {
        gatebar [expr {$s * $x1}] [expr {$s * $x2}] [expr {$w + 0.275}]
    }
    rect li [expr {$s * 3.065}] [expr {$wSn + 0.19}] [expr {$s * 2.435}] [expr {$wSn + 0.36}]
}
gatebar -0.315 0.405 [expr {$wCn + 0.275}]
rect li 0.405 [expr {$wCn + 0.19}] 0.585 [expr {$wCn + 0.36}]
foreach {x w y} [list -6.36 $wPn $calb_top -4.36 $wTn $cal_top -2.98 $wSn $vddg_y \
                      -1.56 $wNrow $calb_top 0.5 $wCn $cal_top 1.56 $wNrow $calb_top \
                      2.98 $wSn $vddg_y 4.36 $wTn $cal_top 6.36 $wPn $calb_top] {
    mcon $x [expr {$w + 0.3}]
    vwire m1 $x [expr {$w + 0.3}] $y 0.23
    via1 $x $y
}
hwire m2 -3.14 6.52 $vddg_y
hwire m2 -4.52 4.52 $cal_top
hwire m2 -6.52 6.52 $calb_top
vwire m1 0.0 [expr {$wCn - 0.1}] $calb_top 0.23
via1 0.0 $calb_top

# gp and gn come down outside the comparator and step in to their strips
foreach s {-1 1} {
    vwire m1 [expr {$s * 2.36}] [expr {$wSn - 0.1}] $jog_y 0.23
    via1 [expr {$s * 2.36}] $jog_y
}
hwire m2 -4.64 -2.2 $jog_y
hwire m2  2.2  4.64 $jog_y

# pfet gates under the row
foreach s {-1 1} {
    set b [expr {$eCp - $wPp}]
    foreach {x1 x2} {7.005 6.045 5.245 3.565} {
        gatebar [expr {$s * $x1}] [expr {$s * $x2}] [expr {$b - 0.32}]
    }
    foreach x {6.12 4.60 3.64} {
        rect poly [expr {$s * ($x - 0.075)}] [expr {$b - 0.32}] [expr {$s * ($x + 0.075)}] [expr {$b - 0.12}]
    }
}
set b [expr {$eCp - $wCp}]
gatebar -0.405 0.315 [expr {$b - 0.32}]
rect poly 0.165 [expr {$b - 0.32}] 0.315 [expr {$b - 0.12}]
rect li 0.315 [expr {$b - 0.405}] 0.585 [expr {$b - 0.235}]
foreach s {-1 1} {
    set y [expr {$eCp - $wSp - 0.345}]
    rect li [expr {$s * 2.765}] [expr {$y - 0.06}] [expr {$s * 2.195}] [expr {$y + 0.11}]
    mcon [expr {$s * 2.28}] $y
    vwire m1 [expr {$s * 2.28}] $vssg_y $y 0.23
    via1 [expr {$s * 2.28}] $vssg_y
}
foreach {x w y} [list -6.84 $wPp $cal_bot -3.88 $wPp $calb_bot 0.5 $wCp $cal_bot \
                      3.88 $wPp $calb_bot 6.84 $wPp $cal_bot] {
    set yp [expr {$eCp - $w - 0.345}]
    mcon $x $yp
    vwire m1 $x $y $yp 0.23
    via1 $x $y
}
hwire m2 -2.44 7.0 $vssg_y
hwire m2 [expr {-$bank_half}] 7.0 $cal_bot
hwire m2 -4.04 4.04 $calb_bot
vwire m1 0.0 $calb_bot [expr {$eCp - $wCp + 0.1}] 0.23
via1 0.0 $calb_bot

# cal rises beside the inverter from the lower track to the upper one
foreach y [list $cal_bot $cal_top] { via2 0.9 $y }
vwire m3 0.9 $cal_bot $cal_top

# Supply risers on metal 3 cross the copies' pad bars at the right edge,
# as the spines cross the originals' bars at the left edge. They stay so
# that gn_in keeps that loading.
set x [expr {$bank_half - 0.3}]
vwire m3 $x $cCp $cal_top
via3 $x $cCp
vwire m3 $x $calb_bot $cCn
via3 $x $cCn

# ---------------------------------------------------------------------------
# gt: decoupling and divider
# ---------------------------------------------------------------------------

# Under the calibration path, right of the axis. gt comes down from the
# copies of the pad switch and tie to the top of the decoupling gate, and
# leaves from its bottom to the divider and the ladder.
device xcdec sky130_fd_pr__nfet_01v8 $xd $yd [list w $wd l $ld nf 1]
vwire m1 4.36 $gnd_t $vref_y 0.23
mcon 4.36 $gnd_t
mcon $xd $gnd_b
vwire m1 $xd $gt_y $gnd_b 0.23
via1 $xd $gt_y

# decoupling strips to a tap under the gate
tap p [expr {$xd - $xds - 0.3}] [expr {$xd + $xds + 0.3}] $cDt
foreach s {-1 1} {
    vwire m1 [expr {$xd + $s * $xds}] $cDt [expr {$yd + $wd / 2.0}] 0.23
    mcon [expr {$xd + $s * $xds}] $cDt
}

# divider strip: vref at its upper head, gt at its lower one
res xr1 $xr1x [expr {$r1top - $r1len / 2.0}] [size_of div_l]
hwire m2 [expr {-$bank_half}] [expr {$xr1x + 0.16}] $vref_y
via1 $xr1x $vref_y
vwire m1 $xr1x $vref_y [expr {$r1top - 1.0}] 0.25
vwire m1 $xr1x $gt_y $r1ft 0.25
via1 $xr1x $gt_y
hwire m2 [expr {$xr1x - 0.16}] [expr {$xr0 - $xa + [column 2] + 0.16}] $gt_y

# ---------------------------------------------------------------------------
# Trim ladder
# ---------------------------------------------------------------------------

# Strips side by side at the generator's 0.83 um pitch, their feet on one
# line. Legs, the termination and xr2 are one strip each, and each link is
# a shorter strip at the foot of its column. d0 to d6 and dt are at the
# top under their switches, m0 to m6 at the foot. A dummy strip on vss
# closes each end.
origin $xr0 $yr0
set ladder {
    0  xrdum_l  2
    1  xrl6     2
    2  xr2      2
    3  xrs6     1
    4  xrl5     2
    5  xrs5     1
    6  xrl4     2
    7  xrs4     1
    8  xrl3     2
    9  xrs3     1
    10 xrl2     2
    11 xrs2     1
    12 xrl1     2
    13 xrs1     1
    14 xrl0     2
    15 xrt      2
    16 xrdum_r  2
}
foreach {col name unit} $ladder {
    set l [expr {$unit == 2 ? $l2 : $l1}]
    res $name [column $col] [expr {$l / 2.0 + 2.16}] $l
}
via1 [column 2] $hf

# feet joined across neighbours, m5 to m0
foreach {a b} {3 4 5 6 7 8 9 10 11 12 13 15} {
    rect m1 [expr {[column $a] - 0.125}] [expr {$hf - 0.6}] [expr {[column $b] + 0.125}] [expr {$hf + 0.6}]
}

# each link's upper head down to the foot of its leg on the left
foreach col {5 7 9 11 13} {
    set xg [expr {[column $col] - $pitch / 2.0}]
    vwire m1 $xg $hf $hl 0.2
    rect m1 $xg [expr {$hl - 0.3}] [expr {[column $col] + 0.125}] [expr {$hl + 0.3}]
    rect m1 [expr {[column [expr {$col - 1}]] - 0.125}] [expr {$hf - 0.3}] $xg [expr {$hf + 0.3}]
}

# m6 from xrs6's upper head to the top of xr2 and the foot of xrl6
set xg [expr {[column 3] - $pitch / 2.0}]
vwire m1 $xg [expr {$hl - 0.3}] [expr {$ht + 0.3}] 0.2
rect m1 [expr {[column 2] - 0.125}] [expr {$ht - 0.3}] $xg [expr {$ht + 0.3}]
set xg1 [expr {[column 2] - $pitch / 2.0}]
rect m1 $xg1 [expr {$hl - 0.3}] [expr {[column 3] + 0.125}] [expr {$hl + 0.3}]
vwire m1 $xg1 $hf $hl 0.2
rect m1 [expr {[column 1] - 0.125}] [expr {$hf - 0.3}] $xg1 [expr {$hf + 0.3}]

# ---------------------------------------------------------------------------
# Trim switches
# ---------------------------------------------------------------------------

# One inverter per bit over its leg, trim in at the top, d out at the
# bottom straight into the leg's head. xdterm sits over xrt. Each entry
# gives the bit, the column of its leg and the side of its supply strip.
set bits {6 1 1 5 4 -1 4 6 -1 3 8 -1 2 10 -1 1 12 -1 0 14 -1}

foreach {bit col s} $bits {
    set x [column $col]
    set flip [expr {$s > 0}]
    nfet xdn$bit [expr {$x + $s * 0.24}] $yBn $wdn 1 $flip
    pfet xdp$bit [expr {$x + $s * 0.24}] $yBp $wdp 1 $flip
    centred poly [expr {$x + $s * 0.24}] [expr {($tBn + $bBp) / 2.0}] 0.33 [expr {$bBp - $tBn - 0.265}]

    # d down into the head, supplies to their taps
    vwire m1 $x [expr {$ht + 0.9}] [expr {$bBp + 0.1}] 0.23
    vwire m1 [expr {$x + $s * 0.48}] $yBt [expr {$yBn - $wdn / 2.0 + 0.1}] 0.23
    mcon [expr {$x + $s * 0.48}] $yBt
    vwire m1 [expr {$x + $s * 0.48}] [expr {$tBp - 0.1}] $yBv 0.23
    mcon [expr {$x + $s * 0.48}] $yBv

    # trim at the pfet's upper contact, picked up over the d strip and
    # taken to the top edge
    set yt [expr {$tBp + 0.32}]
    set xt [expr {$x - $s * 0.05}]
    rect li [expr {$x + $s * 0.405}] [expr {$yt - 0.085}] [expr {$x - $s * 0.135}] [expr {$yt + 0.085}]
    mcon $xt [expr {$yt + 0.025}]
    vwire m1 $xt [expr {$yt + 0.025}] [expr {$top_y - $yr0}] 0.23
    vwire m1 $xt [expr {$top_y - $yr0 - 0.4}] [expr {$top_y - $yr0}] 0.3
    set port(trim$bit) [list [expr {$xr0 + $xt}] [expr {$top_y - 0.2}] metal1]
}

set x [column 15]
nfet xdterm [expr {$x + 0.24}] $yBn $wdn 1
vwire m1 $x [expr {$ht + 0.9}] [expr {$tBn - 0.1}] 0.23
vwire m1 [expr {$x + 0.48}] $yBt [expr {$yBn - $wdn / 2.0 + 0.1}] 0.23
mcon [expr {$x + 0.48}] $yBt
mcon [expr {$x + 0.24}] [expr {$tBn + 0.3}]
vwire m1 [expr {$x + 0.24}] [expr {$tBn + 0.3}] $yBv 0.23
mcon [expr {$x + 0.24}] $yBv

# taps and well of the switches, dummy heads to vss
tap p -0.3 [expr {[column 16] + 0.3}] $yBt
tap n -0.3 [expr {[column 16] + 0.3}] $yBv
rect nwell -0.5 [expr {$tBn + 0.45}] [expr {[column 16] + 0.5}] [expr {$yBv + 0.365}]
vwire m1 [column 0] [expr {$ht + 0.9}] $yBt 0.25
mcon [column 0] $yBt
rect m1 [expr {[column 15] + 0.365}] [expr {$ht + 0.9}] [expr {[column 16] + 0.125}] $yBt
foreach col {0 16} {
    vwire m1 [column $col] $cRb $hf 0.25
}

# ---------------------------------------------------------------------------
# clk, q and qb
# ---------------------------------------------------------------------------

# clk comes in at the top edge on the axis to its track over the latch
# pfets, then down both sides, outside the rings, to the ends of the tail
# bar. A vss line on metal 3 stands between each clk riser and the gp or
# gn riser beside it.
origin $xa $ya
vwire m3 0 $cClk [expr {$top_y - $ya}]
hwire m2 [expr {-$xclk - 0.16}] [expr {$xclk + 0.16}] $cClk
foreach s {-1 1} {
    via2 [expr {$s * $xclk}] $cClk
    vwire m3 [expr {$s * $xclk}] $yTb $cClk
    via2 [expr {$s * $xclk}] $yTb
    hwire m2 [expr {$s * 2.64}] [expr {$s * ($xclk + 0.16)}] $yTb

    via1 [expr {$s * 5.2}] $cPB
    via2 [expr {$s * 5.2}] $cPB
    vwire m3 [expr {$s * 5.2}] [expr {$cPB - 0.15}] [expr {$gn_y + 0.6}]
}
set port(clk) [list $xa [expr {$top_y - 0.2}] metal3]

foreach {x y net} [list -0.8 $q_y q 0.8 $qb_y qb] {
    via2 $x $y
    vwire m3 $x $y [expr {$top_y - $ya}]
    set port($net) [list [expr {$xa + $x}] [expr {$top_y - 0.2}] metal3]
}

# gp and gn down to the calibration path
set jog [expr {$yc + $jog_y - $ya}]
foreach {x y} [list -4.48 $gp_y 4.48 $gn_y] {
    via2 $x $y
    vwire m3 $x $jog $y
    via2 $x $jog
}

# ---------------------------------------------------------------------------
# Supplies
# ---------------------------------------------------------------------------

# Metal 4 stripes over every tap row run the whole width and meet a vss
# and a vdd spine on metal 3 at each edge, so each row is fed from both
# ends. Stacks take them down to the rails. The left spines stop short of
# the comparator, whose sides carry the mirrored clk feeds there. The
# upper vdd spine is placed from the comparator's axis, so it keeps its
# distance from the clk riser whatever the width of the switch bank.
origin 0 0
set spines [list \
    vss 0.2                    0.4 $bot_y                        [expr {$ya + $cPB + 0.25}] \
    vdd 1.3                    0.6 $bot_y                        [expr {$yc + $vddg_y + 0.25}] \
    vdd [expr {$xa - 5.0}]     0.6 [expr {$ya + $cNT - 0.25}]    $top_y \
    vss 0.2                    0.4 [expr {$yr0 + $yBt - 0.25}]   $top_y \
    vdd [expr {$edge_r - 1.2}] 0.6 $bot_y                        $top_y \
    vss [expr {$edge_r - 0.3}] 0.6 $bot_y                        $top_y]
set stripes [list \
    vss [expr {$yr0 + $cRb}] \
    vss [expr {$yc + $vssg_y}] \
    vdd [expr {$yc + $cCn}] \
    vss [expr {$yc + $cCp}] \
    vdd [expr {$yc + $vddg_y}] \
    vss [expr {$ya + $cPB}] \
    vdd [expr {$ya + $cNT}] \
    vss [expr {$yr0 + $yBt}] \
    vss [expr {$ya + $cST}] \
    vdd [expr {$yr0 + $yBv}]]

foreach {net x width y1 y2} $spines { vwire m3 $x $y1 $y2 $width }
foreach {net y} $stripes {
    hwire m4 0.1 $edge_r $y 0.8
    foreach {other x width y1 y2} $spines {
        if {$other eq $net && $y > $y1 && $y < $y2} { via3 $x $y }
    }
}

# The comparator's stripes and the switch bank's shift against each other
# when sizes change. Close stripes of one net are joined into one, and
# close stripes of two nets stop the script.
set last {}
foreach {net y} [lsort -stride 2 -index 1 -real $stripes] {
    if {[llength $last] && $y - [lindex $last 1] < 1.1} {
        if {$net ne [lindex $last 0]} {
            error "supply stripes [lindex $last 0] and $net meet near y = $y; move a row"
        }
        rect m4 0.1 [lindex $last 1] $edge_r $y
    }
    set last [list $net $y]
}

# bottom tap under the ladder and the divider, across the whole width
set y [expr {$yr0 + $cRb}]
tap p 0.1 $edge_r $y
hwire m1 0.1 $edge_r $y
for {set x 0.4} {$x < $edge_r - 0.2} {set x [expr {$x + 0.6}]} { mcon $x $y }
foreach x [list 0.2 [expr {$edge_r - 0.3}]] { via1 $x $y; via2 $x $y }
rect m1 [expr {$xr0 + [column 16]}] $y $edge_r [expr {$y + 0.3}]
foreach s {-1 1} {
    vwire m1 [expr {$xa + $xd + $s * $xds}] $y [expr {$yc + $cDt}] 0.23
}

# rails of the calibration path and the comparator
stack $xa [expr {$yc + $vssg_y}] m2
stack $xa [expr {$yc + $vddg_y}] m2
foreach x {-1.8 1.8} {
    stack [expr {$xa + $x}] [expr {$yc + $cCp}] li
    stack [expr {$xa + $x}] [expr {$yc + $cCn}] li
}
foreach x {-1.2 1.2} {
    stack [expr {$xa + $x}] [expr {$ya + $cPB}]
    stack [expr {$xa + $x}] [expr {$ya + $cNT}]
}
foreach x {-1.6 1.6} { stack [expr {$xa + $x}] [expr {$ya + $cST}] }

# switch rails on the supply strips of bits 5, 3 and 1
foreach {bit col s} $bits {
    if {$bit % 2 == 0} { continue }
    set x [expr {$xr0 + [column $col] + $s * 0.48}]
    stack $x [expr {$yr0 + $yBt}]
    stack $x [expr {$yr0 + $yBv}]
}

# ---------------------------------------------------------------------------
# Labels and ports
# ---------------------------------------------------------------------------

# One label on each inner net, so that extractions keep the schematic's
# names. A second label would let Magic join two pieces across an open.
proc name {net x y layer} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $net c $layer
}
set ytail [expr {$ya + ($wt / 2.0 + $yP - $wp / 2.0) / 2.0}]
foreach {net x y layer} [list \
    tail   $xa                     $ytail                    metal1 \
    x1     [expr {$xa - 3.0}]      [expr {$ya + $x1_y}]      metal2 \
    x2     [expr {$xa + 3.0}]      [expr {$ya + $x2_y}]      metal2 \
    o1     [expr {$xa - 2.8}]      [expr {$ya + $o1_y}]      metal2 \
    o2     [expr {$xa + 2.8}]      [expr {$ya + $o2_y}]      metal2 \
    gp     [expr {$xa - 3.0}]      [expr {$ya + $gp_y}]      metal2 \
    gn     [expr {$xa + 3.0}]      [expr {$ya + $gn_y}]      metal2 \
    sq     [expr {$xa - 1.68}]     [expr {$ya + $yS2}]       metal1 \
    sqb    [expr {$xa + 1.68}]     [expr {$ya + $yS2}]       metal1 \
    gp_in  [expr {$xa - 5.0}]      [expr {$yc + $gpin_y}]    metal2 \
    tm     [expr {$xa - 3.0}]      [expr {$yc + $mid_y}]     metal2 \
    calb   $xa                     [expr {$yc + $calb_top}]  metal2 \
    gn_in  [expr {$xa + 5.0}]      [expr {$yc + $gpin_y}]    metal2 \
    rtm    [expr {$xa + 3.0}]      [expr {$yc + $mid_y}]     metal2 \
    gt     [expr {$xr0 - 0.6}]     [expr {$yc + $gt_y}]      metal2 \
    m0     [expr {$xr0 + [column 14]}] [expr {$yr0 + $hf}]       metal1 \
    m1     [expr {$xr0 + [column 12]}] [expr {$yr0 + $hf}]       metal1 \
    m2     [expr {$xr0 + [column 10]}] [expr {$yr0 + $hf}]       metal1 \
    m3     [expr {$xr0 + [column 8]}]  [expr {$yr0 + $hf}]       metal1 \
    m4     [expr {$xr0 + [column 6]}]  [expr {$yr0 + $hf}]       metal1 \
    m5     [expr {$xr0 + [column 4]}]  [expr {$yr0 + $hf}]       metal1 \
    m6     [expr {$xr0 + [column 1]}]  [expr {$yr0 + $hf}]       metal1 \
    dt     [expr {$xr0 + [column 15]}] [expr {$yr0 + $ht + 1.2}] metal1] {
    name $net $x $y $layer
}
foreach {bit col s} $bits {
    name d$bit [expr {$xr0 + [column $col]}] [expr {$yr0 + $ht + 1.2}] metal1
}

set port(inp)  [list 0.2 [expr {$yc + $inp_y}] metal2]
set port(vref) [list 0.2 [expr {$yc + $vref_y}] metal2]
set port(cal)  [list 1.8 [expr {$yc + $cal_bot}] metal2]
set port(vss)  [list [expr {$edge_r / 2.0}] [expr {$ya + $cPB}] metal4]
set port(vdd)  [list [expr {$edge_r / 2.0}] [expr {$ya + $cNT}] metal4]
set index 1
foreach net {inp vref clk cal trim0 trim1 trim2 trim3 trim4 trim5 trim6 q qb vdd vss} {
    lassign $port($net) x y layer
    name $net $x $y $layer
    port make $index
    incr index
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
puts [format "rx_sampler: %.2f um x %.2f um" $edge_r [expr {$top_y - $bot_y}]]
writeall force
gds write rx_sampler.gds
quit -noprompt
