# ------------------------------------------------------------------------------
# krum_fb.tcl: layout of the Krummenacher feedback, by coordinates
# ------------------------------------------------------------------------------
# Run from build/layout/ (make layout). Units are um, origin at the lower
# left of the main blocks. Floorplan, bottom to top:
#   y   0 - 53   M2 (ik capacitor, in its vdd well) and the tail mirror array:
#                M1 M3 M14 M21 as one common-centroid array of 143 units in a
#                ring of dummies
#   y  55 -117   pair array: the pair M4-M7 at the centre of its 46 replica
#                copies (M15-M18), in a ring of dummies; gates of M4 and M15
#                on the track pg
#   y 117 -141   M12 M13 (lp capacitors), the low-pass mirror M8-M11, and the
#                PZ mirror M19 M20
#   y 143 -160   R1A R1B R2B R2A
# and a column left of these (x -33 to 2), bottom to top:
#   y  29 - 43   clamp inverter M29 M30, the sink stack M24-M27 (gates on ik)
#   y  43 - 52   M22 M23 M28 in one well on pre_hi
#   y  52 -102   gate divider: CA (pre_hi over pg) under CB (pg over vss)
# metal1: device straps, gate bars, tap rails; metal2: each row's tracks;
# metal3: the straps that join the tracks at the arrays' sides, and the main
# pair's own nets (lp, in, tail), which leave the pair array's centre apart
# from the replica's. in runs straight up from M6's drain to M11's drain.
# metal3/capm/metal4: the divider; metal4 takes pg and vss from it over the
# left straps.

load krum_fb -force
select top cell

source [file join [file dirname [info script]] common procs.tcl]

# ==============================================================================
# Pair array: 7 x 7 cells of M4 M5 M7 M6 (W=2 L=2 lvt), M main, R replica
# copies (M15 M16 M18 M17), D dummy cells, all point-symmetric about M
# ==============================================================================
set pair_map {
    "R R R R R R R"
    "R R R R R R R"
    "R R R R R R R"
    "D R R M R R D"
    "R R R R R R R"
    "R R R R R R R"
    "R R R R R R R"
}
# device columns j = 0..29 (0 and 29 dummies) at 3 um, rows 0..8 (0 and 8
# dummies) at 6.8 um. Below each row: tracks d1r s1r tailr s2r vdd, then a
# substrate tap rail; above it: pg and vref_pre
set X0 10.0
set Y0 59.0
set pdx 3.0
set pdy 6.8
set pnj 30
set pnr 9
set pxl [expr {$X0-1.29}]
set pxr [expr {$X0+($pnj-1)*$pdx+1.29}]
set pyb [expr {$Y0-4.18}]
set pyt [expr {$Y0+$pnr*$pdy-3.62}]
# track offsets from the row centre
array set ptk {d1r -1.3 s1r -1.8 tailr -2.3 s2r -2.8 vdd -3.3 pg 1.55 vref_pre 2.3}
# side straps (metal3)
array set pleft  {pg 2.9 vref_pre 3.8 s1r 4.7 d1r 5.6 tailr 6.5 vdd 7.4}
array set pright {s2r 1.9 d1r 2.8 tailr 3.7 vdd 4.6 pz 5.5}
foreach n [array names pleft]  { set psx($n,l) [expr {$X0-$pleft($n)}] }
foreach n [array names pright] { set psx($n,r) [expr {$pxr+$pright($n)}] }

set lvt {w 2 l 2 nf 1 topc 1 botc 0}
set main_x 0
for {set row 0} {$row < $pnr} {incr row} {
    set y [expr {$Y0+$row*$pdy}]
    set line ""
    if {$row > 0 && $row < $pnr-1} { set line [lindex $pair_map [expr {$pnr-2-$row}]] }
    for {set j 0} {$j < $pnj} {incr j} {
        set x [expr {$X0+$j*$pdx}]
        set kind D
        if {$line ne "" && $j > 0 && $j < $pnj-1} {
            set cc [expr {($j-1)/4}]
            set kind [lindex $line $cc]
            set pos [lindex {M4 M5 M7 M6} [expr {($j-1)%4}]]
        }
        if {$kind eq "M"} {
            set name x$pos
            if {$pos eq "M4"} { set main_x $x; set main_y $y }
        } elseif {$kind eq "R"} {
            set name x[dict get {M4 M15 M5 M16 M7 M18 M6 M17} $pos]_${row}_$cc
        } else {
            set name xdp_${row}_$j
        }
        dev $name nfet_01v8_lvt $x $y $lvt
        if {$kind eq "D"} {
            # strips down to the rail below, gate up to the rail above
            strip [expr {$x-1.145}] [expr {$y-3.8}] [expr {$y-0.9}]
            strip [expr {$x+1.145}] [expr {$y-3.8}] [expr {$y-0.9}]
            strip $x [expr {$y+1.2}] [expr {$y+2.8}]
            continue
        }
        switch $pos {
            M4 {
                strip $x [expr {$y+1.2}] [expr {$y+$ptk(pg)}]
                v1 $x [expr {$y+$ptk(pg)}]
                strip [expr {$x-1.145}] [expr {$y+$ptk(d1r)}] [expr {$y-0.9}]
                v1 [expr {$x-1.145}] [expr {$y+$ptk(d1r)}]
                # s1: M4's source to M5's drain
                strip [expr {$x+1.145}] [expr {$y+$ptk(s1r)}] [expr {$y-0.9}]
                r metal1 [expr {$x+1.03}] [expr {$y+$ptk(s1r)-0.16}] [expr {$x+1.97}] [expr {$y+$ptk(s1r)+0.16}]
                if {$kind eq "R"} { v1 [expr {$x+1.5}] [expr {$y+$ptk(s1r)}] }
            }
            M5 {
                # diode: drain strip up onto the gate contact
                strip [expr {$x-1.145}] [expr {$y+$ptk(s1r)}] [expr {$y-0.9}]
                r metal1 [expr {$x-1.26}] [expr {$y+0.9}] [expr {$x-0.9}] [expr {$y+1.39}]
                strip [expr {$x-1.145}] [expr {$y+0.9}] [expr {$y+1.39}]
                # tail: M5's and M7's sources
                strip [expr {$x+1.145}] [expr {$y+$ptk(tailr)}] [expr {$y-0.9}]
                r metal1 [expr {$x+1.03}] [expr {$y+$ptk(tailr)-0.16}] [expr {$x+1.97}] [expr {$y+$ptk(tailr)+0.16}]
                if {$kind eq "R"} { v1 [expr {$x+1.5}] [expr {$y+$ptk(tailr)}] }
            }
            M7 {
                strip [expr {$x-1.145}] [expr {$y+$ptk(tailr)}] [expr {$y-0.9}]
                strip [expr {$x+1.145}] [expr {$y+$ptk(s2r)}] [expr {$y-0.9}]
                r metal1 [expr {$x+0.9}] [expr {$y+0.9}] [expr {$x+1.26}] [expr {$y+1.39}]
                strip [expr {$x+1.145}] [expr {$y+0.9}] [expr {$y+1.39}]
                r metal1 [expr {$x+1.03}] [expr {$y+$ptk(s2r)-0.16}] [expr {$x+1.97}] [expr {$y+$ptk(s2r)+0.16}]
                if {$kind eq "R"} { v1 [expr {$x+1.5}] [expr {$y+$ptk(s2r)}] }
            }
            M6 {
                strip $x [expr {$y+1.2}] [expr {$y+$ptk(vref_pre)}]
                v1 $x [expr {$y+$ptk(vref_pre)}]
                strip [expr {$x-1.145}] [expr {$y+$ptk(s2r)}] [expr {$y-0.9}]
                strip [expr {$x+1.145}] [expr {$y+$ptk(vdd)}] [expr {$y-0.9}]
                v1 [expr {$x+1.145}] [expr {$y+$ptk(vdd)}]
            }
        }
    }
}

# main cell: lp, tail and in on pads where the replica tracks break
set lp_x  [expr {$main_x-1.145}]
set tl_x  [expr {$main_x+$pdx+1.5}]
set in_x  [expr {$main_x+3*$pdx+1.145}]
set gap 0.45
foreach {n bx} [list d1r $lp_x tailr $tl_x vdd $in_x] {
    set cut($n) $bx
}

# tracks of the active rows, out to their straps
for {set row 1} {$row < $pnr-1} {incr row} {
    set y [expr {$Y0+$row*$pdy}]
    foreach n {d1r s1r tailr s2r vdd pg vref_pre} {
        set yt [expr {$y+$ptk($n)}]
        set x1 [expr {[info exists psx($n,l)] ? $psx($n,l)-0.25 : $pxl}]
        set x2 [expr {[info exists psx($n,r)] ? $psx($n,r)+0.25 : $pxr}]
        if {abs($y-$main_y) < 0.01 && [info exists cut($n)]} {
            track $yt $x1 [expr {$cut($n)-$gap}]
            track $yt [expr {$cut($n)+$gap}] $x2
        } else {
            track $yt $x1 $x2
        }
        if {[info exists psx($n,l)]} { v2 $psx($n,l) $yt }
        if {[info exists psx($n,r)]} { v2 $psx($n,r) $yt }
    }
}

# substrate tap rails between rows and a ring of taps, all vss
for {set row 0} {$row <= $pnr} {incr row} {
    set y [expr {$Y0+$row*$pdy}]
    tap p [expr {$pxl-1.0}] [expr {$y-4.18}] [expr {$pxr+1.0}] [expr {$y-3.62}]
}
tap p [expr {$pxl-1.0}] $pyb [expr {$pxl-0.4}] $pyt
tap p [expr {$pxr+0.4}] $pyb [expr {$pxr+1.0}] $pyt

# main cell's pads
foreach {n x} [list d1r $lp_x tailr $tl_x vdd $in_x] {
    v1 $x [expr {$main_y+$ptk($n)}]
    v2 $x [expr {$main_y+$ptk($n)}]
}

# straps over the rows they join
set py1 [expr {$Y0+$pdy}]
set py7 [expr {$Y0+($pnr-2)*$pdy}]
foreach key [array names psx] {
    set n [lindex [split $key ,] 0]
    if {$n eq "pz"} continue
    vstrap $psx($key) [expr {$py1+$ptk($n)-0.25}] [expr {$py7+$ptk($n)+0.25}]
}

# ==============================================================================
# Tail mirror array: 11 x 13 units of nfet_01v8 W=1 L=4, gates on ik, sources
# on vss; A M1 (ik diode), T M3 (tail), R M14 (tailr), P M21 (pz)
# ==============================================================================
set tail_map {
    "R R P R R P R R P R R P R"
    "R P R R P R R P R R P R R"
    "P R R P R R P R R P R R P"
    "R R P R R P R R P R R P R"
    "R P R R P R A P R R P R R"
    "P R R P R T A T R P R R P"
    "R R P R R P A R P R R P R"
    "R P R R P R R P R R P R R"
    "P R R P R R P R R P R R P"
    "R R P R R P R R P R R P R"
    "R P R R P R R P R R P R R"
}
# columns j = 0..14 at 5 um, rows i = 0..12 at 4 um (outer ones dummies).
# Below each row: tracks tailr pz tail, then a substrate tap rail; gate bar on
# top of each row, out to the ik strap on the left; dummies' gates on vss
set tdx 5.0
set tdy 4.0
set tnj 15
set tni 13
set XT [expr {$pxr-72.3}]
set YT [expr {$pyb-2.0-($tni*$tdy-2.32)}]
array set ttk {tailr -1.0 pz -1.5 tail -2.0}
array set tname {A M1 T M3 R M14 P M21}
set tsx(tailr) $psx(tailr,r)
set tsx(pz)    $psx(pz,r)
set tsx(ik)    [expr {$XT-2.89}]
set txl [expr {$XT-2.29}]
set txr [expr {$XT+($tnj-1)*$tdx+2.29}]
set tunit {w 1 l 4 nf 1 topc 1 botc 0}
for {set i 0} {$i < $tni} {incr i} {
    set y [expr {$YT+$i*$tdy}]
    for {set j 0} {$j < $tnj} {incr j} {
        set x [expr {$XT+$j*$tdx}]
        set g D
        if {$i > 0 && $i < $tni-1 && $j > 0 && $j < $tnj-1} {
            set g [lindex [lindex $tail_map [expr {$tni-2-$i}]] [expr {$j-1}]]
        }
        if {$g eq "D"} {
            dev xdt_${i}_$j nfet_01v8 $x $y $tunit
        } else {
            dev x$tname($g)_${i}_$j nfet_01v8 $x $y $tunit
        }
        strip [expr {$x-2.145}] [expr {$y-2.6}] [expr {$y-0.4}]
        switch $g {
            D { strip [expr {$x+2.145}] [expr {$y-2.6}] [expr {$y-0.4}] }
            A { strip [expr {$x+2.145}] [expr {$y+0.4}] [expr {$y+0.8}] }
            default {
                set n [dict get {T tail R tailr P pz} $g]
                strip [expr {$x+2.145}] [expr {$y+$ttk($n)}] [expr {$y-0.4}]
                v1 [expr {$x+2.145}] [expr {$y+$ttk($n)}]
            }
        }
    }
    # gate bar: ik over the active units, brought over the dummy in metal2;
    # dummies' gates up to the tap rail above
    if {$i > 0 && $i < $tni-1} {
        r metal1 [expr {$XT+$tdx-1.98}] [expr {$y+0.66}] [expr {$txr-$tdx-0.31}] [expr {$y+0.89}]
        v1 [expr {$XT+$tdx-1.7}] [expr {$y+0.775}]
        track [expr {$y+0.775}] [expr {$tsx(ik)-0.16}] [expr {$XT+$tdx-1.7}]
        foreach x [list $XT [expr {$XT+($tnj-1)*$tdx}]] { strip $x [expr {$y+0.8}] [expr {$y+1.3}] }
    } else {
        r metal1 [expr {$XT-1.98}] [expr {$y+0.66}] [expr {$txr-0.31}] [expr {$y+0.89}]
        foreach x [list $XT [expr {$XT+($tnj-1)*$tdx}]] { strip $x [expr {$y+0.8}] [expr {$y+1.3}] }
    }
    if {$i > 0 && $i < $tni-1} {
        track [expr {$y+$ttk(tailr)}] [expr {$XT+2.0}] [expr {$tsx(tailr)+0.25}]
        track [expr {$y+$ttk(pz)}]    [expr {$XT+2.0}] [expr {$tsx(pz)+0.25}]
        v2 $tsx(tailr) [expr {$y+$ttk(tailr)}]
        v2 $tsx(pz)    [expr {$y+$ttk(pz)}]
    }
}
# substrate tap rails and ring
for {set i 0} {$i <= $tni} {incr i} {
    set y [expr {$YT+$i*$tdy}]
    tap p [expr {$txl-1.71}] [expr {$y-2.9}] [expr {$txr+1.0}] [expr {$y-2.32}]
}
set tyb [expr {$YT-2.9}]
set tyt [expr {$YT+$tni*$tdy-2.32}]
tap p [expr {$txl-1.71}] $tyb [expr {$txl-1.11}] $tyt
tap p [expr {$txr+0.41}] $tyb [expr {$txr+1.0}] $tyt
# ik strap (metal2) on the left
r metal2 [expr {$tsx(ik)-0.16}] [expr {$YT+$tdy+0.6}] [expr {$tsx(ik)+0.16}] [expr {$YT+($tni-2)*$tdy+0.95}]
# tailr and pz straps, tailr on up into the pair array
vstrap $tsx(tailr) [expr {$YT+$tdy+$ttk(tailr)-0.25}] [expr {$py1+$ptk(tailr)+0.25}]
vstrap $tsx(pz)    [expr {$YT+$tdy+$ttk(pz)-0.25}] [expr {$pyt+2.0}]
# vss: the two arrays' right tap columns joined
r metal1 [expr {$txr+0.41}] $tyt [expr {$txr+1.0}] $pyb

# tail: M3's drains (row 6) to the main cell, in metal3
set ytl [expr {$YT+6*$tdy+$ttk(tail)}]
track $ytl [expr {$XT+6*$tdx+2.0}] [expr {$XT+8*$tdx+2.3}]
set tcx [expr {$XT+7*$tdx}]
v2 $tcx $ytl
set yjog [expr {$pyb-1.0}]
vstrap $tcx $ytl [expr {$yjog+0.25}]
r metal3 [expr {$tl_x-0.25}] [expr {$yjog-0.25}] [expr {$tcx+0.25}] [expr {$yjog+0.25}]
vstrap $tl_x [expr {$yjog-0.25}] [expr {$main_y+$ptk(tailr)}]

# ==============================================================================
# ik capacitor M2 (two pfet_01v8 W=20 L=20, gate ik, all else vdd), left of
# the tail array
# ==============================================================================
set pcap {w 20 l 20 nf 1 topc 1 botc 0}
set xm 10.3
r nwell -0.9 -0.25 21.0 45.0
foreach n {xM2a xM2b} ym {11.0 33.0} {
    dev $n pfet_01v8 $xm $ym $pcap
    tap n -0.5 [expr {$ym-10.85}] 20.6 [expr {$ym-10.3}]
    strip [expr {$xm-10.145}] [expr {$ym-10.5}] [expr {$ym-9.9}]
    strip [expr {$xm+10.145}] [expr {$ym-10.5}] [expr {$ym-9.9}]
    hstrip [expr {$ym+10.32}] 20.0 21.66
    v1 21.5 [expr {$ym+10.32}]
    track [expr {$ym+10.32}] 21.5 [expr {$tsx(ik)+0.16}]
}
r metal1 -0.5 0.15 -0.2 44.55
tap n -0.5 44.0 20.6 44.55
# vdd from the pair array's left strap
vstrap $psx(vdd,l) 22.175 [expr {$py1+$ptk(vdd)}]
v2 $psx(vdd,l) 22.425
v1 $psx(vdd,l) 22.425

# ==============================================================================
# Low-pass capacitors M12 M13 (nfet_01v8 W=20 L=20, gate lp), above the pair
# array, sources and drains down onto its top tap rail
# ==============================================================================
set ncap {w 20 l 20 nf 1 topc 1 botc 0}
set yc 127.5
tap p -1.4 [expr {$pyt-0.56}] $pxl $pyt
foreach n {xM12 xM13} xc {9.8 31.8} {
    dev $n nfet_01v8 $xc $yc $ncap
    strip [expr {$xc-10.145}] [expr {$pyt-0.3}] [expr {$yc-9.9}]
    strip [expr {$xc+10.145}] [expr {$pyt-0.3}] [expr {$yc-9.9}]
}
foreach {x1 x2} {-1.4 -0.79 20.39 21.21 42.39 43.0} {
    tap p $x1 [expr {$pyt-0.3}] $x2 [expr {$yc+9.8}]
}
set ylpc [expr {$yc+10.275}]
r metal1 -0.18 [expr {$ylpc-0.115}] 41.78 [expr {$ylpc+0.115}]
v1 41.5 $ylpc
track $ylpc 41.5 [expr {$lp_x+0.2}]
v2 $lp_x $ylpc

# ==============================================================================
# Low-pass mirror: M11 (lpg, drain on in) M10 (n4 diode) | M8 (n3 diode) M9
# (lp diode), pfet_01v8_lvt, in a row above the pair array's main cell
# ==============================================================================
# M8 M10 W=10 L=0.35, M9 M11 W=3 L=10; M9 and M11 each in a well on its
# source, tapped on its outer side, M10 and M8 in a vdd well tapped between
lassign {10 0.35} wd ld
lassign {3 10} wm lm
set yb 120.0
set ylo 119.35
set sm [expr {$lm/2.0+0.145}]
set hm [expr {$lm/2.0+0.29}]
set sd [expr {$ld/2.0+0.145}]
set hd [expr {$ld/2.0+0.29}]
set gd [expr {$ld/2.0-0.02}]
set gm [expr {$lm/2.0-0.02}]
set x11 [expr {$in_x+$sm}]
set x10 [expr {$x11+$hm+1.32+1.4+0.4+$hd}]
set x8  [expr {$x10+2*$hd+1.27}]
set x9  [expr {$x8+$hd+0.4+1.4+1.32+$hm}]
set xt  [expr {($x10+$x8)/2.0}]
dev xM11 pfet_01v8_lvt $x11 [expr {$yb+$wm/2.0}] [list w $wm l $lm nf 1 topc 1 botc 0]
dev xM10 pfet_01v8_lvt $x10 [expr {$yb+$wd/2.0}] [list w $wd l $ld nf 1 topc 1 botc 0]
dev xM8  pfet_01v8_lvt $x8  [expr {$yb+$wd/2.0}] [list w $wd l $ld nf 1 topc 1 botc 0]
dev xM9  pfet_01v8_lvt $x9  [expr {$yb+$wm/2.0}] [list w $wm l $lm nf 1 topc 1 botc 0]
r nwell [expr {$x11-$hm-0.4}] [expr {$yb-0.4}] [expr {$x11+$hm+1.32}] [expr {$yb+$wm+0.6}]
tap n [expr {$x11+$hm+0.3}] $yb [expr {$x11+$hm+0.9}] [expr {$yb+$wm}]
r metal1 [expr {$x11+$sm+0.055}] $yb [expr {$x11+$hm+0.31}] [expr {$yb+$wm}]
r nwell [expr {$x10-$hd-0.4}] [expr {$yb-0.4}] [expr {$x8+$hd+0.4}] [expr {$yb+$wd+0.6}]
r nwell [expr {$x9-$hm-1.32}] [expr {$yb-0.4}] [expr {$x9+$hm+0.4}] [expr {$yb+$wm+0.6}]
tap n [expr {$x9-$hm-0.9}] $yb [expr {$x9-$hm-0.3}] [expr {$yb+$wm}]
r metal1 [expr {$x9-$hm-0.31}] $yb [expr {$x9-$sm-0.055}] [expr {$yb+$wm}]
# in: M11's drain strip right over in's riser
strip $in_x [expr {$ylo-0.15}] [expr {$yb+0.1}]
v1 $in_x [expr {$ylo-0.15}]
v2 $in_x [expr {$ylo-0.15}]
# vdd: M10's and M8's sources, the tap between them
tap n [expr {$xt-0.3}] $yb [expr {$xt+0.3}] [expr {$yb+$wd}]
r metal1 [expr {$x10+$sd-0.02}] $yb [expr {$x8-$sd+0.02}] [expr {$yb+$wd}]
r metal1 [expr {$xt-0.3}] [expr {$ylo-0.95}] [expr {$xt+0.3}] $yb
v1 $xt [expr {$ylo-0.95}]
# diodes: n4 and n3 strips onto their gate contacts
r metal1 [expr {$x10-$sd-0.115}] [expr {$yb+$wd-0.1}] [expr {$x10-$gd+0.055}] [expr {$yb+$wd+0.435}]
r metal1 [expr {$x8+$gd-0.055}] [expr {$yb+$wd-0.1}] [expr {$x8+$sd+0.115}] [expr {$yb+$wd+0.435}]
# n4: M11's source to M10
r metal1 [expr {$x11+$sm-0.115}] [expr {$ylo-0.15}] [expr {$x10-$sd+0.115}] [expr {$ylo+0.15}]
strip [expr {$x11+$sm}] [expr {$ylo-0.15}] [expr {$yb+0.1}]
strip [expr {$x10-$sd}] [expr {$ylo-0.15}] [expr {$yb+0.1}]
# n3: M8's drain to M9's source
r metal1 [expr {$x8+$sd-0.115}] [expr {$ylo-0.15}] [expr {$x9-$sm+0.115}] [expr {$ylo+0.15}]
strip [expr {$x8+$sd}] [expr {$ylo-0.15}] [expr {$yb+0.1}]
strip [expr {$x9-$sm}] [expr {$ylo-0.15}] [expr {$yb+0.1}]
# lp: M9's diode, up to the lp bus over the mirror
set ylp 140.9
r metal1 [expr {$x9+$gm-0.08}] [expr {$yb+$wm-0.1}] [expr {$x9+$sm+0.115}] [expr {$yb+$wm+0.435}]
strip [expr {$x9+$sm}] [expr {$yb+$wm-0.1}] $ylp
v1 [expr {$x9+$sm}] $ylp
track $ylp [expr {$lp_x-0.2}] [expr {$x9+$sm}]
v2 $lp_x $ylp
vstrap $lp_x [expr {$main_y+$ptk(d1r)}] [expr {$ylp+0.25}]
# in: from the main cell up to M11
vstrap $in_x [expr {$main_y+$ptk(vdd)}] [expr {$ylo+0.1}]

# ==============================================================================
# PZ mirror M19 M20 (pfet_01v8_lvt W=10 L=2) in a vdd well, tapped on the left
# ==============================================================================
set x19 [expr {$x9+$hm+0.4+1.4+0.4+0.6+0.3+1.29}]
set x20 [expr {$x19+3.6}]
set pzm {w 10 l 2 nf 1 topc 1 botc 0}
dev xM19 pfet_01v8_lvt $x19 [expr {$yb+5.0}] $pzm
dev xM20 pfet_01v8_lvt $x20 [expr {$yb+5.0}] $pzm
r nwell [expr {$x19-2.59}] [expr {$yb-0.4}] [expr {$x20+1.69}] [expr {$yb+10.6}]
tap n [expr {$x19-2.19}] $yb [expr {$x19-1.59}] [expr {$yb+10.0}]
r metal1 [expr {$x19-2.19}] [expr {$ylo-0.95}] [expr {$x19-1.59}] $yb
v1 [expr {$x19-1.89}] [expr {$ylo-0.95}]
# vdd track under the mirrors, to the right vdd strap
track [expr {$ylo-0.95}] [expr {$xt-0.2}] [expr {$psx(vdd,r)+0.25}]
v2 $psx(vdd,r) [expr {$ylo-0.95}]
# d1r: gate bar, M19's diode, to the d1r strap
set ygb [expr {$yb+10.32}]
r metal1 [expr {$x19-0.98}] [expr {$ygb-0.115}] [expr {$psx(d1r,r)+0.16}] [expr {$ygb+0.115}]
r metal1 [expr {$x19+1.03}] [expr {$yb+9.9}] [expr {$x19+1.26}] $ygb
v1 $psx(d1r,r) $ygb
v2 $psx(d1r,r) $ygb
vstrap $psx(d1r,r) [expr {$py7+$ptk(d1r)}] [expr {$ygb+0.25}]
# pz: M20's drain to the pz strap
strip [expr {$x20+1.145}] [expr {$ylo-0.35}] [expr {$yb+0.1}]
v1 [expr {$x20+1.145}] [expr {$ylo-0.35}]
track [expr {$ylo-0.35}] [expr {$x20+1.145}] [expr {$psx(pz,r)+0.25}]
v2 $psx(pz,r) [expr {$ylo-0.35}]
vstrap $psx(pz,r) [expr {$pyt+1.5}] [expr {$ylo-0.1}]
# sources p19, p20: up to the resistors
set yp19 141.5
set yp20 142.1
foreach x [list [expr {$x19-1.145}] [expr {$x20-1.145}]] yp [list $yp19 $yp20] {
    strip $x [expr {$ylo+0.25}] [expr {$yb+0.1}]
    v1 $x [expr {$ylo+0.25}]
    r metal2 [expr {$x-0.16}] [expr {$ylo+0.25}] [expr {$x+0.16}] [expr {$yp+0.16}]
}

# ==============================================================================
# Degeneration R1A R1B (vdd to p19) and R2B R2A (p20 to vdd): res_high_po
# W=0.35, each a snake of 30 legs of 16.75 um (L 502 as extracted)
# ==============================================================================
set yr 151.25
set rpar {w 0.35 l 16.75 nx 30 snake 1}
set yh [expr {$yr-8.35+0.3}]
foreach n {xR1A xR1B xR2B xR2A} k {0 1 2 3} {
    set xr [expr {12.8+26.0*$k}]
    set c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$rpar guard 0]
    box 0 0 0 0
    getcell $c child 0 0 parent [f $xr]um [f $yr]um
    identify $n
    # heads: viali and metal1 over the poly contacts
    foreach hc [list [expr {$xr-12.035}] [expr {$xr+12.035}]] {
        r viali [expr {$hc-0.095}] [expr {$yr-8.26}] [expr {$hc+0.095}] [expr {$yr-6.28}]
        r metal1 [expr {$hc-0.125}] [expr {$yr-8.32}] [expr {$hc+0.125}] [expr {$yr-6.22}]
        set head($n,[expr {$hc < $xr ? "l" : "r"}]) $hc
    }
}
# p19a, p20a
r metal1 $head(xR1A,r) [expr {$yh-0.115}] $head(xR1B,l) [expr {$yh+0.115}]
r metal1 $head(xR2B,r) [expr {$yh-0.115}] $head(xR2A,l) [expr {$yh+0.115}]
# p19, p20
foreach hc [list $head(xR1B,r) $head(xR2B,l)] xs [list [expr {$x19-1.145}] [expr {$x20-1.145}]] yp [list $yp19 $yp20] {
    v1 $hc $yh
    r metal2 [expr {$hc-0.16}] [expr {$yp-0.16}] [expr {$hc+0.16}] $yh
    track $yp [expr {$hc-0.16}] [expr {$xs+0.16}]
}
# vdd: both ends, from the vdd straps
v1 $head(xR1A,l) $yh
track $yh [expr {$head(xR1A,l)-0.16}] $psx(vdd,l)
v2 $psx(vdd,l) $yh
vstrap $psx(vdd,l) [expr {$py7+$ptk(vdd)}] [expr {$yh+0.25}]
v1 $head(xR2A,r) $yh
v2 $psx(vdd,r) $yh
track $yh [expr {$head(xR2A,r)-0.16}] [expr {$psx(vdd,r)+0.2}]
vstrap $psx(vdd,r) [expr {$py7+$ptk(vdd)}] [expr {$yh+0.25}]

# ==============================================================================
# Gate divider: MIM CA (W=L=14, pre_hi over pg) under CB (W=L=33, pg over vss),
# left of the pair array. Each has its bottom plate (metal3) brought up to
# metal4 on a strip at its right edge, its top plate (capm) under metal4.
# ==============================================================================
set xca -8.0
set yca 60.0
set xcb -15.5
set ycb 85.2
dev xCA cap_mim_m3_1 $xca $yca {w 14 l 14}
# the generator stops at 30 um unless told otherwise
dev xCB cap_mim_m3_1 $xcb $ycb {w 33 l 33 wmax 33 lmax 33}
# pg: CA's plate strip up into CB's top plate, and over the left straps onto
# the pair array's pg strap
set ypg 67.7
r metal4 [expr {$xca+7.43}] [expr {$ypg-0.5}] [expr {$psx(pg,l)+0.2}] [expr {$ypg+0.5}]
r metal4 [expr {$xca+7.43}] [expr {$yca+6.0}] [expr {$xca+7.91}] [expr {$ycb-16.1}]
v3 $psx(pg,l) $ypg
# vss: CB's plate strip over the straps to the tap rail under pair row 4
set xvs [expr {$pxl-0.7}]
set yvs [expr {$Y0+3*$pdy+2.9}]
r metal4 [expr {$xcb+16.93}] [expr {$yvs-0.2}] [expr {$xvs+0.2}] [expr {$yvs+0.2}]
v3 $xvs $yvs
v2 $xvs $yvs
v1 $xvs $yvs

# ==============================================================================
# DC path of pg, under CA, in one well on pre_hi: M23 (10 units) and M22
# (pfet_01v8 W=0.5 L=8) as rows A-D (top down) of 3 3 3 2 fingers, sources
# on pre_hi, drains and gates on hold, except row C's third finger, M22,
# whose drain is pg; the clamp switch M28 (pfet_01v8 W=0.42 L=0.35)
# beside row D
# ==============================================================================
set x0 -30.0
set ypr {50.7 48.7 46.7 44.7}
lassign $ypr yA yB yC yD
foreach n {xM23a xM23b xM22c xM23d} y $ypr nf {3 3 3 2} {
    dev $n pfet_01v8 [expr {$x0+$nf*4.145}] $y [list w 0.5 l 8 nf $nf topc 1 botc 0]
    set xe [expr {$x0+$nf*8.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xr [expr {$x0+$k*8.29}]
        if {$k % 2 == 0} {
            strip $xr [expr {$y-0.865}] [expr {$y-0.2}]
            set xsrc $xr
        } elseif {$n eq "xM22c" && $k == $nf} {
            v1 $xr $y
        } else {
            strip $xr [expr {$y+0.2}] [expr {$y+0.685}]
        }
    }
    # gate bar (hold) over the row, onto the drains; source bar (pre_hi) below
    set xg [expr {$nf % 2 && $n ne "xM22c" ? $xe+0.115 : $xe-0.165}]
    hstrip [expr {$y+0.57}] [expr {$x0+0.165}] $xg
    hstrip [expr {$y-0.75}] [expr {$x0-0.9}] [expr {$n eq "xM23d" ? -3.8 : $xsrc+0.115}]
    v1 [expr {$x0+0.6}] [expr {$y+0.57}]
}
set xm28 -5.5
dev xM28 pfet_01v8 $xm28 $yD {w 0.42 l 0.35 nf 1 topc 1 botc 0}
strip [expr {$xm28-0.32}] [expr {$yD-0.865}] [expr {$yD-0.1}]
v1 [expr {$xm28+0.32}] $yD
# the well tapped at both ends (pdiff within 15 um of a tap)
r nwell [expr {$x0-1.6}] [expr {$yD-1.4}] -3.4 [expr {$yA+1.1}]
tap n [expr {$x0-1.2}] [expr {$yD-1.0}] [expr {$x0-0.6}] [expr {$yA+0.7}]
tap n -4.4 [expr {$yD-1.0}] -3.8 [expr {$yA+0.7}]
# hold: the rows' gate bars joined in metal2 on the left
r metal2 [expr {$x0+0.44}] 41.34 [expr {$x0+0.76}] [expr {$yA+0.73}]
# pre_hi: from the tap column to CA's top plate, the vias 1.34 um clear of
# CA's capm
set ypre 51.9
set xpre -17.6
r metal1 [expr {$x0-1.2}] [expr {$yA+0.7}] [expr {$x0-0.6}] [expr {$ypre+0.15}]
r metal1 [expr {$x0-1.2}] [expr {$ypre-0.15}] [expr {$xpre+0.16}] [expr {$ypre+0.15}]
v1 $xpre $ypre
v2 $xpre $ypre
v3 $xpre $ypre
r metal4 [expr {$xpre-0.2}] [expr {$ypre-0.2}] [expr {$xpre+0.2}] [expr {$yca-6.0}]
r metal4 [expr {$xpre-0.2}] [expr {$yca-6.6}] [expr {$xca-7.3}] [expr {$yca-6.0}]
# pg: M22's and M28's drains, to CA's plate strip brought down
set xd3 [expr {$x0+3*8.29}]
r metal2 [expr {$xm28+0.16}] [expr {$yD-0.16}] [expr {$xd3+0.16}] [expr {$yC+0.16}]
set xpg [expr {$xca+7.67}]
track $yC [expr {$xd3-0.16}] [expr {$xpg+0.2}]
v2 $xpg $yC
v3 $xpg $yC
r metal4 [expr {$xca+7.43}] [expr {$yC-0.25}] [expr {$xca+7.91}] [expr {$yca-7.0}]
# clampb: M28's gate out to the left, down to the inverter in metal3
set xclb -9.0
r metal1 [expr {$xclb-0.16}] [expr {$yD+0.415}] $xm28 [expr {$yD+0.645}]
v1 $xclb [expr {$yD+0.53}]
v2 $xclb [expr {$yD+0.53}]

# ==============================================================================
# Sink M24-M27 (nfet_01v8 W=0.5 L=20, in series, gates on ik) under the well,
# rows linked end to end in metal2: hold, hold1 (right), hold2 (left), hold3
# (right), vss
# ==============================================================================
set xsk -17.0
set ysk {41.5 39.3 37.1 34.9}
set xsl [expr {$xsk-10.145}]
set xsr [expr {$xsk+10.145}]
foreach n {xM24 xM25 xM26 xM27} y $ysk {
    dev $n nfet_01v8 $xsk $y {w 0.5 l 20 nf 1 topc 1 botc 0}
    v1 $xsk [expr {$y+0.525}]
}
foreach {x ys1 ys2} [list $xsr 39.3 41.5 $xsl 37.1 39.3 $xsr 34.9 37.1] {
    v1 $x $ys1
    v1 $x $ys2
    r metal2 [expr {$x-0.16}] [expr {$ys1-0.16}] [expr {$x+0.16}] [expr {$ys2+0.16}]
}
# hold: M24's drain to the well's hold riser
v1 $xsl 41.5
track 41.5 [expr {$x0+0.44}] $xsl
# ik: the gates joined in metal2, out to the ik strap
r metal2 [expr {$xsk-0.16}] [expr {34.9+0.365}] [expr {$xsk+0.16}] [expr {41.5+0.685}]
track 38.2 [expr {$xsk-0.16}] [expr {$tsx(ik)+0.16}]
# vss: M27's source onto a tap rail, joined to the tail array's left taps
tap p -28.0 33.0 -6.0 33.56
strip $xsl 33.3 [expr {34.9-0.2}]
v1 -6.5 33.28
track 33.28 -6.66 [expr {$txl-1.41+0.16}]
v1 [expr {$txl-1.41}] 33.28

# ==============================================================================
# Clamp inverter M30 (nfet_01v8) M29 (pfet_01v8, in a vdd well), W=0.42 L=1,
# input clamp, output clampb up to M28's gate
# ==============================================================================
set yi 30.5
set xn -12.0
set xp -6.0
dev xM30 nfet_01v8 $xn $yi {w 0.42 l 1 nf 1 topc 1 botc 0}
dev xM29 pfet_01v8 $xp $yi {w 0.42 l 1 nf 1 topc 1 botc 0}
r metal1 [expr {$xn-0.48}] [expr {$yi+0.37}] [expr {$xp+0.48}] [expr {$yi+0.645}]
strip [expr {$xn+0.645}] [expr {$yi-0.865}] [expr {$yi-0.1}]
strip [expr {$xp-0.645}] [expr {$yi-0.865}] [expr {$yi-0.1}]
hstrip [expr {$yi-0.75}] [expr {$xn+0.53}] [expr {$xp-0.53}]
v1 $xclb [expr {$yi-0.75}]
v2 $xclb [expr {$yi-0.75}]
vstrap $xclb [expr {$yi-1.0}] [expr {$yD+0.78}]
# vss: tap left of M30, up to the sink's tap rail
tap p [expr {$xn-1.9}] [expr {$yi-0.6}] [expr {$xn-1.3}] 33.56
hstrip $yi [expr {$xn-1.3}] [expr {$xn-0.645}]
# vdd: tap right of M29, over to M2's vdd rail
r nwell [expr {$xp-1.2}] [expr {$yi-1.0}] [expr {$xp+2.1}] [expr {$yi+1.1}]
tap n [expr {$xp+1.2}] [expr {$yi-0.6}] [expr {$xp+1.8}] [expr {$yi+0.6}]
hstrip $yi [expr {$xp+0.645}] -0.2

# ==============================================================================
# ports, in the schematic's order
# ==============================================================================
label_port in       metal3 [expr {$in_x-0.25}] 117.0 [expr {$in_x+0.25}] 118.0 1
label_port pre_hi   metal4 [expr {$xpre-0.2}] [expr {$ypre+0.3}] [expr {$xpre+0.2}] [expr {$ypre+0.8}] 2
label_port vref_pre metal3 [expr {$psx(vref_pre,l)-0.25}] 80.0 [expr {$psx(vref_pre,l)+0.25}] 81.0 3
label_port ik       metal2 [expr {$tsx(ik)-0.16}] 30.0 [expr {$tsx(ik)+0.16}] 31.0 4
label_port clamp    metal1 [expr {$xn+1.0}] [expr {$yi+0.4}] [expr {$xn+2.0}] [expr {$yi+0.6}] 5
label_port lp       metal3 [expr {$lp_x-0.25}] 120.0 [expr {$lp_x+0.25}] 121.0 6
label_port lpg      metal1 [expr {$x11-0.5}] [expr {$yb+$wm+0.25}] [expr {$x11+0.5}] [expr {$yb+$wm+0.4}] 7
label_port pz       metal3 [expr {$psx(pz,r)-0.25}] 100.0 [expr {$psx(pz,r)+0.25}] 101.0 8
label_port vdd      metal3 [expr {$psx(vdd,r)-0.25}] 100.0 [expr {$psx(vdd,r)+0.25}] 101.0 9
label_port vss      metal1 30.0 [expr {$pyt-0.45}] 31.0 [expr {$pyt-0.1}] 10
# d1r and pg named for the benches' probes
box [f [expr {$psx(d1r,r)-0.25}]]um 100.0um [f [expr {$psx(d1r,r)+0.25}]]um 101.0um
label d1r FreeSans 0.1um 0 0 0 c metal3
box [f [expr {$psx(pg,l)-0.25}]]um 90.0um [f [expr {$psx(pg,l)+0.25}]]um 91.0um
label pg FreeSans 0.1um 0 0 0 c metal3

save krum_fb
writeall force
quit -noprompt
