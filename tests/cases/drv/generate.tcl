# ==============================================================================
# generate.tcl
# Writes the DRV stand-in cells and gmin deck cases
# ==============================================================================

# Run it again after any change to benches/drv.sp, because the deck cases
# start from a copy of that deck.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]

source [file join $root tests common.tcl]

proc banner {name} { return [spiceBanner $name tests/cases/drv/generate.tcl] }

# ------------------------------------------------------------------------------
# Stand-in cells
# ------------------------------------------------------------------------------

# Each inverter output is taken through 1 Mohm, so that the bench's 1 kohm
# forcing path overrides it, and loaded by 1 fF for the hold transient.
proc inverter {name input output} {
    set supply "v(VPWR,VGND)"
    set in "v($input,VGND)"
    set curve "$supply / 2 * (1 - tanh(2 * ($in - $supply / 2) / v0))"
    set bump "ripple * max(0, $supply / 20 - abs($in - $supply / 20))"
    return [join [list \
        "B$name n$output VGND V = $curve + $bump + offset" \
        "R$name n$output $output 1meg" \
        "C$name $output VGND 1f"] \n]
}

proc standin {name v0 {ripple 0} {offset 0}} {
    global here
    set text [banner $name.sp]
    append text {
* With S = VPWR - VGND, each inverter drives its output to
*
*   Vout = VGND + S/2 * (1 - tanh(2 * (Vin - VGND - S/2) / v0))
*
* whose gain at the midpoint Vin - VGND = S/2 is exactly -S/v0. The loop
* gain crosses 1 at S = v0, so the cell is bistable exactly above v0, and
* there Q - QB settles to x * v0 with x = (S/v0) * tanh(x). A ripple above 0
* adds a triangle of that slope over the lowest tenth of the input range,
* where the curve is flat, so that the output rises with its input there.
* The midpoint and its gain are left unchanged. An offset shifts the whole
* output, and with it the rails that the cell reaches and its DRV.
}
    append text "\n.subckt wakel_bitcell BL BLB WL Q QB VPWR VGND VPB VNB\n"
    append text [format ".param v0     = %s\n.param ripple = %s\n.param offset = %s\n" $v0 $ripple $offset]
    append text [inverter QB Q QB] \n
    append text [inverter Q QB Q] \n
    append text ".ends wakel_bitcell\n"
    writeFile [file join $here $name.sp] $text
}

# Search and its limits
standin v0_300        0.300
standin v0_449p9      0.4499
standin v0_450p1      0.4501
standin v0_449p99     0.44999
standin v0_450p01     0.45001
standin top_inside    0.6999
standin top_past      0.7001
standin floor_inside  0.0251
standin floor_past    0.0249
standin floor_far     0.010

# The bench flags a rise of more than 0.1 mV for its 1 mV step
standin ripple_inside 0.100 0.08
standin ripple_past   0.100 0.12

# The sweep runs 20 mV past both rails, and a low level more than 20 mV
# under VGND turns the forcing current's sign at the start, so that the
# count of crossings is even
standin offset_inside 0.100 0 -0.019
standin offset_past   0.100 0 -0.021

# The starting-state check asks for |Q - QB| of at least vdd/2, which the
# cell reaches at 1.8 V for v0 up to 1.8 / ln 3 = 1.6384 V
standin weak_inside   1.630
standin weak_past     1.645
standin no_state      2.000

# An unbalanced parenthesis, and a file cut off inside a line
standin garbled 0.300
set path [file join $here garbled.sp]
set handle [open $path]
set text [read $handle]
close $handle
if {![regsub {/ v0\)\) \+ ripple} $text {/ v0) + ripple} text]} {
    error "no parenthesis to remove in $path"
}
writeFile $path $text

standin truncated 0.300
set path [file join $here truncated.sp]
set handle [open $path]
set text [read $handle]
close $handle
writeFile $path [string range $text 0 [expr {[string first "BQB" $text] + 40}]]

# ------------------------------------------------------------------------------
# gmin deck cases
# ------------------------------------------------------------------------------

# Each case is compared with reference.sp, a copy of the DRV deck
set handle [open [file join $root benches drv.sp]]
set reference [read $handle]
close $handle
writeFile [file join $here decks reference.sp] $reference

proc variant {name edits} {
    global here reference
    set lines [split $reference \n]
    foreach {pattern replacement} $edits {
        set found 0
        for {set index 0} {$index < [llength $lines]} {incr index} {
            if {[regexp -- $pattern [lindex $lines $index]]} {
                lset lines $index [regsub -- $pattern [lindex $lines $index] $replacement]
                set found 1
                break
            }
        }
        if {!$found} {
            error "no line of benches/drv.sp matches '$pattern'"
        }
    }
    writeFile [file join $here decks $name.sp] [join $lines \n]
}

set title {^\* wakel_bitcell data-retention voltage$}
set named {^\* drv\.sp$}
set gmin  {^\.options gmin=1e-18 }

variant lowered        [list $title {& at gmin 1e-21} $named {* drv_gmin.sp} $gmin {.options gmin=1e-21 }]
variant gmin_equal     [list $title {& at gmin 1e-21} $named {* drv_gmin.sp}]
variant gmin_other     [list $gmin {.options gmin=1e-17 }]
variant gmin_garbled   [list $gmin {.options gmin=1e-1B }]
variant reltol_changed [list $gmin {.options gmin=1e-21 } {reltol=1e-3} {reltol=1e-4}]
variant search_changed [list $gmin {.options gmin=1e-21 } {^\.csparam halvings = 6$} {.csparam halvings = 7}]
variant line_added     [list $gmin {.options gmin=1e-21 } {^\.end$} ".end\n"]
