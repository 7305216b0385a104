# ==============================================================================
# wakel_draw.tcl
# Rules, shapes and views shared by every cell family
# ==============================================================================

namespace eval wakel {
    variable rule
    variable choice
    variable unit
    variable shapes
    variable hints
}

# ------------------------------------------------------------------------------
# Design rules
# ------------------------------------------------------------------------------

# SKY130 logic rules in um, as Magic's full style and the kit's KLayout deck
# check them. via1 is Magic's drawn via, the cut with its 0.055 um border.
array set wakel::rule {
    grid            0.005
    gate_width      0.42
    gate_length     0.15
    diff_space      0.27
    diff_licon      0.04
    diff_licon_end  0.06
    diff_overhang   0.25
    tap_licon_end   0.12
    poly_space      0.21
    poly_endcap     0.13
    poly_diff       0.075
    poly_licon      0.05
    poly_licon_end  0.08
    licon           0.17
    licon_space     0.17
    licon_gate      0.055
    pcon_ndiff      0.19
    pcon_pdiff      0.235
    npc_licon       0.10
    npc_space       0.27
    li_space        0.17
    li_licon_end    0.08
    met1_mcon       0.03
    met1_mcon_end   0.06
    met1_space      0.14
    via1            0.26
    via1_end        0.03
    met2_width      0.14
    met2_space      0.14
    nwell_width     0.84
    nwell_ndiff     0.34
    nwell_pdiff     0.18
    nwell_ntap      0.18
    ptap_nwell      0.13
    implant_diff    0.125
    implant_space   0.38
}

# ------------------------------------------------------------------------------
# Library choices
# ------------------------------------------------------------------------------

# rail is the half of a VPWR or VGND rail that lies in one row.
array set wakel::choice {
    rail        0.24
    site_width  0.04
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------

# Everything below is in Magic internal units of 5 nm, so that every vertex
# stays on the manufacturing grid.
proc wakel::units {name um} {
    variable rule
    if {![string is double -strict $um] || $um <= 0} {
        error "$name is $um, not a positive length in um"
    }
    set count [expr {$um / $rule(grid)}]
    if {abs($count - round($count)) > 1e-6} {
        error "$name is $um um, off the $rule(grid) um grid"
    }
    return [expr {int(round($count))}]
}

proc wakel::half {value} {
    if {$value % 2} { error "odd length $value has no half on the grid" }
    return [expr {$value / 2}]
}

proc wakel::mid {a b} { return [expr {($a + $b) / 2}] }

proc wakel::max {args} { ::tcl::mathfunc::max {*}$args }
proc wakel::min {args} { ::tcl::mathfunc::min {*}$args }

proc wakel::load_rules {} {
    variable rule
    variable choice
    variable unit
    foreach table {rule choice} {
        foreach {key value} [array get $table] {
            set unit($key) [units $key $value]
        }
    }
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

# Shapes are collected and painted layer by layer, so that contacts land on
# finished diffusion, poly and li.
proc wakel::start {} {
    variable shapes
    variable hints
    array unset shapes
    array unset hints
}

proc wakel::add {layer x1 y1 x2 y2} {
    variable shapes
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    if {$x1 == $x2 || $y1 == $y2} return
    lappend shapes($layer) [list $x1 $y1 $x2 $y2]
}

proc wakel::hint {layer x1 y1 x2 y2} {
    variable hints
    lappend hints($layer) $x1 $y1 $x2 $y2
}

# a square cut centred on (x, y), with its size taken from the rules
proc wakel::cut {layer x y} {
    variable unit
    set side [expr {$layer in {via1} ? $unit(via1) : $unit(licon)}]
    set h [half $side]
    add $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc wakel::commit {} {
    variable shapes
    variable hints
    foreach layer {pwell nwell ndiff pdiff psd nsd poly nmos pmos pmoshvt li
                   ndc pdc psc nsc pc mcon m1 via1 m2 via2 m3} {
        if {![info exists shapes($layer)]} continue
        foreach rect $shapes($layer) {
            box values {*}$rect
            paint $layer
        }
    }
    foreach layer [array names hints] {
        property MASKHINTS_$layer $hints($layer)
    }
}

# Labels are small marks that never overlap, since Magic makes a port of the
# one label under the box. The LEF pin still takes the whole net.
proc wakel::pin {name layer x y order use direction {size 0}} {
    variable unit
    if {$size == 0} { set size $unit(licon) }
    set h [half $size]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    label $name c $layer
    port make [expr {[lsearch -exact $order $name] + 1}]
    port use $use
    port class $direction
}

# li over a diffusion contact, long in y unless told otherwise
proc wakel::contact_li {x y {long y}} {
    variable unit
    set h [half $unit(licon)]
    set e [expr {$h + $unit(li_licon_end)}]
    if {$long eq "x"} {
        add li [expr {$x - $e}] [expr {$y - $h}] [expr {$x + $e}] [expr {$y + $h}]
    } else {
        add li [expr {$x - $h}] [expr {$y - $e}] [expr {$x + $h}] [expr {$y + $e}]
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Rows alternate upright and flipped so that neighbours share their rails, and
# columns alternate upright and mirrored so that neighbours share their bit-line
# side. Magic puts the lower-left corner of the placed cell at the box.
proc wakel::place {cell x y mirrored flipped} {
    set orient [expr {$flipped ? ($mirrored ? "180" : "v") : ($mirrored ? "h" : "0")}]
    box values $x $y $x $y
    getcell $cell $orient
    set placed [box values]
    select clear
    return $placed
}

proc wakel::cell_width {cell} {
    box values 0 0 0 0
    getcell $cell
    lassign [box values] x1 y1 x2 y2
    delete
    select clear
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a small metal patch with a port label on it
proc wakel::port_patch {name layer x y half_width half_height order use direction} {
    box values [expr {$x - $half_width}] [expr {$y - $half_height}] \
               [expr {$x + $half_width}] [expr {$y + $half_height}]
    paint $layer
    label $name c $layer
    port make [expr {[lsearch -exact $order $name] + 1}]
    port use $use
    port class $direction
}

# a net name on a small patch of its own layer, without a port
proc wakel::probe_patch {name layer x y} {
    variable unit
    set mark [half $unit(licon)]
    box values [expr {$x - $mark}] [expr {$y - $mark}] [expr {$x + $mark}] [expr {$y + $mark}]
    paint $layer
    label $name c $layer
}

proc wakel::paint_rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

proc wakel::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc wakel::clear_views {name} {
    file mkdir build/layout build/lef
    foreach stale [list build/layout/$name.mag build/layout/$name.gds build/lef/$name.lef] {
        file delete -force $stale
    }
}

# A fresh edit cell with its old views deleted, on Magic's internal grid
proc wakel::open_cell {name} {
    clear_views $name
    if {[cellname list exists $name]} { error "cell $name is already loaded" }
    load $name -silent
    snap internal
}

# Saving under a path would rename the cell, so the cell is saved from its
# folder. fix_saved, when given, mends the saved .mag before the GDS is written.
# family is the generator file of the cell's family, named in the LEF banner.
proc wakel::save_views {name family {fix_saved ""}} {
    set mag build/layout/$name.mag
    set here [pwd]
    cd build/layout
    if {[catch {save $name} problem]} {
        cd $here
        error $problem
    }
    cd $here
    if {$fix_saved ne ""} { $fix_saved $mag }
    gds write build/layout/$name.gds
    lef write build/lef/$name.lef
    mark_generated build/lef/$name.lef $family

    foreach view [list $mag build/layout/$name.gds build/lef/$name.lef] {
        if {![file exists $view]} { error "$view was not written" }
    }
}

proc wakel::mark_generated {path family} {
    set text [read_file $path]
    set channel [open $path w]
    puts $channel "# Generated by layout/wakel_build.tcl from $family with Magic's lef write. Do not edit."
    puts -nonewline $channel $text
    close $channel
}

# Magic keeps mask hints set from Tcl but saves them without their
# rectangles, so they are written into the saved file here.
proc wakel::patch_hints {mag} {
    variable hints
    set text [read_file $mag]
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$mag is not in internal units, so its mask hints can't be written"
    }
    foreach layer [array names hints] {
        set line "string MASKHINTS_$layer"
        set count [regsub -line "^$line *\$" $text "$line $hints($layer)" text]
        if {$count != 1} { error "$mag holds no $line line" }
    }
    set channel [open $mag w]
    puts -nonewline $channel $text
    close $channel
}
