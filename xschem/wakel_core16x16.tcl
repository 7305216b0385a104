# ==============================================================================
# wakel_core16x16.tcl
# Writes the schematic and symbol of the 16x16 core
# ==============================================================================

# usage: tclsh xschem/wakel_core16x16.tcl

set columns 16
set rows    16
set strips  5
set folder  [file dirname [file normalize [info script]]]
set name    wakel_core16x16

proc ports {} {
    global columns rows
    set signals {}
    for {set column 0} {$column < $columns} {incr column} { lappend signals BL$column BLB$column }
    for {set row 0} {$row < $rows} {incr row} { lappend signals WL$row }
    return [list $signals {VPWR VGNDV VPB VNB}]
}

proc banner {file description} {
    set rule [string repeat = 78]
    return "v {xschem version=3.4.7 file_version=1.2\n* $rule\n* $file\n* $description\n* $rule\n}\nG {}"
}

# a bus pin of an instance, its label pin and the wire between them
proc bus_pin {lines side x y instance pin label} {
    upvar $lines text
    set end [expr {$side eq "left" ? $x - 30 : $x + 30}]
    set flip [expr {$side eq "left" ? 0 : 1}]
    lappend text "N [expr {min($x, $end)}] $y [expr {max($x, $end)}] $y {lab=$label}"
    lappend text "C {devices/lab_pin.sym} $end $y 0 $flip {name=l_${instance}_$pin lab=$label}"
}

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

proc schematic {} {
    global columns rows strips name
    lassign [ports] signals rails
    set cells [expr {$columns * $rows}]
    set text [list [banner $name.sch "16x16 bitcell core, written by xschem/wakel_core16x16.tcl"]]
    lappend text "K {}" "V {}" "S {}" "E {}"
    lappend text "T {Written by xschem/wakel_core16x16.tcl, which is edited and run instead of this file.\
Cell index is 16 times the row plus the column. Odd columns are mirrored and odd rows flipped in the layout.\
The pull-down rails are VGNDV, apart from the substrate VNB.} 40 -1620 0 0 0.3 0.3 {}"

    set y -1560
    set count 0
    foreach port [concat $signals $rails] {
        incr count
        lappend text "C {devices/iopin.sym} 40 $y 0 0 {name=p$count lab=$port}"
        incr y 30
    }

    # bitcells, highest index first as xschem expands a bus instance
    foreach pin {BL BLB WL Q QB} { set labels($pin) {} }
    for {set index [expr {$cells - 1}]} {$index >= 0} {incr index -1} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        lappend labels(BL) BL$column
        lappend labels(BLB) BLB$column
        lappend labels(WL) WL$row
        lappend labels(Q) Q${row}_$column
        lappend labels(QB) QB${row}_$column
    }
    lappend text "C {wakel_bitcell.sym} 520 0 0 0 {name=Xcell\[[expr {$cells - 1}]:0\]}"
    set y -50
    foreach pin {BL BLB WL Q QB} {
        bus_pin text left 420 $y cell $pin [join $labels($pin) ,]
        incr y 20
    }
    set y -50
    foreach pin {VPWR VGND VPB VNB} net $rails {
        bus_pin text right 620 $y cell $pin $net
        incr y 20
    }

    # tap strips, five in each row
    lappend text "C {wakel_tapstrip.sym} 520 200 0 0 {name=Xstrip\[[expr {$strips * $rows - 1}]:0\]}"
    set y 170
    foreach pin {VPWR VGND VPB VNB} net $rails {
        bus_pin text right 590 $y strip $pin $net
        incr y 20
    }
    return [join $text \n]
}

# ------------------------------------------------------------------------------
# Symbol
# ------------------------------------------------------------------------------

proc symbol {} {
    global name
    lassign [ports] signals rails
    set top -500
    set bottom [expr {$top + 20 * ([llength $signals] + 1)}]
    set text [list [banner $name.sym "Symbol of the 16x16 bitcell core, written by wakel_core16x16.tcl"]]
    lappend text "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}"
    lappend text "L 4 -80 $top 80 $top {}" "L 4 80 $top 80 $bottom {}" \
                 "L 4 -80 $bottom 80 $bottom {}" "L 4 -80 $top -80 $bottom {}"

    set pins {}
    set words {}
    foreach side {left right} group [list $signals $rails] {
        set y [expr {$top + 20}]
        foreach port $group {
            if {$side eq "left"} {
                lappend text "L 4 -100 $y -80 $y {}"
                lappend pins "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$port dir=inout}"
                lappend words "T {$port} -75 [expr {$y - 4}] 0 0 0.2 0.2 {}"
            } else {
                lappend text "L 4 80 $y 100 $y {}"
                lappend pins "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$port dir=inout}"
                lappend words "T {$port} 75 [expr {$y - 4}] 0 1 0.2 0.2 {}"
            }
            incr y 20
        }
    }
    lappend text {*}$pins {*}$words
    lappend text "T {@symname} -75 [expr {$bottom + 5}] 0 0 0.25 0.25 {}" \
                 "T {@name} -75 [expr {$top - 25}] 0 0 0.25 0.25 {}"
    return [join $text \n]
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

foreach {suffix body} [list sch [schematic] sym [symbol]] {
    set channel [open [file join $folder $name.$suffix] w]
    puts $channel $body
    close $channel
}
