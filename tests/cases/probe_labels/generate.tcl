# ==============================================================================
# generate.tcl
# Writes the layouts of the probe-label tests
# ==============================================================================

# Run it again after any change to the nets that the column benches probe.

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]

source [file join $root tests common.tcl]
source [file join $root checks probe_labels.tcl]

# A layout holding one label for each name, in the form Magic saves
proc layout {names {end 1}} {
    set text "magic\ntech sky130A\nmagscale 1 2\n<< labels >>\n"
    set y 0
    foreach name $names {
        append text "rlabel metal2 0 $y 34 [expr {$y + 34}] 0 $name\n"
        incr y 100
    }
    if {$end} { append text "<< end >>\n" }
    return $text
}

set nets [probedNets 2]
writeFile [file join $here good.mag] [layout $nets]
writeFile [file join $here lower_case.mag] [layout [lmap net $nets {string tolower $net}]]
writeFile [file join $here missing_storage.mag] [layout [lsearch -all -inline -not -exact $nets QB15_1]]
writeFile [file join $here missing_data_line.mag] [layout [lsearch -all -inline -not -exact $nets DLB]]
writeFile [file join $here truncated.mag] [layout $nets 0]
writeFile [file join $here garbled.mag] [layout [concat $nets {{Q15 0}}]]
writeFile [file join $here no_label.mag] [layout {}]
