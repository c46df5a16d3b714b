# ------------------------------------------------------------------------------
# procs.tcl: drawing helpers shared by the cell scripts
# ------------------------------------------------------------------------------
# Coordinates are um. Sourced by layout/CELL.tcl after it loads its cell.

proc f {v} { format %.3f $v }
proc r {layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
# a device of the kit with its diffusion centred at (x, y). With gate contacts
# on one side only the generator shifts the diffusion off the cell's origin
# (0.155 um nfet, 0.18 um pfet, away from the contacts): undo that here.
proc dev {name type x y pars {orient ""}} {
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$pars guard 0]
    set d 0.0
    if {[dict exists $pars topc]} {
        set s [expr {[string match nfet* $type] ? 0.155 : 0.18}]
        if {[dict get $pars topc] && ![dict get $pars botc]} { set d [expr {-$s}] }
        if {![dict get $pars topc] && [dict get $pars botc]} { set d $s }
    }
    # origin so that the child point (0, d) lands on (x, y); "90" is clockwise
    if {$orient eq "90"} { set ox [expr {$x-$d}]; set oy $y } else { set ox $x; set oy [expr {$y-$d}] }
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $c child 0 0 parent [f $ox]um [f $oy]um
    } else {
        getcell $c $orient child 0 0 parent [f $ox]um [f $oy]um
    }
    identify $name
}
# vias, centred at (x, y)
proc v1 {x y} {
    r metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
    r metal2 [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    r via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc v3 {x y} {
    r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    r metal4 [expr {$x-0.2}]  [expr {$y-0.2}]  [expr {$x+0.2}]  [expr {$y+0.2}]
    r via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# tap strip: diffusion, contacts, li and metal1 over the same box
proc tap {kind x1 y1 x2 y2} {
    if {$kind eq "p"} { set d psubdiff; set c psc } else { set d nsubdiff; set c nsc }
    r $d $x1 $y1 $x2 $y2
    r locali $x1 $y1 $x2 $y2
    r $c [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    r mcon [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
    r metal1 $x1 $y1 $x2 $y2
}
# metal1 strip of a device extended: x centre, from y1 to y2 (0.23 wide)
proc strip {x y1 y2} { r metal1 [expr {$x-0.115}] $y1 [expr {$x+0.115}] $y2 }
proc hstrip {y x1 x2} { r metal1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}] }
proc label_port {name layer x1 y1 x2 y2 n} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $n
}
# vertical metal3 strap, horizontal metal2 track (vias' widths)
proc vstrap {x y1 y2} { r metal3 [expr {$x-0.25}] $y1 [expr {$x+0.25}] $y2 }
proc track {y x1 x2} { r metal2 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}] }
