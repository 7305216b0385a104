# ==============================================================================
# generate.tcl
# Writes the sense stand-in cells and recorded logs
# ==============================================================================

# Run it again after any change to the record formats of benches/sense.sp or
# benches/sense_cap.sp.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]

source [file join $root tests common.tcl]

proc banner {name} { return [spiceBanner $name tests/cases/sense/generate.tcl] }

proc write {name text} {
    global here
    writeFile [file join $here $name] $text
}

# ------------------------------------------------------------------------------
# Stand-in amplifier
# ------------------------------------------------------------------------------

# Behavioural amplifier: while SAE is low, SA and SAB follow DL and DLB, and
# with SAE high the latch goes to
#
#   SA = vdd/2 * (1 + polarity * tanh((DL - DLB - offset) / width))
#
# and SAB to its complement. DOUT is vdd - SAB, or held at ground.
proc amplifier {offset {width 1e-5} {polarity 1} {dout "v(VPWR,VGND) - v(SAB,VGND)"}} {
    set blend "v(SAE,VGND) / v(VPWR,VGND)"
    set latch "0.5 * v(VPWR,VGND) * (1 + $polarity * tanh((v(DL,DLB) - $offset) / $width))"
    set antilatch "0.5 * v(VPWR,VGND) * (1 - $polarity * tanh((v(DL,DLB) - $offset) / $width))"
    return [join [list \
        ".subckt wakel_sense_amp DL DLB SAE PCHB DOUT VPWR VGND" \
        "SPCH  VPWR DL  VGND PCHB precharge" \
        "SPCHB VPWR DLB VGND PCHB precharge" \
        ".model precharge sw vt=-0.9 vh=0.1 ron=1k roff=1e15" \
        "CIN   DL  VGND 2f" \
        "CINB  DLB VGND 2f" \
        "BSA   SA  VGND V = (1 - $blend) * v(DL,VGND) + $blend * $latch" \
        "BSAB  SAB VGND V = (1 - $blend) * v(DLB,VGND) + $blend * $antilatch" \
        "BOUT  DOUT VGND V = $dout" \
        ".ends wakel_sense_amp"] \n]
}

# ------------------------------------------------------------------------------
# Stand-in periphery
# ------------------------------------------------------------------------------

# The amplifier plus linear capacitors, so that the line capacitance beyond
# the amplifier's own input is exactly cdl + coupling on DL and cdlb +
# coupling on DLB. extra holds more element lines.
proc periphery {cdl cdlb coupling {extra {}} {line DL}} {
    set lines [list \
        ".subckt wakel_periphery BL0 BLB0 BL1 BLB1 PCHB SEL0 SEL1 SAE WE DIN DOUT VPWR VGND" \
        "xsense $line DLB SAE PCHB DOUT VPWR VGND wakel_sense_amp" \
        "CDL  $line VGND $cdl" \
        "CDLB DLB VGND $cdlb" \
        "CX   $line DLB $coupling"]
    return [join [concat $lines $extra [list ".ends wakel_periphery"]] \n]
}

proc netlist {name about amplifier periphery} {
    write $name.spice "[banner $name.spice]\n* $about\n\n$amplifier\n\n$periphery\n"
}

set standard [periphery 3f 2.5f 0.5f]

netlist offset_plus   "Offset +23.4 mV, DL carries 3.5 fF and DLB 3.0 fF" [amplifier 0.0234] $standard
netlist offset_minus  "Offset -37.2 mV" [amplifier -0.0372] $standard
netlist beyond_plus   "Offset +170 mV, past the sense differential" [amplifier 0.170] $standard
netlist beyond_minus  "Offset -170 mV, past the sense differential" [amplifier -0.170] $standard
netlist inverted      "Latch that decides the wrong way at every differential" [amplifier 0.0 1e-5 -1] $standard
netlist unresolved    "Latch whose gain leaves SA and SAB 0.27 V apart at 150 mV" [amplifier 0.0 1.0] $standard
netlist dout_low      "DOUT held at ground" [amplifier 0.0234 1e-5 1 0] $standard
netlist select_on     "A select left on, 10 kohm from DL to BL0" [amplifier 0.0234] \
    [periphery 3f 2.5f 0.5f {"RSEL DL BL0 10k"}]
netlist no_data_line  "Data line named D_L, not DL" [amplifier 0.0234] [periphery 3f 2.5f 0.5f {} D_L]
netlist cap_inside    "DL carries 49.5 fF beyond the amplifier, inside the 50 fF bound" [amplifier 0.0234] \
    [periphery 49f 2.5f 0.5f]
netlist cap_past      "DL carries 50.5 fF beyond the amplifier, past the 50 fF bound" [amplifier 0.0234] \
    [periphery 50f 2.5f 0.5f]
netlist cap_negative  "Periphery whose DL carries less than the amplifier's own input" [amplifier 0.0234] \
    [join [list \
        ".subckt wakel_periphery BL0 BLB0 BL1 BLB1 PCHB SEL0 SEL1 SAE WE DIN DOUT VPWR VGND" \
        "CDL  DL  VGND 1f" \
        "CDLB DLB VGND 1f" \
        ".ends wakel_periphery"] \n]
netlist no_periphery  "The amplifier alone" [amplifier 0.0234] ""
netlist garbled       "A periphery line that ngspice cannot read" [amplifier 0.0234] \
    [periphery 3f 2.5f 0.5f {"CBAD DL"}]

write header.spice "[banner header.spice]\n.temp 27\n.param vdd=1.8\n"

# ------------------------------------------------------------------------------
# Recorded logs of the capacitance deck
# ------------------------------------------------------------------------------

# Periphery and amplifier capacitances in fF and the DC currents in A
proc capacitanceLog {name entries {tail "done"}} {
    set text ""
    foreach {source farads before after} $entries {
        append text [format "capacitance %s %s %s %s\n" $source $farads $before $after]
    }
    write $name.txt "$text$tail\n"
}

set leak {1.2e-12 1.1e-12}
capacitanceLog cap_good     [list vpdl 5.5E-15 {*}$leak vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_inside   [list vpdl 51.9995E-15 {*}$leak vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_past     [list vpdl 52.0005E-15 {*}$leak vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_zero     [list vpdl 5.5E-15 {*}$leak vpdlb 2E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_current_inside [list vpdl 5.5E-15 -0.999E-6 1e-12 vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_current_past   [list vpdl 5.5E-15 -1.001E-6 1e-12 vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_missing  [list vpdl 5.5E-15 {*}$leak vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak]
capacitanceLog cap_twice    [list vpdl 5.5E-15 {*}$leak vpdl 5.5E-15 {*}$leak vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_garbled  [list vpdl 5.5E-15 {*}$leak vpdlb 5.O0E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_nan      [list vpdl 5.5E-15 {*}$leak vpdlb nan {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak]
capacitanceLog cap_truncated [list vpdl 5.5E-15 {*}$leak vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak] ""
capacitanceLog cap_error    [list vpdl 5.5E-15 {*}$leak vpdlb 5E-15 {*}$leak vsdl 2E-15 {*}$leak vsdlb 2E-15 {*}$leak] \
    "Error: no such vector current1\ndone"

# ------------------------------------------------------------------------------
# Recorded logs of the sense deck
# ------------------------------------------------------------------------------

# A resolved record at probe mV for an amplifier of the given offset
proc record {kind probe offset} {
    set high [expr {$probe > $offset}]
    set sa [expr {$high ? 1.8 : 1.2e-6}]
    set sab [expr {$high ? 3.5e-7 : 1.8}]
    set dout [expr {$high ? 1.79999 : 6.9e-7}]
    return [format "%s %.6g %s %s %s %.6g 1.8 1.8" $kind $probe $dout $sa $sab $probe]
}

# The deck's own search, with an offset of 12.3 mV unless given
proc senseLog {name {offset 12.3} {edits {}} {tail "done"}} {
    set low -159.84375
    set high 160.15625
    set lines [list "search 160 10 150 320 1.8"]
    lappend lines [record sense 150 $offset] [record sense -150 $offset]
    for {set step 0} {$step < 10} {incr step} {
        set probe [expr {($low + $high) / 2}]
        lappend lines [record bisect $probe $offset]
        if {$probe > $offset} {
            set high $probe
        } else {
            set low $probe
        }
    }
    foreach {index line} $edits {
        if {$line eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            lset lines $index $line
        }
    }
    write $name.txt "[join $lines \n]\n$tail\n"
}

senseLog sense_good
senseLog sense_wrong_plus 12.3 {1 {sense 150 6.9e-7 1.2e-6 1.8 150 1.8 1.8}}
senseLog sense_wrong_minus 12.3 {2 {sense -150 1.79999 1.8 3.5e-7 -150 1.8 1.8}}
senseLog sense_wrong_both 12.3 {1 {sense 150 6.9e-7 1.2e-6 1.8 150 1.8 1.8} 2 {sense -150 1.79999 1.8 3.5e-7 -150 1.8 1.8}}
senseLog sense_unresolved 12.3 {1 {sense 150 0.91 0.95 0.85 150 1.8 1.8}}
senseLog sense_truncated 12.3 {} ""
senseLog sense_garbled 12.3 {6 {bisect 20.1562 1.8 1.8O 3.5e-7 20.1562 1.8 1.8}}
senseLog sense_short_record 12.3 {6 {bisect 20.1562 1.8 1.8 3.5e-7 20.1562 1.8}}
senseLog sense_error 12.3 {} "Error: no such vector at_sab\ndone"
senseLog sense_no_search 12.3 {0 {}}
senseLog sense_step_missing 12.3 {11 {}}
senseLog sense_off_probe 12.3 {6 {bisect 21.1562 1.8 1.8 3.5e-7 21.1562 1.8 1.8}}
senseLog sense_precharge_short 12.3 {1 {sense 150 1.79999 1.8 3.5e-7 150 1.789 1.8}}
senseLog sense_input_inside 12.3 {1 {sense 150 1.79999 1.8 3.5e-7 151.69 1.8 1.8}}
senseLog sense_input_off 12.3 {1 {sense 150 1.79999 1.8 3.5e-7 151.71 1.8 1.8}}

# ------------------------------------------------------------------------------
# Command logs for the offset comparison
# ------------------------------------------------------------------------------

proc commandLog {name figures} {
    set text "note: the offset is the DL minus DLB differential above which the latch sets SA high and DOUT to 1\n"
    foreach {figure value} $figures {
        append text "$figure = $value\n"
    }
    write $name.txt $text
}

commandLog compare_good    {dl_cap_ff 4.1850 dlb_cap_ff 4.1845 errors 0 offset_mv 6.5623 ramp_offset_mv 6.6590}
commandLog compare_no_ramp {dl_cap_ff 4.1850 dlb_cap_ff 4.1845 errors 0 offset_mv 6.5623}
commandLog compare_twice   {errors 0 offset_mv 6.5623 offset_mv 6.5623 ramp_offset_mv 6.6590}
commandLog compare_garbled {errors 0 offset_mv 6.5623 ramp_offset_mv 6.65g0}
