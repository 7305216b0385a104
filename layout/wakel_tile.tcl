# ==============================================================================
# wakel_tile.tcl
# Bitcell tiles built from the row cells
# ==============================================================================

source [file join [file dirname [info script]] wakel_cell.tcl]

# Bitcell columns between two tap strips. The datasheet's tap rule, half the
# strip pitch, follows from this count.
set tap_columns 4

# columns and rows of each tile
array set tiles {
    wakel_array4x4  {4 4}
}

# ------------------------------------------------------------------------------
# Tile
# ------------------------------------------------------------------------------

proc draw_tile {columns rows} {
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
        set y [expr {$row * $height}]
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

    property FIXED_BBOX "0 0 $width $top"
    property LEFclass BLOCK
    return [list $width $top $strips $column_x $cell_w $strip_w]
}

# Every port is labelled on metal in the top cell. The rails of each row are
# separate pieces, which the level above joins.
proc label_tile {rows layout} {
    upvar #0 wakel::at at wakel::unit unit
    lassign $layout width top strips column_x cell_w strip_w
    set order {}
    foreach column [lsearch -all $column_x *] {
        lappend order BL$column BLB$column
    }
    for {set row 0} {$row < $rows} {incr row} { lappend order WL$row }
    lappend order VPWR VGND VPB VNB

    set v [wakel::half $unit(via1)]
    set mark [wakel::half $unit(licon)]
    set height $at(H)
    set end $at(end)
    set middle [wakel::mid $at(P0) $at(P1)]
    foreach x $column_x column [lsearch -all $column_x *] {
        set left [expr {$x + $end}]
        set right [expr {$x + $cell_w - $end}]
        lassign [expr {$column % 2 ? [list $right $left] : [list $left $right]}] bl blb
        wakel::port_patch BL$column  m2 $bl  $middle $v $mark $order signal inout
        wakel::port_patch BLB$column m2 $blb $middle $v $mark $order signal inout
    }

    set strip [lindex $strips 0]
    set centre [expr {$strip + [wakel::half $strip_w]}]
    set line [wakel::half [expr {$at(wl_top) - $at(wl_bottom)}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $height}]
        set wl [expr {$row % 2 ? $y + $height - [wakel::mid $at(wl_bottom) $at(wl_top)] \
                                : $y + [wakel::mid $at(wl_bottom) $at(wl_top)]}]
        wakel::port_patch WL$row m1 $centre $wl $mark $line $order signal input
    }

    # rails: VGND at even row edges, VPWR at odd ones
    set rail $unit(rail)
    for {set edge 0} {$edge <= $rows} {incr edge} {
        set name [expr {$edge % 2 ? "VPWR" : "VGND"}]
        set y [expr {$edge * $height}]
        set low [expr {$edge == 0 ? 0 : $y - $rail}]
        set high [expr {$edge == $rows ? $y : $y + $rail}]
        wakel::port_patch $name m1 $centre [wakel::mid $low $high] $mark [wakel::half [expr {$high - $low}]] \
            $order [expr {$name eq "VPWR" ? "power" : "ground"}] inout
    }

    # Body straps, as wakel_tapstrip draws them. The straps of different
    # strips meet only through the wells, so each is labelled.
    set edge [wakel::half $unit(met2_space)]
    set strap [wakel::half $unit(met2_width)]
    foreach strip $strips {
        set vnb [expr {$strip + $edge + $strap}]
        set vpb [expr {$strip + $strip_w - $edge - $strap}]
        wakel::port_patch VNB m2 $vnb [wakel::half $height] $strap $mark $order ground inout
        wakel::port_patch VPB m2 $vpb [expr {$height + [wakel::half $height]}] $strap $mark $order power inout
    }
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

proc build_tile {name} {
    global tiles
    if {![info exists tiles($name)]} {
        error "WAKEL_CELL is '$name', not one of: [lsort [array names tiles]]"
    }
    lassign $tiles($name) columns rows
    wakel::load_units
    wakel::plan
    foreach cell {wakel_bitcell wakel_tapstrip} {
        if {![file exists build/layout/$cell.mag]} { error "build/layout/$cell.mag is not built" }
    }

    # Subcells are read from build/layout, where the tile is saved beside them.
    addpath build/layout
    wakel::open_cell $name
    set layout [draw_tile $columns $rows]
    label_tile $rows $layout
    select clear

    wakel::save_views $name layout/wakel_tile.tcl
    set um $wakel::rule(grid)
    lassign $layout width top
    puts [format "wakel_tile: %s is %.3f by %.3f um" $name [expr {$width * $um}] [expr {$top * $um}]]
}
