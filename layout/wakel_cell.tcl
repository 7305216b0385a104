# ==============================================================================
# wakel_cell.tcl
# Bitcell primitives, tap strip and their floor plan
# ==============================================================================

namespace eval wakel {
    variable size
    variable at
    variable pull_up
}

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------

# Widths and lengths in um. WAKEL_PD_W and the like override them from the
# environment, and WAKEL_PULL_UP picks the pull-up device.
array set wakel::size {
    pd_w  0.64
    pd_l  0.15
    pu_w  0.42
    pu_l  0.23
    ax_w  0.42
    ax_l  0.15
}

# Magic device type of each pull-up flavour
array set wakel::pull_up_types {
    standard  pmos
    hvt       pmoshvt
}
set wakel::pull_up standard

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

proc wakel::load_units {} {
    variable size
    variable unit
    foreach key [array names size] {
        set name WAKEL_[string toupper $key]
        if {[info exists ::env($name)]} { set size($key) $::env($name) }
    }
    variable pull_up
    variable pull_up_types
    if {[info exists ::env(WAKEL_PULL_UP)]} { set pull_up $::env(WAKEL_PULL_UP) }
    if {![info exists pull_up_types($pull_up)]} {
        error "WAKEL_PULL_UP is '$pull_up', not one of: [lsort [array names pull_up_types]]"
    }
    foreach {key value} [array get size] {
        set unit($key) [units $key $value]
    }
    load_rules
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

proc wakel::plan {} {
    variable unit
    variable at
    array unset at
    foreach key [array names unit] { set $key $unit($key) }
    foreach key {pd_w pu_w ax_w} {
        if {[set $key] < $gate_width} { error "$key is under the least gate width" }
    }
    foreach key {pd_l pu_l ax_l} {
        if {[set $key] < $gate_length} { error "$key is under the least gate length" }
    }

    # row bands, bottom up
    set nd_h [max $pd_w $ax_w]
    set at(bl_drop) [expr {$diff_licon_end + [half $licon]}]
    set at(via_half) [expr {[half $via1] + $via1_end}]
    set N1 [max [expr {$poly_endcap + [half $poly_space] + $nd_h}] \
                [expr {$rail + $met1_space + $at(via_half) + $at(bl_drop)}]]
    set L1b [expr {$N1 + $pcon_ndiff}]
    set L1t [expr {$L1b + $licon}]
    set P0 [max [expr {$L1t + $pcon_pdiff}] [expr {$N1 + $nwell_ndiff + $nwell_pdiff}]]
    set P1 [expr {$P0 + $pu_w}]
    set L3b [expr {$P1 + $pcon_pdiff}]
    set L3t [expr {$L3b + $licon}]
    set H [max [expr {$L3t + $poly_licon + [half $poly_space]}] \
               [expr {$P1 + $poly_endcap + [half $poly_space]}]]
    foreach key {N1 L1b L1t P0 P1 L3b L3t H} { set at($key) [set $key] }
    set at(nwell) [expr {$N1 + $nwell_ndiff}]
    set at(wl_bottom) [expr {$L1b - $met1_mcon}]
    set at(wl_top) [expr {$L1t + $met1_mcon}]

    # bit-line contact to access gate, centre to centre
    set at(cg_a) [expr {[half $licon] + $licon_gate + [half $ax_l]}]

    # Access gate edge to pull-down gate edge. Where the two widths differ, the
    # diffusion steps between them: the step keeps poly_diff from the narrower
    # gate's end cap and diff_overhang from the wider gate.
    set gap [expr {2 * $licon_gate + $licon}]
    if {$ax_w != $pd_w} {
        set gap [max $gap [expr {$poly_diff + $diff_overhang}]]
    }
    set lmax [max $pd_l $pu_l]
    set at(q_off) [max [expr {[half $ax_l] + $gap + [half $pd_l] - $at(cg_a)}] \
                       [expr {[half $licon] + $licon_gate + [half $lmax]}]]

    # pull-down gate to pull-down gate: room for the VGND and VPWR contacts, for
    # the gate-2 contact between gate 1 and the QB strap, and for the gate-1
    # contact beside gate 2's end cap
    set at(c2_off) [expr {$licon + $li_space}]
    set c2_min [expr {[half $lmax] + $poly_space + [half $licon] + $poly_licon}]
    set at(gate_pitch) [max \
        [expr {$lmax + 2 * $licon_gate + $licon}] \
        [expr {$c2_min + $at(c2_off) - $at(q_off)}] \
        [expr {[half $licon] + $poly_licon_end + $poly_space + [half $pu_l]}]]

    # cell ends: half a diffusion spacing beyond the end contact's diffusion
    set at(end) [expr {[half $diff_space] + $diff_licon + [half $licon]}]
    set at(wl_off) [expr {$licon + $li_space}]
    set npc_end [expr {[half $npc_space] + $npc_licon + [half $licon]}]
    set pad_end [expr {[half $poly_space] + [half $licon] + $poly_licon}]
    set wl_x [expr {$at(end) + 2 * $at(cg_a) - $at(wl_off)}]
    if {$wl_x < $npc_end || $wl_x < $pad_end} {
        error "the word-line contact lies too near the cell edge"
    }

    # Only n-diffusion comes nearer a cell end than this, and its nsdm is
    # carried to the end.
    set at(implant_end) [expr {[half $implant_space] + $implant_diff}]

    # Tap strip: two met2 straps, one widened to a via landing beside the
    # other, and no narrower than an n-well may be on its own. The ties sit
    # between the rails and the neighbours' word line, the n-tap clear of the
    # neighbours' nsdm.
    set at(tap_width) [max [expr {$met2_space + $via1 + $met2_space + $met2_width}] $nwell_width]
    set at(tap_tall) [expr {[half $licon] + $tap_licon_end}]
    set reach [expr {$at(tap_tall) + $implant_diff}]
    set across [half $implant_space]
    set clear [expr {int(ceil(sqrt($implant_space ** 2 - $across ** 2)))}]
    set at(tap_low) [max [expr {$rail + $met1_space + $at(via_half)}] \
                         [expr {[half $implant_space] + $reach}]]
    set at(tap_high) [min [expr {$at(wl_bottom) - $met1_space - $at(via_half)}] \
                          [expr {$at(nwell) - $ptap_nwell - $at(tap_tall)}]]
    set at(tap_upper_low) [max [expr {$at(wl_top) + $met1_space + $at(via_half)}] \
                               [expr {$at(nwell) + $nwell_ntap + $at(tap_tall)}] \
                               [expr {$N1 + $implant_diff + $clear + $reach}]]
    set at(tap_upper_high) [min [expr {$H - $rail - $met1_space - $at(via_half)}] \
                                [expr {$H - [half $implant_space] - $reach}]]
    if {$at(tap_low) > $at(tap_high) || $at(tap_upper_low) > $at(tap_upper_high)} {
        error "the row is too low for the tap strip's ties"
    }
}

proc wakel::site_width {minimum} {
    variable unit
    set step $unit(site_width)
    return [expr {(($minimum + $step - 1) / $step) * $step}]
}

proc wakel::row_height {} {
    variable at
    return $at(H)
}

# ------------------------------------------------------------------------------
# Row frame
# ------------------------------------------------------------------------------

# Rails and wells. The n-diffusion ends half a diffusion spacing from the cell
# edges, nearer than half an nsdm spacing, so nsdm covers the whole n-diffusion
# band and merges with the neighbours'.
proc wakel::frame {width {nband 1}} {
    variable unit
    variable at
    set H $at(H)
    add m1 0 0 $width $unit(rail)
    add m1 0 [expr {$H - $unit(rail)}] $width $H
    add nwell 0 $at(nwell) $width $H
    add pwell 0 0 $width $at(nwell)
    if {$nband} {
        hint NSDM 0 0 $width [expr {$at(N1) + $unit(implant_diff)}]
    }
    property FIXED_BBOX "0 0 $width $H"
    property LEFclass CORE
    property LEFsite wakel_site
    property LEFsymmetry "X Y"
}

proc wakel::frame_ports {width order} {
    variable unit
    variable at
    set x [mid 0 $width]
    set rail [half $unit(rail)]
    set mark $unit(licon)
    pin VGND  m1     $x  $rail                       $order  ground  inout
    pin VNB   pwell  $x  [expr {2 * $rail + $mark}]  $order  ground  inout
    pin VPB   nwell  $x  [expr {$at(nwell) + $mark}] $order  power   inout
    pin VPWR  m1     $x  [expr {$at(H) - $rail}]     $order  power   inout
}

proc wakel::word_line {width} {
    variable at
    add m1 0 $at(wl_bottom) $width $at(wl_top)
}

# ------------------------------------------------------------------------------
# Primitives
# ------------------------------------------------------------------------------

# One access device. xend is the bit-line contact, dir is +1 when the device
# lies to the right of it. Shared: the pair supplies the Q contact.
proc wakel::access {xend dir shared} {
    variable unit
    variable at
    foreach key {ax_w ax_l pd_w licon li_licon_end poly_licon poly_licon_end
                 poly_endcap diff_licon diff_overhang} {
        set $key $unit($key)
    }
    set N1 $at(N1)
    set xa [expr {$xend + $dir * $at(cg_a)}]
    set xq [expr {$xa + $dir * $at(cg_a)}]
    set land [expr {[half $licon] + $diff_licon}]
    set gate [half $ax_l]

    # diffusion, BL end to Q contact, and on to the step when the access device
    # is the wider one
    set reach [expr {$xq + $dir * $land}]
    if {$shared && $ax_w > $pd_w} {
        set reach [expr {$xa + $dir * ($gate + $diff_overhang)}]
    }
    add ndiff [expr {$xend - $dir * $land}] [expr {$N1 - $ax_w}] $reach $N1

    # gate, up to the word-line contact in the gap
    add poly [expr {$xa - $gate}] [expr {$N1 - $ax_w - $poly_endcap}] \
             [expr {$xa + $gate}] [expr {$at(L1t) + $poly_licon_end}]
    add nmos [expr {$xa - $gate}] [expr {$N1 - $ax_w}] [expr {$xa + $gate}] $N1
    set xw [expr {$xq - $dir * $at(wl_off)}]
    set yw [mid $at(L1b) $at(L1t)]
    cut pc $xw $yw
    set pad [expr {[half $licon] + $poly_licon}]
    add poly [expr {$xw - $pad}] [expr {$at(L1b) - $poly_licon_end}] \
             [expr {$xw + $pad}] [expr {$at(L1t) + $poly_licon_end}]
    add li [expr {$xw - [half $licon]}] [expr {$at(L1b) - $li_licon_end}] \
           [expr {$xw + [half $licon]}] [expr {$at(L1t) + $li_licon_end}]
    cut mcon $xw $yw

    # Bit-line contact, stacked up to the met2 bit line. Its li runs along x
    # because the word-line contact sits just above.
    set yb [expr {$N1 - $at(bl_drop)}]
    cut ndc $xend $yb
    contact_li $xend $yb x
    cut mcon $xend $yb
    set v [half $unit(via1)]
    add m1 [expr {$xend - $v}] [expr {$yb - $at(via_half)}] \
           [expr {$xend + $v}] [expr {$yb + $at(via_half)}]
    cut via1 $xend $yb
    add m2 [expr {$xend - $v}] 0 [expr {$xend + $v}] $at(H)

    if {!$shared} {
        cut ndc $xq $yb
        contact_li $xq $yb
    }
    return [list $xa $xq $yb]
}

# The cross-coupled pair. Q is strapped in li to gate 2 through a contact in
# the gap between the diffusions; QB reaches gate 1 through a contact above
# the p-diffusion, so the two straps never cross. land is the height of the
# contact landings on the n-diffusion.
proc wakel::pair {xq g1 g2 xqb land} {
    variable unit
    variable at
    foreach key {pd_w pd_l pu_l licon li_licon_end poly_licon poly_licon_end
                 poly_endcap diff_licon diff_licon_end diff_overhang npc_licon
                 met1_mcon} {
        set $key $unit($key)
    }
    set N1 $at(N1)
    set P0 $at(P0)
    set P1 $at(P1)
    set H $at(H)
    set h [half $licon]
    set end [expr {$h + $diff_licon}]
    set pfet $wakel::pull_up_types($wakel::pull_up)
    set xv [expr {($g1 + $g2) / 2}]

    # n-diffusion: contact landings, and the full pull-down width around the
    # gates
    add ndiff [expr {$xq - $end}] [expr {$N1 - $land}] [expr {$xqb + $end}] $N1
    set reach [expr {[half $pd_l] + $diff_overhang}]
    add ndiff [max [expr {$xq - $end}] [expr {$g1 - $reach}]] [expr {$N1 - $pd_w}] \
              [min [expr {$xqb + $end}] [expr {$g2 + $reach}]] $N1
    add pdiff [expr {$xq - $end}] $P0 [expr {$xqb + $end}] $P1

    # gates: pull-down width below the gate-2 contact, pull-up width above
    set split [expr {$at(L1t) + $poly_licon_end}]
    foreach g [list $g1 $g2] top [list [expr {$at(L3t) + $poly_licon}] [expr {$P1 + $poly_endcap}]] {
        add poly [expr {$g - [half $pd_l]}] [expr {$N1 - $pd_w - $poly_endcap}] \
                 [expr {$g + [half $pd_l]}] $split
        add poly [expr {$g - [half $pu_l]}] $split [expr {$g + [half $pu_l]}] $top
        add nmos [expr {$g - [half $pd_l]}] [expr {$N1 - $pd_w}] [expr {$g + [half $pd_l]}] $N1
        add $pfet [expr {$g - [half $pu_l]}] $P0 [expr {$g + [half $pu_l]}] $P1
    }

    # diffusion contacts
    set yn [expr {$N1 - $at(bl_drop)}]
    set yp [expr {$P1 - $diff_licon_end - $h}]
    set yg [expr {$N1 - $pd_w + $diff_licon_end + $h}]
    foreach x [list $xq $xqb] {
        cut ndc $x $yn
        cut pdc $x $yp
    }
    cut ndc $xv $yg
    cut pdc $xv $yp

    # VGND and VPWR: stacked contacts and met1 stubs to the rails
    foreach y [list $yg $yp] {
        contact_li $xv $y
        cut mcon $xv $y
    }
    set stub [expr {$h + $met1_mcon}]
    add m1 [expr {$xv - $stub}] 0 [expr {$xv + $stub}] \
           [expr {$yg + $h + $unit(met1_mcon_end)}]
    add m1 [expr {$xv - $stub}] [expr {$yp - $h - $unit(met1_mcon_end)}] \
           [expr {$xv + $stub}] $H

    # Q strap: both Q contacts, then across the gap to gate 2
    set l1 $at(L1b)
    set l2 $at(L1t)
    set c2 [expr {$xqb - $at(c2_off)}]
    set yc2 [mid $l1 $l2]
    set qlow [expr {$yn - $h - $li_licon_end}]
    set qhigh [expr {$yp + $h + $li_licon_end}]
    add li [expr {$xq - $h}] $qlow [expr {$xq + $h}] $qhigh
    add li [expr {$xq - $h}] $l1 [expr {$c2 + $h}] $l2
    add li [expr {$c2 - $h}] [expr {$l1 - $li_licon_end}] [expr {$c2 + $h}] [expr {$l2 + $li_licon_end}]
    cut pc $c2 $yc2
    set pad [expr {$h + $poly_licon}]
    add poly [expr {$c2 - $pad}] [expr {$l1 - $poly_licon_end}] \
             [expr {$c2 + $pad}] [expr {$l2 + $poly_licon_end}]

    # QB strap: both QB contacts, then above the p-diffusion to gate 1
    set l3 $at(L3b)
    set l4 $at(L3t)
    add li [expr {$xqb - $h}] $qlow [expr {$xqb + $h}] $l4
    add li [expr {$g1 - $h - $li_licon_end}] $l3 [expr {$xqb + $h}] $l4
    cut pc $g1 [mid $l3 $l4]
    set wide [expr {$h + $poly_licon_end}]
    add poly [expr {$g1 - $wide}] [expr {$l3 - $poly_licon}] \
             [expr {$g1 + $wide}] [expr {$l4 + $poly_licon}]

    # The gate-1 contact sits less than half an npc spacing below the row
    # edge. Its npc is carried to the edge, where it merges with the mirrored
    # row's.
    set npc [expr {$h + $npc_licon}]
    hint NPC [expr {$g1 - $npc}] [expr {$l3 - $npc_licon}] [expr {$g1 + $npc}] $H
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# port marks: bit lines in the p-diffusion band, Q and QB on their straps
# between the word line and the p-diffusion, the word line mid-cell
proc wakel::signal_ports {order args} {
    variable at
    set band [mid $at(P0) $at(P1)]
    set gap [mid $at(wl_top) $at(P0)]
    set line [mid $at(wl_bottom) $at(wl_top)]
    foreach {name x} $args {
        switch $name {
            BL - BLB { pin $name m2 $x $band $order signal inout }
            Q - QB   { pin $name li $x $gap $order signal inout }
            WL       { pin $name m1 $x $line $order signal input }
        }
    }
}

proc wakel::draw_pair {} {
    variable at
    variable unit

    # Here the p-diffusion reaches the cell ends, so it keeps its psdm half an
    # implant spacing inside the cell.
    set end [expr {$at(implant_end) + $unit(diff_licon) + [half $unit(licon)]}]
    set xq $end
    set g1 [expr {$xq + $at(q_off)}]
    set minimum [expr {$g1 + $at(gate_pitch) + $at(q_off) + $end}]
    set width [site_width $minimum]
    set g2 [expr {$g1 + $at(gate_pitch) + $width - $minimum}]
    set xqb [expr {$g2 + $at(q_off)}]

    frame $width
    pair $xq $g1 $g2 $xqb $unit(pd_w)
    commit
    set order {Q QB VPWR VGND VPB VNB}
    signal_ports $order Q $xq QB $xqb
    frame_ports $width $order
    return $width
}

proc wakel::draw_access {} {
    variable at
    set xend $at(end)
    set minimum [expr {$xend + 2 * $at(cg_a) + $at(end)}]
    set width [site_width $minimum]

    frame $width
    lassign [access $xend 1 0] xa xq yb
    word_line $width
    commit
    set order {BL Q WL VPWR VGND VPB VNB}
    signal_ports $order BL $xend WL [mid 0 $width]
    pin Q li $xq $yb $order signal inout
    frame_ports $width $order
    return $width
}

proc wakel::draw_bitcell {} {
    variable at
    variable unit
    set x0 $at(end)
    set xq [expr {$x0 + 2 * $at(cg_a)}]
    set g1 [expr {$xq + $at(q_off)}]
    set minimum [expr {$g1 + $at(gate_pitch) + $at(q_off) + 2 * $at(cg_a) + $at(end)}]
    set width [site_width $minimum]
    set g2 [expr {$g1 + $at(gate_pitch) + $width - $minimum}]
    set xqb [expr {$g2 + $at(q_off)}]
    set x1 [expr {$xqb + 2 * $at(cg_a)}]

    frame $width
    access $x0 1 1
    access $x1 -1 1
    pair $xq $g1 $g2 $xqb [min $unit(ax_w) $unit(pd_w)]
    word_line $width
    commit
    set order {BL BLB WL Q QB VPWR VGND VPB VNB}
    signal_ports $order BL $x0 BLB $x1 WL [mid 0 $width] Q $xq QB $xqb
    frame_ports $width $order
    return $width
}

# Well and substrate ties. VPB and VNB leave on full-height met2 straps, and
# the rails pass over without touching them.
proc wakel::draw_tapstrip {} {
    variable at
    variable unit
    foreach key {licon li_licon_end met2_space met2_width via1 rail} {
        set $key $unit($key)
    }
    set width [site_width $at(tap_width)]
    set H $at(H)
    set h [half $licon]
    set v [half $via1]
    frame $width 0

    set edge [half $met2_space]
    set xn [expr {$edge + $v}]
    set xp [expr {$width - $edge - $v}]
    set xt [mid 0 $width]
    set yn [mid $at(tap_low) $at(tap_high)]
    set yp [mid $at(tap_upper_low) $at(tap_upper_high)]
    set straps [dict create \
        VNB [list $edge [expr {$edge + $met2_width}]] \
        VPB [list [expr {$width - $edge - $met2_width}] [expr {$width - $edge}]]]

    # Each tie is a tap contact beside a stacked mcon and via1 on its strap.
    # The tap keeps its implant half a spacing inside the strip.
    set side [expr {$xt - $at(implant_end)}]
    if {$side < $h} { error "the tap strip is too narrow for its taps" }
    foreach name {VNB VPB} xs [list $xn $xp] y [list $yn $yp] tap {psd nsd} cont {psc nsc} {
        cut $cont $xt $y
        add $tap [expr {$xt - $side}] [expr {$y - $at(tap_tall)}] \
                 [expr {$xt + $side}] [expr {$y + $at(tap_tall)}]
        set dir [expr {$xs < $xt ? 1 : -1}]
        add li [expr {$xs - $dir * $h}] [expr {$y - $h}] \
               [expr {$xt + $dir * ($h + $li_licon_end)}] [expr {$y + $h}]
        cut mcon $xs $y
        add m1 [expr {$xs - $v}] [expr {$y - $at(via_half)}] [expr {$xs + $v}] [expr {$y + $at(via_half)}]
        cut via1 $xs $y
        add m2 [expr {$xs - $v}] [expr {$y - $at(via_half)}] [expr {$xs + $v}] [expr {$y + $at(via_half)}]
        lassign [dict get $straps $name] left right
        add m2 $left 0 $right $H
    }
    commit

    set order {VPWR VGND VPB VNB}
    pin VPWR m1 $xt [expr {$H - [half $rail]}] $order power inout
    pin VGND m1 $xt [half $rail] $order ground inout
    foreach name {VPB VNB} use {power ground} {
        lassign [dict get $straps $name] left right
        pin $name m2 [mid $left $right] [mid 0 $H] $order $use inout $met2_width
    }
    return $width
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

proc build_cell {name} {
    set known {wakel_pair wakel_access wakel_bitcell wakel_tapstrip}
    if {$name ni $known} {
        error "WAKEL_CELL is '$name', not one of: $known"
    }
    wakel::load_units
    wakel::plan

    wakel::open_cell $name
    wakel::start
    set width [wakel::draw_[string range $name 6 end]]
    select clear

    wakel::save_views $name layout/wakel_cell.tcl wakel::patch_hints
    set um $wakel::rule(grid)
    puts [format "wakel_cell: %s is %.3f by %.3f um" $name \
        [expr {$width * $um}] [expr {[wakel::row_height] * $um}]]
}
