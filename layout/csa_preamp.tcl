# ------------------------------------------------------------------------------
# csa_preamp.tcl: layout of the preamplifier, by coordinates
# ------------------------------------------------------------------------------
# Run from build/layout/ (make layout). Units are um; the origin is at the
# lower left (C1 and the n-well reach x = -0.33). Floorplan, bottom to top:
#   y  0.0- 0.9   vss rail (metal1 on a substrate tap strip), from x = 15.2
#   y  1.3- 8.4   NMOS row: C1 (x < 13.6, up to y 14.3), M2 M3, M7, and M6 in
#                 its deep n-well (to y 11.0, 4.5 um clear of every n-well)
#   y  8.9-15.0   PMOS row: M1 beside C1's top plate, M5, M4, M15 in its own
#                 n-well on pbf
#   y 15.6-16.6   vdd rail (metal1 on an n-well tap strip), from x = 20.7
#   y 17.0-37.7   M17a-c (the pbf capacitors) and the pbf bus on top
# in is Cf's top plate (metal4), one via stack and M1's gate bar, with no
# other net beside it. metal1: device straps, rails, gate bars; metal2: fold,
# pre_hi (bus at y 8.55), pc, pre, pbf and vdd drops; metal3/4: Cf only.

load csa_preamp -force
select top cell

source [file join [file dirname [info script]] common procs.tcl]

# ---- devices (generator w is one finger's width) -----------------------------
set c17 {10.94 32.56 54.18}
dev xc1  cap_mim_m3_1   6.6   7.8  {w 12 l 12.5 ccov 20} h
dev xm1  pfet_01v8_lvt 20.5  12.0  {w 10 l 1 nf 4 topc 0 botc 1} 90
dev xm2  nfet_01v8     18.0   3.4  {w 4 l 4 nf 1 topc 1 botc 0}
dev xm3  nfet_01v8     22.0   5.4  {w 5 l 0.5 nf 2 topc 1 botc 0}
dev xm5  pfet_01v8_lvt 27.4  12.0  {w 5 l 0.5 nf 2 topc 0 botc 1}
dev xm4  pfet_01v8_lvt 34.6  12.0  {w 4 l 2 nf 5 topc 0 botc 1}
dev xm15 pfet_01v8_lvt 46.5  11.8  {w 1 l 6 nf 1 topc 1 botc 0}
dev xm7  nfet_01v8     48.5   4.3  {w 6 l 2 nf 4 topc 1 botc 0}
dev xm6  nfet_01v8_lvt 58.4   6.4  {w 5 l 0.5 nf 4 topc 1 botc 0}
foreach c $c17 n {xm17a xm17b xm17c} {
    dev $n pfet_01v8_lvt $c 27.0 {w 20 l 20 nf 1 topc 1 botc 0}
}

# ---- wells and taps -----------------------------------------------------------
# vdd n-well: PMOS row (A) and the vdd rail with M17a-c (B)
r nwell 15.0 8.9 41.4 15.2
r nwell -0.3 15.1 65.42 38.0
tap n 21.3 15.7 65.0 16.5
r metal1 20.7 15.6 65.1 16.6
# substrate tap and vss rail
tap p 15.3 0.15 65.0 0.75
r metal1 15.2 0.0 65.1 0.9
# M15's own n-well on pbf, tapped below the device
r nwell 42.7 8.95 50.3 13.3
tap n 43.0 9.3 45.0 9.9
# M6: deep n-well, n-well ring on vdd, isolated p-well on pre
set cx 58.4; set cy 6.4
r dnwell [expr {$cx-3.45}] [expr {$cy-4.7}] [expr {$cx+3.45}] [expr {$cy+4.15}]
r nwell  [expr {$cx-3.9}]  [expr {$cy-5.15}] [expr {$cx+3.9}]  [expr {$cy+4.6}]
r pwell  [expr {$cx-2.4}]  [expr {$cy-3.65}] [expr {$cx+2.4}]  [expr {$cy+3.1}]
tap n [expr {$cx-3.4}] [expr {$cy-4.75}] [expr {$cx+3.4}] [expr {$cy-4.15}]
tap p [expr {$cx-2.1}] [expr {$cy-3.45}] [expr {$cx+2.1}] [expr {$cy-2.85}]

# ---- in: Cf's top plate (metal4) to M1's gate bar, one via stack ----------------
set yin 12.0
r metal4 8.0 [expr {$yin-0.25}] 15.2 [expr {$yin+0.25}]
v3 15.0 $yin
v2 15.0 $yin
v1 15.0 $yin
r metal1 14.84 [expr {$yin-2.415}] 15.295 [expr {$yin+2.415}]

# ---- M1: sources (strips at y 9.42, 12.0, 14.58) to vdd, drains to fold ----------
foreach y {9.42 12.0 14.58} { hstrip $y 25.4 25.85 }
r metal1 25.7 9.305 26.0 16.6
# fold: M1 drains, M2 drain, M3 sources
foreach y {10.71 13.29} { v1 20.6 $y }
r metal2 20.44 2.2 20.76 13.45
v1 20.6 2.35
r metal1 20.03 2.2 22.905 2.5
strip 21.21 2.2 2.9
strip 22.79 2.2 2.9

# ---- vss: M2 and M7 sources down to the rail -----------------------------------
strip 15.855 0.5 1.4
foreach x {43.92 48.5 53.08} { strip $x 0.5 1.3 }

# ---- gate bars ---------------------------------------------------------------
r metal1 16.02 5.56 19.98 5.85        ;# M2 nsink
r metal1 21.375 8.06 22.625 8.35      ;# M3 ncas
r metal1 26.775 9.0 28.025 9.295      ;# M5 pcas
r metal1 29.04 9.565 43.2 9.795       ;# M4 pbf, on to M15's tap
r metal1 43.52 12.505 49.48 12.8      ;# M15 pbgate
r metal1 44.085 7.46 52.915 7.75     ;# M7 nb
r metal1 [expr {$cx-1.415}] 9.06 [expr {$cx+1.415}] 9.35   ;# M6 pre_hi

# ---- pre_hi: M3 and M5 drains, M6 gate (metal2 bus at y 8.55) --------------------
v1 22.0 7.0
r metal2 21.84 6.84 22.16 8.7
v1 27.4 10.5
r metal2 27.24 8.4 27.56 10.66
r metal2 21.84 8.4 57.46 8.7
v1 57.3 9.2
r metal2 57.14 8.4 57.46 9.36

# ---- pc: M5 sources, M4 drains (metal2 at y 13.5) ---------------------------------
foreach x {26.61 28.19 28.875 33.455 38.035} { v1 $x 13.5 }
r metal2 26.45 13.34 38.195 13.66
# M4 sources up to the rail
foreach x {31.165 35.745 40.325} { strip $x 13.9 15.7 }

# ---- pbf: M4 gate, M15 drain and well, M17 gates ------------------------------
strip 43.355 9.3 11.4
v1 41.6 9.68
r metal2 41.44 9.52 41.76 37.61
v1 41.6 37.45
r metal1 0.9 37.205 64.2 37.7
# M17: strips down to the vdd rail; M17a's left strip joined in metal2
foreach c $c17 {
    foreach s {-10.145 10.145} {
        set xs [expr {$c+$s}]
        if {$xs > 20} { strip $xs 16.5 17.1 }
    }
}
v1 0.795 35.5
v1 21.085 35.5
r metal2 0.635 35.34 21.245 35.66
# n-taps beside the M17 diffusions (latch-up: p-diffusion within 15 um of a
# tap), joined in li to the source/drain strips
foreach x1 {-0.12 21.5 43.12 64.74} {
    r nsubdiff $x1 17.0 [expr {$x1+0.5}] 37.0
    r nsc [expr {$x1+0.165}] 17.12 [expr {$x1+0.335}] 36.88
}
foreach {x1 x2} {-0.12 0.88 21.0 22.5 42.62 44.12 64.24 65.24} { r locali $x1 17.0 $x2 37.0 }

# ---- M6: drains and ring tap to vdd; sources and p-well tap to pre ------------
foreach x {56.82 58.4 59.98} { strip $x [expr {$cy-2.9}] [expr {$cy-2.4}] }
foreach x {57.61 59.19} { v1 $x $cy }
r metal2 57.45 [expr {$cy-0.16}] 59.35 [expr {$cy+0.16}]
v1 59.19 [expr {$cy-4.45}]
r metal2 59.03 [expr {$cy-4.61}] 59.35 16.1
v1 59.19 16.1
# pre: M7 drains to M6's p-well tap
foreach x {46.21 50.79} { v1 $x 4.3 }
r metal2 46.05 4.14 56.76 4.46
v1 56.6 [expr {$cy-3.1}]
r metal2 56.44 [expr {$cy-3.26}] 56.76 4.46

# ---- Cf's bottom plate: cf tab at the bottom edge --------------------------------
r metal3 2.0 0.0 4.0 1.6

# ---- ports, in the schematic's order -------------------------------------------
label_port in     metal4 14.0 11.8 14.6 12.2 1
label_port pre    metal2 54.0 4.14 55.0 4.46 2
label_port pre_hi metal2 30.0 8.4 31.0 8.7 3
label_port cf     metal3 2.2 0.1 3.8 0.8 4
label_port vdd    metal1 61.0 15.7 62.5 16.5 5
label_port vss    metal1 61.0 0.1 62.5 0.8 6
label_port nb     metal1 47.0 7.5 48.0 7.7 7
label_port nsink  metal1 17.0 5.6 18.0 5.8 8
strip 49.645 11.3 12.3
label_port pb     metal1 49.53 11.4 49.76 12.2 9
label_port pbgate metal1 45.0 12.55 46.0 12.75 10
label_port ncas   metal1 21.6 8.1 22.4 8.3 11
label_port pcas   metal1 27.0 9.05 27.8 9.25 12

save csa_preamp
writeall force
quit -noprompt
