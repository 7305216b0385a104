# ==============================================================================
# generate.tcl
# Writes the budget tests' stand-in blocks
# ==============================================================================

# Run it again after any change to the ports of the three blocks. Every
# stand-in leaks through resistors whose currents are known by hand at
# 1.8 V, and holds one MOSFET, so that the bench finds a device to bound
# gmin with.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]

source [file join $root tests common.tcl]

set generator tests/cases/budget/generate.tcl
set rows      16
set columns   16

proc standin {name description cell ports body} {
    global here generator
    set text [spiceBanner $name $generator]
    append text "* $description\n\n"
    append text ".subckt $cell [join $ports]\n$body"
    append text "M1 VGND_DEVICE VGND_DEVICE VGND_DEVICE VGND_DEVICE nfet_standin\n"
    append text "RDEVICE VGND_DEVICE 0 1k\n.ends $cell\n"
    writeFile [file join $here $name] $text
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

proc coreStandin {name description {flipped {}}} {
    global rows columns
    set ports {}
    for {set column 0} {$column < $columns} {incr column} { lappend ports BL$column BLB$column }
    for {set row 0} {$row < $rows} {incr row} { lappend ports WL$row }
    lappend ports VPWR VGNDV VPB VNB

    # 1.8 nA from VPWR, 0.9 nA from VPB and 56.25 pA from each of the 32
    # bit lines
    set body "RSUPPLY VPWR VGNDV 1e9\nRWELL VPB VNB 2e9\n"
    for {set column 0} {$column < $columns} {incr column} {
        append body "RBL$column BL$column VGNDV 32e9\nRBLB$column BLB$column VGNDV 32e9\n"
    }

    # Each storage node is held through a piece of its net, as in an
    # extracted core
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set one [expr {($row + $column) % 2 == 0}]
            if {[list $row $column] in $flipped} { set one [expr {!$one}] }
            set cell ${row}_$column
            append body "RQ$cell q$cell q${cell}__piece 10\n"
            append body "RQB$cell qb$cell qb${cell}__piece 10\n"
            append body "RHQ$cell q${cell}__piece [expr {$one ? "VPWR" : "VGNDV"}] 1k\n"
            append body "RHQB$cell qb${cell}__piece [expr {$one ? "VGNDV" : "VPWR"}] 1k\n"
        }
    }
    standin $name $description wakel_core16x16 $ports $body
}

coreStandin standin_core.spice "Core that holds the checkerboard"
coreStandin standin_core_flipped.spice "Core whose cell of row 3, column 5 holds the opposite of the checkerboard" {{3 5}}

# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

proc decoderStandin {name description {raised ""}} {
    global rows
    set ports {ADDR1 ADDR2 ADDR3 ADDR4 WLEN}
    for {set row 0} {$row < $rows} {incr row} { lappend ports WL$row }
    lappend ports VPWR VGND

    # 1.8 nA from VPWR
    set body "RSUPPLY VPWR VGND 1e9\n"
    for {set row 0} {$row < $rows} {incr row} {
        append body "RWL$row WL$row [expr {$row eq $raised ? "VPWR" : "VGND"}] 1k\n"
    }
    standin $name $description wakel_row_decoder $ports $body
}

decoderStandin standin_decoder.spice "Decoder with every word line low"
decoderStandin standin_decoder_raised.spice "Decoder that raises WL3" 3

# ------------------------------------------------------------------------------
# Periphery
# ------------------------------------------------------------------------------

proc peripheryStandin {name description {extra ""} {low ""}} {
    set ports {BL0 BLB0 BL1 BLB1 PCHB SEL0 SEL1 SAE WE DIN DOUT VPWR VGND}

    # 0.5 nA from VPWR
    set body "RSUPPLY VPWR VGND 3.6e9\n"
    foreach line {BL0 BLB0 BL1 BLB1} {
        append body "RPRE$line $line [expr {$line eq $low ? "VGND" : "VPWR"}] 1k\n"
    }
    append body "RDOUT DOUT VGND 1k\n$extra"
    standin $name $description wakel_periphery $ports $body
}

peripheryStandin standin_periphery.spice "Periphery with its bit lines precharged"
peripheryStandin standin_periphery_sinking.spice "Periphery that drives 1 nA into VPWR" "ISINK VGND VPWR 1n\n"
peripheryStandin standin_periphery_floating.spice "Periphery whose BL1 is pulled low" "" BL1
peripheryStandin standin_periphery_garbled.spice "Periphery with a MOSFET of a model that no kit holds" \
    "MBAD DOUT VGND VGND VGND nfet_nokit\n"
