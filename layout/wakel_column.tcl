# ==============================================================================
# wakel_column.tcl
# Column periphery cells, pitch-matched to the bitcell
# ==============================================================================

source [file join [file dirname [info script]] wakel_cell.tcl]

# The column's procs call the shared parts of layout/wakel_parts.tcl unqualified.
namespace eval column {
    namespace path ::parts
    variable pitch
    variable bit_line
    variable cells {wakel_precharge wakel_column_mux2 wakel_column_mux4
                    wakel_write_driver wakel_sense_amp wakel_periphery wakel_periphery4}
}

# ------------------------------------------------------------------------------
# Precharge
# ------------------------------------------------------------------------------

# Drawn with VPWR at the bottom edge, which the mux below shares. The top edge
# abuts the array's bottom row, so its metal, poly and n-well keep the spacing
# that row's VGND rail, pull-down poly and n-diffusion need. The gate contact
# takes its longer poly overlap along x, so that the gate bar ends 0.12 um
# under the edge, more than half the poly spacing.
proc column::draw_precharge {} {
    variable pitch
    variable bit_line
    lassign $bit_line bl blb
    set rail [r rail]
    set w 0.84
    set y_tap 0.385
    set y_strip 0.86
    set y_gate 2.02
    set height 2.275

    # The well tap lies under the mux's own, so that their nsdm merges into
    # one piece rather than a bridge under the implant's least width.
    set edge [expr {[r poly_endcap] + [r poly_space] / 2}]
    rect m1 0 0 $pitch $rail
    tap n [expr {$pitch - $edge - 0.42}] [expr {$pitch - $edge}] $y_tap [r rail_cut]

    # VPWR to BL, BL to BLB, BLB to VPWR
    lassign [fets p 0.575 $y_strip $w {c 0.15 c 0.15 c 0.15 c}] contacts gates
    lassign $contacts x_vpwr1 x_bl x_blb x_vpwr2
    set y_mid [expr {$y_strip + $w / 2}]

    # sources down to the rail, the second through the tap's li and mcon
    set h [expr {[r licon] / 2}]
    rect li [expr {$x_vpwr1 - $h}] [expr {[r rail_cut] - $h}] [expr {$x_vpwr1 + $h}] $y_mid
    via_m1 $x_vpwr1 [r rail_cut]
    rect li [expr {$x_vpwr2 - $h}] [expr {[r rail_cut] - $h}] [expr {$x_vpwr2 + $h}] $y_mid

    # gates joined above the strip, one contact onto PCHB
    set top [expr {$y_strip + $w}]
    set bar_low [expr {$top + [r poly_diff]}]
    set g1 [lindex $gates 0]
    set g3 [lindex $gates end]
    rect poly [expr {$g1 - 0.075}] $bar_low [expr {$g3 + 0.075}] \
              [expr {$y_gate + [r licon] / 2 + [r poly_licon]}]
    gate_contact [lindex $gates 1] $y_gate 1 x x
    rect m1 0 [expr {$y_gate - [r licon] / 2 - [r met1_mcon]}] \
            $pitch [expr {$y_gate + [r licon] / 2 + [r met1_mcon]}]

    # bit lines
    foreach x_line [list $bl $blb] x_contact [list $x_bl $x_blb] {
        via_m1 $x_contact $y_mid
        jog $x_contact $x_line $y_mid
        line_m2 $x_line $height
    }

    rect nwell 0 0 $pitch 1.95
    wakel::commit

    set order {BL BLB PCHB VPWR}
    port BL   m2 $bl  $y_mid $order
    port BLB  m2 $blb $y_mid $order
    port PCHB m1 [expr {$pitch / 2}] $y_gate $order signal input
    port VPWR m1 [expr {$pitch / 2}] [r rail_cut] $order power
    frame $pitch $height
    return [list $pitch $height]
}

# ------------------------------------------------------------------------------
# Column mux
# ------------------------------------------------------------------------------

# Each column has a transmission gate on BL and on BLB, and the inverter that
# gives the gate's pfet its SELB, all in the column's own pitch. The nfets
# (gate SEL) and the pfets (gate SELB) sit in vertical strips under the bit
# lines. The inverter's strips lie in the gap between them, where the data
# line's met2 passes above. Odd columns are mirrored, as in the array.
proc column::draw_mux {columns} {
    variable pitch
    variable bit_line
    set width [expr {$columns * $pitch}]
    set rail [r rail]
    set h [expr {[r licon] / 2}]
    set w 0.42
    set edge [expr {[r poly_endcap] + [r poly_space] / 2}]
    set gap_centre [expr {$pitch / 2}]

    # rows, bottom up
    set y_ptap     0.34
    set y_nstrip   0.815
    set y_nwell    1.875
    set y_pstrip   2.13
    set y_invp     2.81
    set height     3.77
    set y_ntap     [expr {$height - [r nwell_ntap] - $h - [r tap_licon_end]}]
    set y_sel      1.81
    set x_stack    0.74
    set x_sel_n    0.83
    set x_sel_p    0.69

    # select lines in met3, one track a column
    set tracks {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend tracks [expr {0.60 + 0.64 * $column}]
    }

    set dl_bus  {}
    set dlb_bus {}
    for {set column 0} {$column < $columns} {incr column} {
        set mirrored [expr {$column % 2}]
        set origin [expr {$column * $pitch}]
        # column-local x to cell x
        set X [list apply {{origin mirrored pitch x} {
            expr {$mirrored ? $origin + $pitch - $x : $origin + $x}
        }} $origin $mirrored $pitch]

        set bl_x1 $edge
        set bl_x2 [expr {$edge + $w}]
        set blb_x1 [expr {$pitch - $edge - $w}]
        set blb_x2 [expr {$pitch - $edge}]
        set inv_x1 [expr {$gap_centre - $w / 2}]
        set inv_x2 [expr {$gap_centre + $w / 2}]
        set cell_x [lmap x [list $bl_x1 $bl_x2 $blb_x1 $blb_x2 $inv_x1 $inv_x2] {{*}$X $x}]
        lassign $cell_x a1 a2 b1 b2 i1 i2
        set left_bl [expr {min($a1, $a2)}]
        set right_bl [expr {max($a1, $a2)}]
        set left_blb [expr {min($b1, $b2)}]
        set right_blb [expr {max($b1, $b2)}]
        set left_inv [expr {min($i1, $i2)}]
        set right_inv [expr {max($i1, $i2)}]

        # pass nfets and the inverter's nfet, one SEL gate row
        lassign [fets_up n $left_bl $right_bl $y_nstrip {c 0.15 c}] n_rows n_gates
        fets_up n $left_blb $right_blb $y_nstrip {c 0.15 c}
        fets_up n $left_inv $right_inv $y_nstrip {c 0.15 c}
        lassign $n_rows y_nlow y_nhigh
        set y_ngate [lindex $n_gates 0]
        set poly_left [expr {$origin + $edge - [r poly_endcap]}]
        set poly_right [expr {$origin + $pitch - $edge + [r poly_endcap]}]
        rect poly $poly_left [expr {$y_ngate - 0.075}] $poly_right [expr {$y_ngate + 0.075}]

        # pass pfets, one SELB gate row
        lassign [fets_up p $left_bl $right_bl $y_pstrip {c 0.15 c}] p_rows p_gates p_top
        fets_up p $left_blb $right_blb $y_pstrip {c 0.15 c}
        lassign $p_rows y_plow y_phigh
        set y_pgate [lindex $p_gates 0]
        rect poly $poly_left [expr {$y_pgate - 0.075}] $poly_right [expr {$y_pgate + 0.075}]

        # inverter pfet above the SELB row, gate SEL
        lassign [fets_up p $left_inv $right_inv $y_invp {c 0.15 c}] i_rows i_gates
        lassign $i_rows y_iselb y_ivpwr
        set y_igate [lindex $i_gates 0]

        set xc_bl [expr {($left_bl + $right_bl) / 2}]
        set xc_blb [expr {($left_blb + $right_blb) / 2}]
        set xc_inv [expr {($left_inv + $right_inv) / 2}]
        set line_bl [{*}$X [lindex $bit_line 0]]
        set line_blb [{*}$X [lindex $bit_line 1]]

        # bit lines onto the outer contacts of both strips
        foreach line [list $line_bl $line_blb] xc [list $xc_bl $xc_blb] {
            foreach y [list $y_nlow $y_phigh] {
                wakel::cut mcon [u $xc] [u $y]
                jog $xc $line $y
            }
            rect m2 [expr {$line - [r via1] / 2}] [expr {$y_nlow - [r via1] / 2 - [r via1_end]}] \
                    [expr {$line + [r via1] / 2}] $height
        }

        # inner contacts of each strip pair joined in li, the data-line side
        foreach xc [list $xc_bl $xc_blb] {
            rect li [expr {$xc - $h}] [expr {$y_nhigh - $h}] [expr {$xc + $h}] [expr {$y_plow + $h}]
        }
        lappend dl_bus $xc_bl
        lappend dlb_bus $xc_blb

        # inverter: VGND through the substrate tap's li, SELB up to the pfet
        # row's poly and the inverter pfet, VPWR to the rail
        tap p [expr {$gap_centre - 0.295 + $origin}] [expr {$gap_centre + 0.295 + $origin}] $y_ptap [r rail_cut]
        rect li [expr {$xc_inv - $h}] $y_ptap [expr {$xc_inv + $h}] $y_nlow
        rect li [expr {$xc_inv - $h}] $y_nhigh [expr {$xc_inv + $h}] $y_iselb
        gate_contact $xc_inv [expr {$y_pgate}] 0
        rect li [expr {$xc_inv - $h}] $y_ivpwr [expr {$xc_inv + $h}] [expr {$height - [r rail_cut]}]
        via_m1 $xc_inv [expr {$height - [r rail_cut]}]

        # SEL: a poly tab from the nfet row up to a contact clear of the
        # strips, and the inverter pfet's gate out to a contact beside it,
        # both onto one met2 stub that carries SEL to its met3 track
        set tab [{*}$X $x_sel_n]
        rect poly [expr {$tab - 0.075}] $y_ngate [expr {$tab + 0.075}] $y_sel
        gate_contact $tab $y_sel 1 y
        set side [{*}$X $x_sel_p]
        set gate_end [expr {$mirrored ? $left_inv - [r poly_endcap] : $right_inv + [r poly_endcap]}]
        rect poly [expr {min($side, $gate_end)}] [expr {$y_igate - 0.075}] \
                  [expr {max($side, $gate_end)}] [expr {$y_igate + 0.075}]
        gate_contact $side $y_igate 1 y
        set stack [{*}$X $x_stack]
        foreach {xc y} [list $tab $y_sel $side $y_igate] {
            jog $xc $stack $y
        }
        set track [lindex $tracks $column]
        via_m3 $stack $track $width
        set v [expr {[r via1] / 2}]
        rect m2 [expr {$stack - $v}] [expr {min($track, $y_sel)}] [expr {$stack + $v}] [expr {max($track, $y_igate)}]

        # well tap beside the BLB strip, under the VPWR rail
        set tap_x [{*}$X [expr {($blb_x1 + $blb_x2) / 2}]]
        tap n [expr {$tap_x - $w / 2}] [expr {$tap_x + $w / 2}] $y_ntap [expr {$height - [r rail_cut]}]
    }

    # Data-line buses: DL in met1 over the nfet rows, DLB over the pfet rows.
    # Both run the same span, so that the two data lines carry the same
    # wiring and the sense amplifier sees no offset from the mux.
    set e [expr {$h + [r met1_mcon]}]
    set xs [lsort -real [concat $dl_bus $dlb_bus 1.22 3.66]]
    foreach bus [list $dl_bus $dlb_bus] y [list $y_nhigh $y_plow] line [list 1.22 3.66] {
        foreach x $bus { wakel::cut mcon [u $x] [u $y] }
        rect m1 [expr {[lindex $xs 0] - $h - [r met1_mcon_end]}] [expr {$y - $e}] \
                [expr {[lindex $xs end] + $h + [r met1_mcon_end]}] [expr {$y + $e}]
        via_m2 $line $y
        line_m2 $line $height
    }

    rect m1 0 0 $width $rail
    rect m1 0 [expr {$height - $rail}] $width $height
    rect nwell 0 $y_nwell $width $height

    # The inverter pfet's psdm would meet the pass pfets' in a bridge
    # narrower than the implant's least width, so the pfet rows get one
    # implant across the cell.
    set implant [r implant_diff]
    wakel::hint PSDM 0 [u [expr {$y_pstrip - $implant}]] [u $width] [u [expr {$p_top + $implant}]]
    wakel::commit

    set order {}
    for {set column 0} {$column < $columns} {incr column} { lappend order BL$column BLB$column }
    for {set column 0} {$column < $columns} {incr column} { lappend order SEL$column }
    lappend order DL DLB VPWR VGND
    for {set column 0} {$column < $columns} {incr column} {
        set mirrored [expr {$column % 2}]
        set origin [expr {$column * $pitch}]
        foreach name [list BL$column BLB$column] x $bit_line {
            set x [expr {$mirrored ? $origin + $pitch - $x : $origin + $x}]
            port $name m2 $x [expr {$height - 0.3}] $order
        }
        port SEL$column m3 [expr {$width / 2}] [lindex $tracks $column] $order signal input
    }
    port DL   m2 1.22 0.3 $order
    port DLB  m2 3.66 0.3 $order
    port VPWR m1 [expr {$width / 2}] [expr {$height - [r rail_cut]}] $order power
    port VGND m1 [expr {$width / 2}] [r rail_cut] $order ground
    frame $width $height
    return [list $width $height]
}

proc column::draw_column_mux2 {} { draw_mux 2 }
proc column::draw_column_mux4 {} { draw_mux 4 }

# ------------------------------------------------------------------------------
# Write driver parts
# ------------------------------------------------------------------------------

# li from (x, y) down or up to an mcon on the rail at rail_y, ending at the mcon
proc column::write_driver_drop {x y rail_y} {
    set h [expr {[r licon] / 2}]
    rect li [expr {$x - $h}] [expr {min($y, $rail_y) - $h}] [expr {$x + $h}] [expr {max($y, $rail_y) + $h}]
    via_m1 $x $rail_y
}

# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------

proc column::draw_write_driver {} {
    variable write_driver_pull_w
    set w $write_driver_pull_w
    set width 4.88
    set height 2.52
    set rail [r rail]
    set h [expr {[r licon] / 2}]
    set length 0.15
    set half [expr {$length / 2}]

    # columns
    set x_dl        1.22
    set x_dlb       3.66
    set x_din       3.12
    set x_dl_cut    1.475
    set x_vgnd_cut  2.44
    set x_dlb_cut   3.405
    set x_we_left   1.69
    set x_dinb_gate 2.19
    set x_din_gate  2.69
    set x_we_right  3.19
    set x_tap1      4.05
    set x_tap2      4.55

    # rows
    set y_rail_low  [r rail_cut]
    set y_rail_high [expr {$height - [r rail_cut]}]
    set y_strip     0.655
    set y_pad       1.35
    set y_well      1.415
    set y_dinb      1.72
    set y_gate      1.935
    set y_din_cut   1.915
    set y_vpwr      2.15
    set y_ptap      0.445
    set y_ntap      2.0

    # rails and WE
    rect m1 0 0 $width $rail
    rect m1 0 [expr {$height - $rail}] $width $height
    set we_half [expr {$h + [r met1_mcon]}]
    rect m1 0 [expr {$y_pad - $we_half}] $width [expr {$y_pad + $we_half}]

    # pull-down strip
    set pulls [list $x_we_left $x_dinb_gate $x_din_gate $x_we_right]
    fets_at n [expr {$y_strip - $w / 2}] $w [list $x_dl_cut $x_vgnd_cut $x_dlb_cut] \
        [lmap x $pulls {list $x $length}]
    set strip_top [expr {$y_strip + $w / 2}]
    write_driver_drop $x_vgnd_cut $y_strip $y_rail_low

    # strip gates up to their pads
    foreach x [list $x_we_left $x_dinb_gate $x_we_right] {
        rect poly [expr {$x - $half}] $strip_top [expr {$x + $half}] $y_pad
    }
    gate_contact $x_we_left $y_pad
    gate_contact $x_we_right $y_pad
    gate_contact $x_dinb_gate $y_pad 0 y
    rect poly [expr {$x_din_gate - $half}] $strip_top [expr {$x_din_gate + $half}] $y_gate

    # DL and DLB
    foreach x_line [list $x_dl $x_dlb] x_cut [list $x_dl_cut $x_dlb_cut] {
        via_m1 $x_cut $y_strip
        via_m2 $x_line $y_strip
        rect m1 $x_line [expr {$y_strip - $we_half}] $x_cut [expr {$y_strip + $we_half}]
        line_m2 $x_line $height
    }

    # inverter nfet, gate across a vertical strip
    set n_left  0.435
    set n_right 0.855
    set x_n [expr {($n_left + $n_right) / 2}]
    set y_n_vgnd 0.36
    set y_n_dinb 0.79
    set y_n_gate 0.575
    rect ndiff $n_left [expr {$y_n_vgnd - $h - [r diff_licon]}] $n_right [expr {$y_n_dinb + $h + [r diff_licon]}]
    rect nmos $n_left [expr {$y_n_gate - $half}] $n_right [expr {$y_n_gate + $half}]
    foreach y [list $y_n_vgnd $y_n_dinb] {
        wakel::cut ndc [u $x_n] [u $y]
    }
    wakel::contact_li [u $x_n] [u $y_n_vgnd]
    write_driver_drop $x_n $y_n_vgnd $y_rail_low
    wakel::contact_li [u $x_n] [u $y_n_dinb] x
    rect li [expr {$x_n - $h}] [expr {$y_n_dinb - $h}] [expr {$x_n + $h}] [expr {$y_dinb + $h}]

    # inverter pfet, gate across a vertical strip
    set p_left  0.435
    set p_right 1.275
    set p_low   [expr {$y_dinb - $h - [r diff_licon]}]
    set p_high  [expr {$y_vpwr + $h + [r diff_licon]}]
    rect pdiff $p_left $p_low $p_right $p_high
    rect pmos $p_left [expr {$y_gate - $half}] $p_right [expr {$y_gate + $half}]
    set p_cuts [list [expr {$p_left + $h + [r diff_licon_end]}] [expr {$p_right - $h - [r diff_licon_end]}]]
    set li_end [expr {$h + [r li_licon_end]}]
    foreach x $p_cuts {
        wakel::cut pdc [u $x] [u $y_dinb]
        wakel::cut pdc [u $x] [u $y_vpwr]
        via_m1 $x $y_rail_high
    }
    rect li [expr {[lindex $p_cuts 0] - $li_end}] [expr {$y_vpwr - $h}] \
            [expr {[lindex $p_cuts end] + $li_end}] [expr {$y_rail_high + $h}]

    # DINB from both drains to its pad
    rect li [expr {[lindex $p_cuts 0] - $li_end}] [expr {$y_dinb - $h}] \
            [expr {$x_dinb_gate + $h}] [expr {$y_dinb + $h}]
    rect li [expr {$x_dinb_gate - $h}] $y_pad [expr {$x_dinb_gate + $h}] [expr {$y_dinb + $h}]

    # DIN in poly
    # The inverter gates and the DIN pull-down are one poly net, which passes
    # under the WE line and so needs no metal crossing.
    set riser_left 0.105
    set riser_right [expr {$riser_left + $length}]
    rect poly $riser_left [expr {$y_n_gate - $half}] [expr {$n_right + [r poly_endcap]}] [expr {$y_n_gate + $half}]
    rect poly $riser_left [expr {$y_n_gate - $half}] $riser_right [expr {$y_gate + $half}]
    rect poly $riser_left [expr {$y_gate - $half}] [expr {$x_din + $h + [r poly_licon]}] [expr {$y_gate + $half}]
    gate_contact $x_din $y_din_cut
    via_m2 $x_din $y_din_cut
    rect m2 [expr {$x_din - [r via1] / 2}] 0 [expr {$x_din + [r via1] / 2}] [expr {$y_din_cut + [r via1] / 2 + [r via1_end]}]

    # taps
    tap p $x_tap1 $x_tap2 $y_ptap $y_rail_low
    tap n $x_tap1 $x_tap2 $y_ntap $y_rail_high

    rect nwell 0 $y_well $width $height
    wakel::commit

    set order {DIN WE DL DLB VPWR VGND}
    port DIN  m2 $x_din 0.35 $order signal input
    port WE   m1 [expr {$width / 2}] $y_pad $order signal input
    port DL   m2 $x_dl  [expr {$height / 2}] $order
    port DLB  m2 $x_dlb [expr {$height / 2}] $order
    port VPWR m1 [expr {$width / 2}] $y_rail_high $order power
    port VGND m1 [expr {$width / 2}] $y_rail_low $order ground
    frame $width $height
    return [list $width $height]
}

# ------------------------------------------------------------------------------
# Sense amplifier parts
# ------------------------------------------------------------------------------

proc column::sense_amp_pad {x y {long y}} {
    wakel::contact_li [u $x] [u $y] $long
}

proc column::sense_amp_li {x y1 y2} {
    set h [expr {[r licon] / 2}]
    rect li [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# ------------------------------------------------------------------------------
# Sense amplifier
# ------------------------------------------------------------------------------

# Drawn upright with VGND at the bottom. The latch and the two output
# inverters form one column on the centre line, where the SAB gate (left) and
# the SA gate (right) run as single poly lines through all four strips. The
# isolation devices sit beside the latch, and the data-line precharge above
# them.
proc column::draw_sense_amp {} {
    variable pitch
    set width [expr {2 * $pitch}]
    set mid $pitch
    set rail [r rail]
    set h [expr {[r licon] / 2}]
    set v [expr {[r via1] / 2}]
    set y_pchb 4.29
    set height [expr {$y_pchb + $h + [r met1_mcon] + [r met1_space] + $rail}]
    set y_gnd [r rail_cut]
    set y_pwr [expr {$height - [r rail_cut]}]

    # strip lower edges and widths
    set y_inv_n    0.3
    set y_latch_n  0.99
    set y_iso      2.425
    set y_latch_p  2.765
    set y_inv_p    3.455
    set y_pre      3.735
    set w_narrow   0.42
    set w_wide     0.84

    # contact rows
    set row_inv_n    [expr {$y_inv_n + $w_narrow / 2}]
    set row_latch_n  [expr {$y_latch_n + $w_wide / 2}]
    set row_iso      [expr {$y_iso + $w_wide / 2}]
    set row_latch_p  [expr {$y_latch_p + $w_narrow / 2}]
    set row_inv_p    [expr {$y_inv_p + $w_wide / 2}]
    set row_pre      [expr {$y_pre + $w_narrow / 2}]

    # horizontal wiring
    set y_dout          0.61
    set y_sae           2.105
    set y_cross         2.445
    set y_dlb           3.32
    set y_pchb_contact  4.475
    set dout_line       $mid
    set doutb_line      3.05

    # centre column
    set x_sa          [expr {$mid - 0.58}]
    set x_sab         [expr {$mid + 0.58}]
    set gate_sab      [expr {$mid - 0.29}]
    set gate_sa       [expr {$mid + 0.29}]
    set x_dout        [expr {$mid - 0.43}]
    set x_doutb       [expr {$mid + 0.43}]
    set gate_inv_sab  [expr {$mid - 0.215}]
    set gate_inv_sa   [expr {$mid + 0.215}]

    # sides, the right mirrored from the left
    set x_side_outer  0.91
    set gate_side     1.125
    set x_side_inner  1.34
    set x_pre_vpwr    0.48
    set gate_pre      0.695
    set x_iso2_outer  [expr {$width - $x_side_outer}]
    set gate_iso2     [expr {$width - $gate_side}]
    set x_iso2_inner  [expr {$width - $x_side_inner}]
    set x_pre2_vpwr   [expr {$width - $x_pre_vpwr}]
    set gate_pre2     [expr {$width - $gate_pre}]
    set x_ntap        4.535

    # ==========================================================================
    # Rails and taps
    # ==========================================================================

    rect m1 0 0 $width $rail
    rect m1 0 [expr {$height - $rail}] $width $height
    tap p 0.5 1.32 $row_inv_n $y_gnd
    tap p [expr {$width - 1.32}] [expr {$width - 0.5}] $row_inv_n $y_gnd
    tap n [expr {$x_ntap - 0.165}] [expr {$x_ntap + 0.165}] $row_iso $y_pwr

    # ==========================================================================
    # Centre column
    # ==========================================================================

    strip n $y_inv_n $w_narrow [list $x_dout $mid $x_doutb] \
        [list [list $gate_inv_sab 0.15] [list $gate_inv_sa 0.15]]
    strip n $y_latch_n $w_wide [list $x_sa $mid $x_sab] \
        [list [list $gate_sab 0.30] [list $gate_sa 0.30]]
    strip p $y_latch_p $w_narrow [list $x_sa $mid $x_sab] \
        [list [list $gate_sab 0.30] [list $gate_sa 0.30]]
    strip p $y_inv_p $w_wide [list $x_dout $mid $x_doutb] \
        [list [list $gate_inv_sab 0.15] [list $gate_inv_sa 0.15]]

    # gates, 0.30 through the latch and 0.15 through the inverters, with the
    # inner edges kept straight
    set endcap [r poly_endcap]
    set low [expr {$y_inv_n - $endcap}]
    set wide_low [expr {$y_latch_n - $endcap}]
    set wide_high [expr {$y_latch_p + $w_narrow + $endcap}]
    set high [expr {$y_inv_p + $w_wide + $endcap}]
    foreach inner [list [expr {$mid - 0.14}] [expr {$mid + 0.14}]] side {-1 1} {
        set narrow [expr {$inner + $side * 0.15}]
        set broad [expr {$inner + $side * 0.30}]
        rect poly $inner $low $narrow $wide_low
        rect poly $inner $wide_low $broad $wide_high
        rect poly $inner $wide_high $narrow $high
    }

    # latch drains, SA on the left and SAB on the right
    set jog [expr {$x_sa - 0.08}]
    foreach x [list $x_sa $x_sab] x_gap [list $jog [expr {$width - $jog}]] {
        sense_amp_pad $x $row_latch_n
        sense_amp_pad $x $row_latch_p
        sense_amp_li $x_gap [expr {$row_latch_n - $h - [r li_licon_end]}] \
                            [expr {$row_latch_p + $h + [r li_licon_end]}]
    }

    # Cross-coupling in li on two rows. The drain lines step out by 0.08 in
    # the gap, so that each gate contact clears the other side's drain line.
    gate_contact [expr {$gate_sa - 0.05}] $y_sae 0
    gate_contact [expr {$gate_sab + 0.05}] $y_cross 0
    rect li $jog [expr {$y_sae - $h}] [expr {$gate_sa - 0.05 + $h + [r li_licon_end]}] [expr {$y_sae + $h}]
    rect li [expr {$gate_sab + 0.05 - $h - [r li_licon_end]}] [expr {$y_cross - $h}] \
            [expr {$width - $jog + $h}] [expr {$y_cross + $h}]

    # TAIL and VPWR on the centre line
    sense_amp_pad $mid $row_latch_n
    sense_amp_pad $mid $row_latch_p
    sense_amp_pad $mid $row_inv_p
    sense_amp_li $mid [expr {$row_latch_p - $h - [r li_licon_end]}] [expr {$y_pwr + $h}]
    via_m1 $mid $y_pwr

    # inverter VGND
    sense_amp_pad $mid $row_inv_n
    sense_amp_li $mid [expr {$y_gnd - $h}] $row_inv_n
    via_m1 $mid $y_gnd

    # DOUT through its port line, DOUTB through an inner line
    foreach row [list $row_inv_n $row_inv_p] y_stub [list $y_dout $row_inv_p] {
        foreach x [list $x_dout $x_doutb] line [list $dout_line $doutb_line] {
            sense_amp_pad $x $row
            sense_amp_li $x [expr {$row - $h - [r li_licon_end]}] [expr {$y_stub + $h}]
            via_m1 $x $y_stub
            via_m2 $line $y_stub
            set reach [expr {$h + [r met1_mcon_end]}]
            rect m1 [expr {min($x - $reach, $line - $v)}] [expr {$y_stub - $h - [r met1_mcon]}] \
                    [expr {max($x + $reach, $line + $v)}] [expr {$y_stub + $h + [r met1_mcon]}]
        }
    }
    set e [expr {$v + [r via1_end]}]
    rect m2 [expr {$doutb_line - $v}] [expr {$y_dout - $e}] [expr {$doutb_line + $v}] [expr {$row_inv_p + $e}]

    # ==========================================================================
    # Tail and isolation
    # ==========================================================================

    # The tail and the left isolation device share one SAE gate line and its
    # contact.
    strip n $y_latch_n $w_wide [list $x_side_outer $x_side_inner] [list [list $gate_side 0.15]]
    strip p $y_iso $w_wide [list $x_side_outer $x_side_inner] [list [list $gate_side 0.15]]
    strip p $y_iso $w_wide [list $x_iso2_inner $x_iso2_outer] [list [list $gate_iso2 0.15]]
    set iso_top [expr {$y_iso + $w_wide + $endcap}]
    rect poly [expr {$gate_side - 0.075}] $wide_low [expr {$gate_side + 0.075}] $iso_top
    rect poly [expr {$gate_iso2 - 0.075}] $y_sae [expr {$gate_iso2 + 0.075}] $iso_top
    gate_contact $gate_side $y_sae
    gate_contact $gate_iso2 $y_sae
    rect m1 0 [expr {$y_sae - $h - [r met1_mcon]}] $width [expr {$y_sae + $h + [r met1_mcon]}]

    # tail VGND to the rail, TAIL across to the latch
    sense_amp_pad $x_side_outer $row_latch_n
    sense_amp_pad $x_side_inner $row_latch_n
    sense_amp_li $x_side_outer [expr {$y_gnd - $h}] $row_latch_n
    via_m1 $x_side_inner $row_latch_n
    via_m1 $mid $row_latch_n
    rect m1 [expr {$x_side_inner - $h - [r met1_mcon_end]}] [expr {$row_latch_n - $h - [r met1_mcon]}] \
            [expr {$mid + $h + [r met1_mcon_end]}] [expr {$row_latch_n + $h + [r met1_mcon]}]

    # isolation drains to the latch
    set y_link [expr {$row_latch_p - [r li_licon_end]}]
    foreach x_inner [list $x_side_inner $x_iso2_inner] x_latch [list $x_sa $x_sab] {
        sense_amp_pad $x_inner $row_iso
        rect li [expr {min($x_inner, $x_latch) - $h}] [expr {$y_link - $h}] \
                [expr {max($x_inner, $x_latch) + $h}] [expr {$y_link + $h}]
    }

    # isolation sources to the data lines
    set dl_line [expr {$pitch / 2}]
    set dlb_line [expr {$width - $dl_line}]
    foreach x [list $x_side_outer $x_iso2_outer] line [list $dl_line $dlb_line] {
        sense_amp_pad $x $row_iso
        via_m1 $x $row_iso
        via_m2 $line $row_iso
        rect m1 [expr {min($x - $h - [r met1_mcon_end], $line - $v)}] [expr {$row_iso - $h - [r met1_mcon]}] \
                [expr {max($x + $h + [r met1_mcon_end], $line + $v)}] [expr {$row_iso + $h + [r met1_mcon]}]
    }

    # ==========================================================================
    # Data-line precharge
    # ==========================================================================

    # The precharge sits 0.2 um above the isolation rows, because its gate ends
    # would otherwise face the isolation gate ends at less than poly spacing.
    strip p $y_pre $w_narrow [list $x_pre_vpwr $x_side_outer $x_side_inner] \
        [list [list $gate_pre 0.15] [list $gate_side 0.15]]
    strip p $y_pre $w_narrow [list $x_iso2_outer $x_pre2_vpwr] [list [list $gate_pre2 0.15]]

    set bar_low [expr {$y_pre + $w_narrow + [r poly_diff]}]
    set bar_high [expr {$bar_low + 0.16}]
    set gate_low [expr {$y_pre - $endcap}]
    foreach g [list $gate_pre $gate_side $gate_pre2] {
        rect poly [expr {$g - 0.075}] $gate_low [expr {$g + 0.075}] $bar_high
    }
    rect poly [expr {$gate_pre - 0.075}] $bar_low [expr {$gate_side + 0.075}] $bar_high
    rect poly [expr {$x_iso2_outer - $h - [r poly_licon]}] $bar_low [expr {$gate_pre2 + 0.075}] $bar_high

    # PCHB contacts sit above the strips and drop to the line in li
    foreach x [list $x_side_outer $x_iso2_outer] {
        gate_contact $x $y_pchb_contact 0
        sense_amp_li $x [expr {$y_pchb - $h}] $y_pchb_contact
        via_m1 $x $y_pchb
    }
    rect m1 0 [expr {$y_pchb - $h - [r met1_mcon]}] $width [expr {$y_pchb + $h + [r met1_mcon]}]

    # precharge sources
    sense_amp_pad $x_pre_vpwr $row_pre
    sense_amp_li $x_pre_vpwr $row_pre [expr {$y_pwr + $h}]
    via_m1 $x_pre_vpwr $y_pwr
    sense_amp_pad $x_pre2_vpwr $row_pre

    # DL joins the isolation source below it
    sense_amp_pad $x_side_outer $row_pre x
    sense_amp_li $x_side_outer $row_iso $row_pre

    # DLB across the centre column in met1
    sense_amp_pad $x_side_inner $row_pre
    sense_amp_li $x_side_inner [expr {$y_dlb - $h}] $row_pre
    sense_amp_pad $x_iso2_outer $row_pre x
    sense_amp_li $x_iso2_outer $row_iso $row_pre
    via_m1 $x_side_inner $y_dlb
    via_m1 $x_iso2_outer $y_dlb
    rect m1 [expr {$x_side_inner - $h - [r met1_mcon_end]}] [expr {$y_dlb - $h - [r met1_mcon]}] \
            [expr {$x_iso2_outer + $h + [r met1_mcon_end]}] [expr {$y_dlb + $h + [r met1_mcon]}]

    # n-well tap, joined to the right precharge source on its way to the rail
    rect li [expr {$x_pre2_vpwr - $h}] [expr {$row_pre - $h}] [expr {$x_ntap + $h}] [expr {$row_pre + $h}]

    # ==========================================================================
    # Lines and wells
    # ==========================================================================

    line_m2 $dl_line $height
    line_m2 $dlb_line $height
    line_m2 $dout_line $height
    rect nwell 0 2.21 $width $height
    wakel::commit

    set order {DL DLB SAE PCHB DOUT VPWR VGND}
    port DL   m2 $dl_line 1.8 $order
    port DLB  m2 $dlb_line 1.8 $order
    port SAE  m1 0.3 $y_sae $order signal input
    port PCHB m1 0.3 $y_pchb $order signal input
    port DOUT m2 $dout_line 1.8 $order signal output

    # the latch nodes, named in the top cell because the sense bench probes them
    net_label SA  li $x_sa $row_latch_n
    net_label SAB li $x_sab $row_latch_n
    port VPWR m1 1.7 $y_pwr $order power
    port VGND m1 1.7 $y_gnd $order ground
    frame $width $height
    return [list $width $height]
}

# ------------------------------------------------------------------------------
# Periphery stacks
# ------------------------------------------------------------------------------

# The port labels of a built subcell, as {name layer x1 y1 x2 y2} in internal
# units, read from its saved layout
proc column::labels {cell} {
    set path build/layout/$cell.mag
    if {![file exists $path]} { error "$path is not built" }
    set text [wakel::read_file $path]
    set found {}
    foreach {- layer x1 y1 x2 y2 name} [regexp -all -inline -line \
            {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        lappend found [list $name $layer $x1 $y1 $x2 $y2]
    }
    if {$found eq {}} { error "$path holds no port label" }
    return $found
}

# The centre of a subcell's label once the subcell is placed at (x, y),
# mirrored about its own vertical axis or flipped about its horizontal one
proc column::placed_label {cell name x y mirrored flipped} {
    lassign [wakel::cell_width $cell] width height
    foreach label [labels $cell] {
        lassign $label found layer x1 y1 x2 y2
        if {$found ne $name} continue
        set cx [expr {($x1 + $x2) / 2}]
        set cy [expr {($y1 + $y2) / 2}]
        if {$mirrored} { set cx [expr {$width - $cx}] }
        if {$flipped} { set cy [expr {$height - $cy}] }
        return [list $layer [expr {$x + $cx}] [expr {$y + $cy}]]
    }
    error "$cell has no port $name"
}

# Write driver at the bottom, sense amplifier flipped over it, the mux, and a
# precharge under every column. Neighbours share their rails. The sense
# amplifier and the write driver are two pitches wide, so under four columns
# their rails and control lines are carried on across the other two.
proc column::draw_stack {columns} {
    variable pitch
    set mux wakel_column_mux$columns
    foreach cell [list wakel_write_driver wakel_sense_amp $mux wakel_precharge] {
        lassign [wakel::cell_width $cell] width height
        set size($cell) [list $width $height]
    }
    set width [lindex $size($mux) 0]
    set narrow [lindex $size(wakel_sense_amp) 0]
    if {[lindex $size(wakel_write_driver) 0] != $narrow || $narrow != [u [expr {2 * $pitch}]]} {
        error "the sense amplifier and the write driver are not two pitches wide"
    }

    set y_driver 0
    set y_sense [lindex $size(wakel_write_driver) 1]
    set y_mux [expr {$y_sense + [lindex $size(wakel_sense_amp) 1]}]
    set y_precharge [expr {$y_mux + [lindex $size($mux) 1]}]
    set top [expr {$y_precharge + [lindex $size(wakel_precharge) 1]}]

    wakel::place wakel_write_driver 0 $y_driver 0 0
    wakel::place wakel_sense_amp 0 $y_sense 0 1
    wakel::place $mux 0 $y_mux 0 0
    for {set column 0} {$column < $columns} {incr column} {
        wakel::place wakel_precharge [expr {$column * [u $pitch]}] $y_precharge [expr {$column % 2}] 0
    }

    # DOUT carried down through the write driver's free track
    set v [wakel::half $wakel::unit(via1)]
    lassign [placed_label wakel_sense_amp DOUT 0 $y_sense 0 1] layer x_out
    box values [expr {$x_out - $v}] 0 [expr {$x_out + $v}] $y_sense
    paint m2

    # PCHB of the data-line precharge joined to the bit-line precharge's line
    # in met2, on a track that both the mux and the sense amplifier leave
    # free. Each via sits 15 nm off its line's centre, so that its met1
    # landing stays flush with the line's edge nearer the rail.
    lassign [placed_label wakel_sense_amp PCHB 0 $y_sense 0 1] layer - y_low
    lassign [placed_label wakel_precharge PCHB 0 $y_precharge 0 0] layer - y_high
    set x_strap [u 1.70]
    set y_low [expr {$y_low + 3}]
    set y_high [expr {$y_high - 3}]
    set end $wakel::unit(via1_end)
    box values [expr {$x_strap - $v}] [expr {$y_low - $v - $end}] [expr {$x_strap + $v}] [expr {$y_high + $v + $end}]
    paint m2
    foreach y [list $y_low $y_high] {
        box values [expr {$x_strap - $v - $end}] [expr {$y - $v}] [expr {$x_strap + $v + $end}] [expr {$y + $v}]
        paint m1
        box values [expr {$x_strap - $v}] [expr {$y - $v}] [expr {$x_strap + $v}] [expr {$y + $v}]
        paint via1
    }

    # rails and control lines of the narrow cells across the wider mux
    if {$width > $narrow} {
        foreach cell {wakel_write_driver wakel_sense_amp} y0 [list $y_driver $y_sense] flipped {0 1} {
            foreach piece [metal1_edges $cell $narrow] {
                lassign $piece y1 y2
                if {$flipped} {
                    set h [lindex $size($cell) 1]
                    lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2
                }
                box values $narrow [expr {$y0 + $y1}] $width [expr {$y0 + $y2}]
                paint m1
            }
        }
    }

    property FIXED_BBOX "0 0 $width $top"
    property LEFclass BLOCK

    # ports, labelled on the subcells' own metal
    set order {}
    for {set column 0} {$column < $columns} {incr column} { lappend order BL$column BLB$column }
    lappend order PCHB
    for {set column 0} {$column < $columns} {incr column} { lappend order SEL$column }
    lappend order SAE WE DIN DOUT VPWR VGND
    set mark [wakel::half $wakel::unit(licon)]
    set marks {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend marks [list BL$column $mux] [list BLB$column $mux] [list SEL$column $mux]
    }
    lappend marks {PCHB wakel_precharge PCHB} {SAE wakel_sense_amp SAE} {WE wakel_write_driver WE} \
                  {DIN wakel_write_driver DIN}
    foreach entry $marks {
        lassign $entry name cell
        switch $cell {
            wakel_precharge    { set at [placed_label $cell PCHB 0 $y_precharge 0 0] }
            wakel_sense_amp    { set at [placed_label $cell $name 0 $y_sense 0 1] }
            wakel_write_driver { set at [placed_label $cell $name 0 $y_driver 0 0] }
            default            { set at [placed_label $cell $name 0 $y_mux 0 0] }
        }
        lassign $at layer x y
        set direction [expr {$name in {BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3} ? "inout" : "input"}]
        wakel::port_patch $name $layer $x $y $mark $mark $order signal $direction
    }
    wakel::port_patch DOUT m2 $x_out [u 0.3] $mark $mark $order signal output

    # rail pieces: the driver's VGND, the shared VPWR above it, the shared
    # VGND under the mux and the shared VPWR under the precharge
    set rail [u [r rail]]
    set centre [wakel::half $width]
    foreach name {VGND VPWR VGND VPWR} y [list 0 $y_sense $y_mux $y_precharge] {
        set low [expr {$y == 0 ? 0 : $y - $rail}]
        set high [expr {$y + $rail}]
        wakel::port_patch $name m1 $centre [wakel::mid $low $high] $mark [wakel::half [expr {$high - $low}]] \
            $order [expr {$name eq "VPWR" ? "power" : "ground"}] inout
    }
    return [list [um $width] [um $top]]
}

# The met1 pieces of a cell that reach its right edge, as {y1 y2} in internal
# units: its rails and its control lines
proc column::metal1_edges {cell width} {
    set path build/layout/$cell.mag
    set text [wakel::read_file $path]
    set pieces {}
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} continue
        if {$section eq "metal1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$x2 == $width} { lappend pieces [list $y1 $y2] }
        }
    }
    if {$pieces eq {}} { error "$path has no met1 at its right edge" }
    return $pieces
}

proc column::draw_periphery {} { draw_stack 2 }
proc column::draw_periphery4 {} { draw_stack 4 }

namespace eval column {
    variable write_driver_pull_w 0.84
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

# The column pitch and the bit lines' x are taken from the built bitcell, so
# that the periphery follows any resizing of the cell.
proc column::read_bitcell {} {
    variable pitch
    variable bit_line
    if {![file exists build/layout/wakel_bitcell.mag]} { error "build/layout/wakel_bitcell.mag is not built" }
    lassign [wakel::cell_width wakel_bitcell] width height
    set pitch [um $width]
    set bl [um $wakel::at(end)]
    set bit_line [list $bl [expr {$pitch - $bl}]]
}

proc build_column {name} {
    if {$name ni $column::cells} {
        error "WAKEL_CELL is '$name', not one of: $column::cells"
    }
    wakel::load_units
    wakel::plan
    addpath build/layout
    column::read_bitcell
    wakel::open_cell $name
    wakel::start
    lassign [column::draw_[string range $name 6 end]] width height
    select clear

    wakel::save_views $name layout/wakel_column.tcl wakel::patch_hints
    puts [format "wakel_column: %s is %.3f by %.3f um" $name $width $height]
}
