# ==============================================================================
# wakel_parts.tcl
# Devices, contacts and wiring drawn in um
# ==============================================================================

namespace eval parts {
    variable upper
}

# ------------------------------------------------------------------------------
# Lengths in um
# ------------------------------------------------------------------------------

# Parts are drawn in um and converted here, so that every vertex still falls
# on the 5 nm grid.
proc parts::u {um} {
    set count [expr {$um / $wakel::rule(grid)}]
    if {abs($count - round($count)) > 1e-6} { error "$um um is off the grid" }
    return [expr {int(round($count))}]
}

proc parts::um {units} { return [expr {$units * $wakel::rule(grid)}] }

proc parts::rect {layer x1 y1 x2 y2} {
    wakel::add $layer [u $x1] [u $y1] [u $x2] [u $y2]
}

# Rules of the upper metals in um: via2 as Magic draws it, with its border,
# and its met2 end overlap
array set parts::upper {
    via2        0.28
    via2_end    0.045
    met3_line   0.34
}

# Cells drawn in um have wider rails than the row cells, and their mcons sit
# deeper, because cells stacked on a shared rail each put their own mcons on
# it. Two mcons facing each other across the edge then keep the mcon spacing.
array set parts::upper {
    rail        0.30
    rail_cut    0.18
}

# rule values in um
proc parts::r {key} {
    variable upper
    if {[info exists upper($key)]} { return $upper($key) }
    return $wakel::rule($key)
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Centres along a strip of devices. items alternates contacts and gate
# lengths, for example {c 0.15 c 0.15 c}, from the first contact at start,
# each gate at the least distance from its contacts. Returns the contact
# centres and the gates as {centre length}.
proc parts::walk {start items} {
    if {[lindex $items 0] ne "c" || [lindex $items end] ne "c"} {
        error "a device row starts and ends with a contact"
    }
    set step [expr {[r licon] / 2 + [r licon_gate]}]
    set at $start
    set contacts {}
    set gates {}
    foreach item $items {
        if {$item eq "c"} {
            lappend contacts $at
        } else {
            set at [expr {$at + $step + $item / 2}]
            lappend gates [list $at $item]
            set at [expr {$at + $item / 2 + $step}]
        }
    }
    return [list $contacts $gates]
}

# diffusion, device and contact types of an n, p or high-threshold p strip
proc parts::kinds {kind} {
    switch $kind {
        n    { return {ndiff nmos ndc} }
        p    { return {pdiff pmos pdc} }
        phvt { return {pdiff pmoshvt pdc} }
    }
    error "a strip is of kind n, p or phvt, not '$kind'"
}

# Diffusion, device regions and contact cuts of one horizontal strip, from
# its lower edge y and width w. The caller gives the contact x positions and
# the gates as {x length}, and draws their poly and li. cuts stacks that many
# cuts in each contact, centred across the strip. Returns the cuts' y.
proc parts::strip {kind y w contacts gates {cuts 1}} {
    lassign [kinds $kind] diff device cut
    set end [expr {[r licon] / 2 + [r diff_licon]}]
    rect $diff [expr {[lindex $contacts 0] - $end}] $y [expr {[lindex $contacts end] + $end}] [expr {$y + $w}]
    foreach gate $gates {
        lassign $gate x length
        rect $device [expr {$x - $length / 2}] $y [expr {$x + $length / 2}] [expr {$y + $w}]
    }
    set rows [cut_rows [expr {$y + $w / 2}] $cuts]
    foreach x $contacts {
        foreach yc $rows { wakel::cut $cut [u $x] [u $yc] }
    }
    return $rows
}

# y of count cuts centred on yc, at the least cut pitch. A centre half a
# grid step off is moved up onto the grid.
proc parts::cut_rows {yc count} {
    set pitch [expr {[r licon] + [r licon_space]}]
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$yc + ($k - ($count - 1) / 2.0) * $pitch}]
        lappend rows [um [expr {int(ceil([um_units $y] - 1e-6))}]]
    }
    return $rows
}

proc parts::um_units {um} { return [expr {$um / $wakel::rule(grid)}] }

# A strip with each gate's poly across it and li on each contact
proc parts::fets_at {kind y w contacts gates} {
    strip $kind $y $w $contacts $gates
    set endcap [r poly_endcap]
    foreach gate $gates {
        lassign $gate x length
        set half [expr {$length / 2}]
        rect poly [expr {$x - $half}] [expr {$y - $endcap}] [expr {$x + $half}] [expr {$y + $w + $endcap}]
    }
    set yc [expr {$y + $w / 2}]
    foreach x $contacts {
        wakel::contact_li [u $x] [u $yc]
    }
}

# A row of devices on one horizontal diffusion strip, from the first contact
# at x, placed at the least pitch. Returns the contact and gate x positions.
proc parts::fets {kind x y w items} {
    lassign [walk $x $items] contacts gates
    fets_at $kind $y $w $contacts $gates
    return [list $contacts [lmap gate $gates {lindex $gate 0}]]
}

# The vertical counterpart: items run up from y, the strip spans x1 to x2,
# and the caller draws the horizontal gates' poly. Contact li runs along x,
# so that contacts above and below a gate keep the li spacing. Returns the
# contact and gate y positions and the strip's top.
proc parts::fets_up {kind x1 x2 y items} {
    set licon [r licon]
    lassign [walk [expr {$y + [r diff_licon_end] + $licon / 2}] $items] contacts gates
    lassign [kinds $kind] diff device cut
    set top [expr {[lindex $contacts end] + $licon / 2 + [r diff_licon_end]}]
    rect $diff $x1 $y $x2 $top
    set xc [expr {($x1 + $x2) / 2}]
    foreach gate $gates {
        lassign $gate yg length
        set half [expr {$length / 2}]
        rect $device $x1 [expr {$yg - $half}] $x2 [expr {$yg + $half}]
    }
    foreach yc $contacts {
        wakel::cut $cut [u $xc] [u $yc]
        wakel::contact_li [u $xc] [u $yc] x
    }
    return [list $contacts [lmap gate $gates {lindex $gate 0}] $top]
}

# A poly contact with its pad, li and mcon, centred on (x, y). Its li runs
# along x or along y, away from the li beside it, and its pad takes the
# longer poly overlap along pad.
proc parts::gate_contact {x y {mcon 1} {long x} {pad y}} {
    set h [expr {[r licon] / 2}]
    wakel::cut pc [u $x] [u $y]
    set side [expr {$h + [r poly_licon]}]
    set end [expr {$h + [r poly_licon_end]}]
    if {$pad eq "x"} { lassign [list $end $side] side end }
    rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    wakel::contact_li [u $x] [u $y] $long
    if {$mcon} { via_m1 $x $y $long }
}

# A well or substrate tap from x1 to x2, centred on y, tied in li to an mcon
# on the rail at rail_y. The li stops on the mcon, so that none reaches past
# the cell edge into the neighbour that shares the rail.
proc parts::tap {kind x1 x2 y rail_y} {
    set h [expr {[r licon] / 2}]
    set tall [expr {$h + [r tap_licon_end]}]
    set implant [expr {$kind eq "n" ? "nsd" : "psd"}]
    set cut [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect $implant $x1 [expr {$y - $tall}] $x2 [expr {$y + $tall}]
    set x [expr {($x1 + $x2) / 2}]
    wakel::cut $cut [u $x] [u $y]
    set low [expr {min($y - $h - [r li_licon_end], $rail_y - $h)}]
    set high [expr {max($y + $h + [r li_licon_end], $rail_y + $h)}]
    rect li [expr {$x - $h}] $low [expr {$x + $h}] $high
    via_m1 $x $rail_y
}

# ------------------------------------------------------------------------------
# Vias and lines
# ------------------------------------------------------------------------------

# mcon with its met1 landing, long in x or y
proc parts::via_m1 {x y {long x}} {
    set h [expr {[r licon] / 2}]
    wakel::cut mcon [u $x] [u $y]
    set side [expr {$h + [r met1_mcon]}]
    set end [expr {$h + [r met1_mcon_end]}]
    if {$long eq "x"} {
        rect m1 [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    } else {
        rect m1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    }
}

# via1 with its met1 and met2 landings
proc parts::via_m2 {x y} {
    set v [expr {[r via1] / 2}]
    set e [expr {$v + [r via1_end]}]
    wakel::cut via1 [u $x] [u $y]
    rect m1 [expr {$x - $v}] [expr {$y - $e}] [expr {$x + $v}] [expr {$y + $e}]
    rect m2 [expr {$x - $v}] [expr {$y - $e}] [expr {$x + $v}] [expr {$y + $e}]
}

# via2 with its met2 landing and a met3 line across the cell
proc parts::via_m3 {x y width} {
    set v [expr {[r via2] / 2}]
    rect via2 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    rect m2 [expr {$x - $v}] [expr {$y - $v - [r via2_end]}] [expr {$x + $v}] [expr {$y + $v + [r via2_end]}]
    set h [expr {[r met3_line] / 2}]
    rect m3 0 [expr {$y - $h}] $width [expr {$y + $h}]
}

# met1 from a contact's mcon across to a via1 on the met2 line at x_line
proc parts::jog {x_contact x_line y} {
    set h [expr {[r licon] / 2}]
    set v [expr {[r via1] / 2}]
    set e [expr {$v + [r via1_end]}]
    set reach [expr {$h + [r met1_mcon_end]}]
    rect m1 [expr {min($x_line - $v, $x_contact - $reach)}] [expr {$y - $e}] \
            [expr {max($x_line + $v, $x_contact + $reach)}] [expr {$y + $e}]
    via_m2 $x_line $y
}

# A met2 line running the cell's height, as the bit lines and data lines do
proc parts::line_m2 {x height} {
    set v [expr {[r via1] / 2}]
    rect m2 [expr {$x - $v}] 0 [expr {$x + $v}] $height
}

# via1 and via2 stacked on (x, y), with met1 and met2 pads long in x. The
# met1 pad keeps the via's end overlap where the via reaches past a rail.
# Unlike the other parts it takes internal units and paints at once, for
# cells that place subcells and so draw after their commit.
proc parts::via_stack {x y} {
    set v1 [wakel::half $wakel::unit(via1)]
    set v2 [wakel::half [u [r via2]]]
    set end [expr {$v1 + $wakel::unit(via1_end)}]
    set pad [expr {$v2 + [u [r via2_end]]}]
    wakel::paint_rect m1 [expr {$x - $end}] [expr {$y - $v1}] [expr {$x + $end}] [expr {$y + $v1}]
    wakel::paint_rect m2 [expr {$x - $pad}] [expr {$y - $v2}] [expr {$x + $pad}] [expr {$y + $v2}]
    wakel::paint_rect via1 [expr {$x - $v1}] [expr {$y - $v1}] [expr {$x + $v1}] [expr {$y + $v1}]
    wakel::paint_rect via2 [expr {$x - $v2}] [expr {$y - $v2}] [expr {$x + $v2}] [expr {$y + $v2}]
}

# ------------------------------------------------------------------------------
# Ports and frame
# ------------------------------------------------------------------------------

proc parts::port {name layer x y order {use signal} {direction inout}} {
    wakel::pin $name $layer [u $x] [u $y] $order $use $direction
}

# a net name that is not a port
proc parts::net_label {name layer x y} {
    set h [expr {[u [r licon]] / 2}]
    box values [expr {[u $x] - $h}] [expr {[u $y] - $h}] [expr {[u $x] + $h}] [expr {[u $y] + $h}]
    label $name c $layer
}

proc parts::frame {width height} {
    property FIXED_BBOX "0 0 [u $width] [u $height]"
    property LEFclass BLOCK
}
