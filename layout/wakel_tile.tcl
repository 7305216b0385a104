# ==============================================================================
# wakel_tile.tcl
# Bitcell tiles and columns built from the row cells
# ==============================================================================

source [file join [file dirname [info script]] wakel_cell.tcl]
source [file join [file dirname [info script]] wakel_column.tcl]

# Bitcell columns between two tap strips. The datasheet's tap rule, half the
# strip pitch, follows from this count.
set tap_columns 4

# columns and rows of each tile
array set tiles {
    wakel_array4x4  {4 4}
}

# columns and rows of each core, whose rails are joined in metal
array set cores {
    wakel_core16x16  {16 16}
}

# columns, rows and periphery of each column cell
array set column_tiles {
    wakel_column16       {2 16 wakel_periphery}
    wakel_column16_mux4  {4 16 wakel_periphery4}
}

# Power straps of the array in um. The VPWR strap runs 0.74 um in from the
# outer edge of column 0, because under the precharge that is the one free
# met2 track between the bit line and the mux's data line. The VGNDV strap
# is its mirror image in the last column.
array set column_straps {
    offset  0.74
    width   0.60
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

# base is the y of the bottom row, above any periphery
proc draw_tile {columns rows {base 0}} {
    global tap_columns
    upvar #0 wakel::at at wakel::unit unit
    set group $tap_columns
    lassign [wakel::cell_width wakel_bitcell] cell_w height
    lassign [wakel::cell_width wakel_tapstrip] strip_w strip_h
    if {$height != $at(H) || $strip_h != $at(H)} {
        error "the row cells are not [expr {$at(H) * $unit(grid)}] um high"
    }

    # x of every strip and column, a strip before each group and at the end
    set x 0
    set strips {}
    set column_x {}
    for {set column 0} {$column < $columns} {incr column} {
        if {$column % $group == 0} {
            lappend strips $x
            incr x $strip_w
        }
        lappend column_x $x
        incr x $cell_w
    }
    lappend strips $x
    set width [expr {$x + $strip_w}]
    set top [expr {$rows * $height}]

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$base + $row * $height}]
        set flipped [expr {$row % 2}]
        foreach x $strips {
            wakel::place wakel_tapstrip $x $y 0 $flipped
        }
        foreach x $column_x column [lsearch -all $column_x *] {
            wakel::place wakel_bitcell $x $y [expr {$column % 2}] $flipped
        }

        # word line carried over the strips
        set low [expr {$flipped ? $y + $height - $at(wl_top) : $y + $at(wl_bottom)}]
        set high [expr {$low + $at(wl_top) - $at(wl_bottom)}]
        foreach x $strips {
            box values $x $low [expr {$x + $strip_w}] $high
            paint m1
        }
    }

    incr top $base
    property FIXED_BBOX "0 0 $width $top"
    property LEFclass BLOCK
    return [list $width $top $strips $column_x $cell_w $strip_w]
}

# Every port is labelled on metal in the top cell. rails names the nets of the
# bitcell's VPWR, VGND, VPB and VNB. Unless the caller joins them, the rails of
# each row are separate pieces, which the level above joins. Returns the port
# order.
proc label_tile {rows layout {rails {VPWR VGND VPB VNB}}} {
    upvar #0 wakel::at at wakel::unit unit
    lassign $layout width top strips column_x cell_w strip_w
    set order {}
    foreach column [lsearch -all $column_x *] {
        lappend order BL$column BLB$column
    }
    for {set row 0} {$row < $rows} {incr row} { lappend order WL$row }
    lappend order {*}$rails

    set v [wakel::half $unit(via1)]
    set mark [wakel::half $unit(licon)]
    set end $at(end)
    set middle [wakel::mid $at(P0) $at(P1)]
    foreach x $column_x column [lsearch -all $column_x *] {
        set left [expr {$x + $end}]
        set right [expr {$x + $cell_w - $end}]
        lassign [expr {$column % 2 ? [list $right $left] : [list $left $right]}] bl blb
        wakel::port_patch BL$column  m2 $bl  $middle $v $mark $order signal inout
        wakel::port_patch BLB$column m2 $blb $middle $v $mark $order signal inout
    }
    label_rows $rows $layout 0 $order $rails
    return $order
}

# Word lines, row-edge rails and body straps of the rows from base up. rails
# names the nets of the bitcell's VPWR, VGND, VPB and VNB.
proc label_rows {rows layout base order rails} {
    upvar #0 wakel::at at wakel::unit unit
    lassign $layout width top strips column_x cell_w strip_w
    lassign $rails vpwr vgnd vpb vnb
    set mark [wakel::half $unit(licon)]
    set height $at(H)

    set strip [lindex $strips 0]
    set centre [expr {$strip + [wakel::half $strip_w]}]
    set line [wakel::half [expr {$at(wl_top) - $at(wl_bottom)}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$base + $row * $height}]
        set wl [expr {$row % 2 ? $y + $height - [wakel::mid $at(wl_bottom) $at(wl_top)] \
                                : $y + [wakel::mid $at(wl_bottom) $at(wl_top)]}]
        wakel::port_patch WL$row m1 $centre $wl $mark $line $order signal input
    }

    # rails: VGND at even row edges, VPWR at odd ones
    set rail $unit(rail)
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set name [expr {$edge % 2 ? $vpwr : $vgnd}]
        set y [expr {$base + $edge * $height}]
        set low [expr {$edge == 0 ? $y : $y - $rail}]
        set high [expr {$edge == $rows ? $y : $y + $rail}]
        wakel::port_patch $name m1 $centre [wakel::mid $low $high] $mark [wakel::half [expr {$high - $low}]] \
            $order [expr {$name eq $vpwr ? "power" : "ground"}] inout
    }

    # Body straps, as wakel_tapstrip draws them. The straps of different
    # strips meet only through the wells, so each is labelled.
    set edge [wakel::half $unit(met2_space)]
    set strap [wakel::half $unit(met2_width)]
    foreach strip $strips {
        set x_vnb [expr {$strip + $edge + $strap}]
        set x_vpb [expr {$strip + $strip_w - $edge - $strap}]
        wakel::port_patch $vnb m2 $x_vnb [expr {$base + [wakel::half $height]}] $strap $mark $order ground inout
        wakel::port_patch $vpb m2 $x_vpb [expr {$base + $height + [wakel::half $height]}] $strap $mark \
            $order power inout
    }
}

# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

# The bitcell columns of one data bit over their periphery, whose precharge
# abuts the bottom row. No cell is placed under the tap strips, where the
# periphery's power straps run.
proc draw_column {columns rows periphery} {
    lassign [wakel::cell_width $periphery] periphery_w base
    set layout [draw_tile $columns $rows $base]
    lassign $layout width top strips column_x cell_w
    if {$periphery_w != $columns * $cell_w} {
        error "$periphery is not $columns bitcell columns wide"
    }
    wakel::place $periphery [lindex $column_x 0] 0 0 0
    set layout [concat $layout $base]
    join_periphery_rails $periphery $layout
    join_array_rails $periphery $rows $layout
    return $layout
}

# The periphery's ports keep the stack's own labels. The array's pull-down
# rails become VGNDV, and its substrate straps are labelled VGND, because the
# substrate is the periphery's ground.
proc label_column {columns rows periphery layout} {
    lassign $layout width top strips column_x cell_w strip_w base
    set x0 [lindex $column_x 0]
    set order {}
    for {set row 0} {$row < $rows} {incr row} { lappend order WL$row }
    lappend order PCHB
    for {set column 0} {$column < $columns} {incr column} { lappend order SEL$column }
    lappend order SAE WE DIN DOUT VPWR VGND VGNDV VPB

    # periphery ports
    set probes {}
    foreach label [column::labels $periphery] {
        lassign $label name layer x1 y1 x2 y2
        set x [expr {$x0 + [wakel::mid $x1 $x2]}]
        set y [wakel::mid $y1 $y2]
        if {[regexp {^BLB?\d+$} $name]} {
            lappend probes [list $name $layer $x $y]
            continue
        }
        if {$name ni $order} { error "$periphery has a port $name that the column does not" }
        switch $name {
            VPWR    { lassign {power inout} use direction }
            VGND    { lassign {ground inout} use direction }
            DOUT    { lassign {signal output} use direction }
            default { lassign {signal input} use direction }
        }
        wakel::port_patch $name $layer $x $y [wakel::half [expr {$x2 - $x1}]] [wakel::half [expr {$y2 - $y1}]] \
            $order $use $direction
    }

    # array ports, and VGNDV on its strap too
    label_rows $rows $layout $base $order {VPWR VGNDV VPB VGND}
    set mark [wakel::half $wakel::unit(licon)]
    wakel::port_patch VGNDV m3 [lindex [array_straps $layout] 1] [wakel::mid $base $top] $mark $mark \
        $order ground inout

    # Probes: bit lines, data lines and every storage node, named as in the
    # schematic. Row 0 is the row next to the periphery.
    foreach probe $probes { wakel::probe_patch {*}$probe }

    # data lines on the write driver, which sits at the stack's origin
    foreach name {DL DLB} {
        wakel::probe_patch $name {*}[column::placed_label wakel_write_driver $name $x0 0 0 0]
    }

    label_storage $rows $layout $base
}

# Every storage node, Q<row>_<column> and QB<row>_<column>, as the schematics
# name them
proc label_storage {rows layout base} {
    upvar #0 wakel::at at
    lassign $layout width top strips column_x
    foreach node {Q QB} {
        foreach mirrored {0 1} {
            foreach flipped {0 1} {
                set marks($node,$mirrored,$flipped) \
                    [column::placed_label wakel_bitcell $node 0 0 $mirrored $flipped]
            }
        }
    }

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$base + $row * $at(H)}]
        foreach x $column_x column [lsearch -all $column_x *] {
            foreach node {Q QB} {
                lassign $marks($node,[expr {$column % 2}],[expr {$row % 2}]) layer x_node y_node
                wakel::probe_patch ${node}${row}_$column $layer [expr {$x + $x_node}] [expr {$y + $y_node}]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Column power
# ------------------------------------------------------------------------------

# The periphery's VPWR and VGND rails, as {y1 y2} from the bottom up, read
# from its labels
proc periphery_rails {periphery} {
    set rails [dict create VPWR {} VGND {}]
    foreach label [column::labels $periphery] {
        lassign $label name layer x1 y1 x2 y2
        if {$name in {VPWR VGND} && $layer eq "metal1"} { dict lappend rails $name [list $y1 $y2] }
    }
    dict for {name spans} $rails {
        if {$spans eq {}} { error "$periphery has no $name rail label on metal1" }
        dict set rails $name [lsort -integer -index 0 $spans]
    }
    return $rails
}

# The periphery's rails are carried out under the tap strips. There a met2
# strap joins the VGND rails and runs on up into the strip's substrate strap,
# and a second one joins the VPWR rails.
proc join_periphery_rails {periphery layout} {
    upvar #0 wakel::unit unit
    lassign $layout width top strips column_x cell_w strip_w base
    set v [wakel::half $unit(via1)]
    set edge [wakel::half $unit(met2_space)]
    set rails [periphery_rails $periphery]

    # The via on the half rail at the bottom edge is raised off the edge, so
    # that the strap's met2 still overlaps it there.
    set lowest [expr {$v + $unit(via1_end)}]
    dict for {name spans} $rails {
        set vias($name) [lmap span $spans {wakel::max [wakel::mid {*}$span] $lowest}]
    }

    foreach strip $strips {
        set x_vgnd [expr {$strip + $edge + $v}]
        set x_vpwr [expr {$strip + $strip_w - $edge - $v}]
        foreach name {VPWR VGND} x [list $x_vpwr $x_vgnd] {
            foreach span [dict get $rails $name] y $vias($name) {
                wakel::paint_rect m1 $strip [lindex $span 0] [expr {$strip + $strip_w}] [lindex $span 1]
                wakel::paint_rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
            }
        }
        wakel::paint_rect m2 [expr {$x_vgnd - $v}] 0 [expr {$x_vgnd + $v}] $base
        wakel::paint_rect m2 [expr {$x_vpwr - $v}] [expr {[lindex $vias(VPWR) 0] - $lowest}] \
                             [expr {$x_vpwr + $v}] [expr {[lindex $vias(VPWR) end] + $lowest}]
    }
}

# x of the array's VPWR strap over column 0 and VGNDV strap over the last
proc array_straps {layout} {
    global column_straps
    lassign $layout width top strips column_x cell_w
    set offset [parts::u $column_straps(offset)]
    return [list [expr {[lindex $column_x 0] + $offset}] [expr {[lindex $column_x end] + $cell_w - $offset}]]
}

# y of the via stacks on the array's rails. Stacks on the half rails at the
# array's edges sit half a met3 line in from the edge. Their via1 reaches past
# the rail into met1 that the row leaves free there.
proc rail_stacks {rows base} {
    upvar #0 wakel::at at
    set inset [wakel::half [parts::u [parts::r met3_line]]]
    set stacks [dict create VPWR {} VGNDV {}]
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set y [expr {$base + $edge * $at(H)}]
        if {$edge == 0} { incr y $inset }
        if {$edge == $rows} { incr y -$inset }
        dict lappend stacks [expr {$edge % 2 ? "VPWR" : "VGNDV"}] $y
    }
    return $stacks
}

# via stacks at x, under a met3 strap from x1 to x2 over all of them
proc rail_strap {x stacks x1 x2} {
    set inset [wakel::half [parts::u [parts::r met3_line]]]
    foreach y $stacks { parts::via_stack $x $y }
    wakel::paint_rect m3 $x1 [expr {[lindex $stacks 0] - $inset}] $x2 [expr {[lindex $stacks end] + $inset}]
}

# A met3 strap over column 0 gathers the array's VPWR rails and runs down
# over the precharge to the periphery's top VPWR rail, and one over the last
# column gathers the VGNDV rails. Each rail it joins gets a via stack.
proc join_array_rails {periphery rows layout} {
    global column_straps
    lassign $layout width top strips column_x cell_w strip_w base
    set half [wakel::half [parts::u $column_straps(width)]]
    set stacks [rail_stacks $rows $base]
    set rail [wakel::mid {*}[lindex [dict get [periphery_rails $periphery] VPWR] end]]
    dict set stacks VPWR [linsert [dict get $stacks VPWR] 0 $rail]
    foreach name {VPWR VGNDV} x [array_straps $layout] {
        rail_strap $x [dict get $stacks $name] [expr {$x - $half}] [expr {$x + $half}]
    }
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

# The VPWR strap lies over column 0 as in the columns. The VGNDV strap starts
# over the last column and is widened across the last tap strip to the right
# edge, so that the footer, which abuts there, meets VGNDV in met3 anywhere
# along the core's height. Neither strap comes near the left edge, where the
# decoder meets the word lines.
#
# Note that the word lines, both met1 rails and the n-well bands still reach
# both side edges through the outer tap strips, so a neighbour keeps its own
# met1 and n-well off the shared edge except where it means to join them.
proc join_core_rails {rows layout} {
    global column_straps
    lassign $layout width
    set half [wakel::half [parts::u $column_straps(width)]]
    set stacks [rail_stacks $rows 0]
    lassign [array_straps $layout] x_vpwr x_vgndv
    rail_strap $x_vpwr [dict get $stacks VPWR] [expr {$x_vpwr - $half}] [expr {$x_vpwr + $half}]
    rail_strap $x_vgndv [dict get $stacks VGNDV] [expr {$x_vgndv - $half}] $width
}

# The pull-down rails are VGNDV, the straps carry their own VPWR and VGNDV
# labels, and every storage node is named for the benches.
proc label_core {rows layout} {
    upvar #0 wakel::unit unit
    lassign $layout width top strips column_x cell_w strip_w
    set order [label_tile $rows $layout {VPWR VGNDV VPB VNB}]
    set mark [wakel::half $unit(licon)]
    set middle [wakel::half $top]
    lassign [array_straps $layout] x_vpwr
    wakel::port_patch VPWR m3 $x_vpwr $middle $mark $mark $order power inout
    wakel::port_patch VGNDV m3 [expr {$width - [wakel::half $strip_w]}] $middle $mark $mark $order ground inout
    label_storage $rows $layout 0
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

proc build_tile {name} {
    global tiles cores column_tiles
    if {[info exists tiles($name)]} {
        lassign $tiles($name) columns rows
        set parts {wakel_bitcell wakel_tapstrip}
    } elseif {[info exists cores($name)]} {
        lassign $cores($name) columns rows
        set parts {wakel_bitcell wakel_tapstrip}
    } elseif {[info exists column_tiles($name)]} {
        lassign $column_tiles($name) columns rows periphery
        set parts [list wakel_bitcell wakel_tapstrip $periphery]
    } else {
        set known [concat [array names tiles] [array names cores] [array names column_tiles]]
        error "WAKEL_CELL is '$name', not one of: [lsort $known]"
    }
    wakel::load_units
    wakel::plan
    foreach cell $parts {
        if {![file exists build/layout/$cell.mag]} { error "build/layout/$cell.mag is not built" }
    }

    # Subcells are read from build/layout, where the tile is saved beside them.
    addpath build/layout
    wakel::open_cell $name
    if {[info exists tiles($name)]} {
        set layout [draw_tile $columns $rows]
        label_tile $rows $layout
    } elseif {[info exists cores($name)]} {
        set layout [draw_tile $columns $rows]
        join_core_rails $rows $layout
        label_core $rows $layout
    } else {
        set layout [draw_column $columns $rows $periphery]
        label_column $columns $rows $periphery $layout
    }
    select clear

    wakel::save_views $name layout/wakel_tile.tcl
    set um $wakel::rule(grid)
    lassign $layout width top
    puts [format "wakel_tile: %s is %.3f by %.3f um" $name [expr {$width * $um}] [expr {$top * $um}]]
}
