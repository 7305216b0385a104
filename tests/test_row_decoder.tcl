# ==============================================================================
# test_row_decoder.tcl
# Unit tests of the row decoder's tables and schematic
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl
foreach file {wakel_draw.tcl wakel_parts.tcl wakel_row.tcl} {
    source [file join layout $file]
}
set failed 0

# ------------------------------------------------------------------------------
# Logic of the tables
# ------------------------------------------------------------------------------

# Evaluates the predecoder's gates row by row, each row's inputs settled by
# the rows below, then the stages. Returns the word lines that are high.
proc word_lines {address enable} {
    set value(WLEN) $enable
    for {set bit 1} {$bit <= 4} {incr bit} {
        set value(ADDR$bit) [expr {($address >> ($bit - 1)) & 1}]
    }
    set gates [concat {*}$row::predecoder]
    while {[llength $gates]} {
        set waiting {}
        foreach gate $gates {
            lassign $gate kind x inputs output
            if {[llength [lmap net $inputs {expr {[info exists value($net)] ? $net : [continue]}}]] != [llength $inputs]} {
                lappend waiting $gate
                continue
            }
            set bits [lmap net $inputs {set value($net)}]
            switch $kind {
                inv  { set value($output) [expr {!$bits}] }
                nor  { set value($output) [expr {!([lindex $bits 0] || [lindex $bits 1])}] }
                and2 { set value($output) [expr {[lindex $bits 0] && [lindex $bits 1]}] }
            }
        }
        if {[llength $waiting] == [llength $gates]} { error "the predecoder's gates wait on each other" }
        set gates $waiting
    }
    set high {}
    for {set r 0} {$r < $row::rows} {incr r} {
        lassign [row::stage_lines $r] first second
        if {$value($first) && $value($second)} { lappend high $r }
    }
    return $high
}

for {set address 0} {$address < 16} {incr address} {
    expectReturn "address_$address" {word_lines $address 1} $address
}
expectReturn enable_low {
    set high {}
    for {set address 0} {$address < 16} {incr address} { lappend high {*}[word_lines $address 0] }
    set high
} {}

# every pin of the predecoder has a lane and every net across rows a track
expectReturn lanes_per_pin {
    set counts {}
    foreach gates $row::predecoder lanes $row::predecoder_lanes {
        set pins 0
        foreach gate $gates {
            incr pins [expr {[lindex $gate 0] eq "inv" ? 2 : 3}]
        }
        lappend counts [expr {$pins - [llength $lanes]}]
    }
    lsort -unique $counts
} 0

# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

# The committed schematic and symbol are what the script writes from the
# generator's tables now.
set folder [file join build tests row_decoder]
file mkdir $folder
if {[catch {exec tclsh xschem/wakel_row_decoder_sch.tcl $folder 2>@1} problem]} {
    report schematic_written "the script failed: $problem"
} else {
    foreach name {wakel_row_decoder.sch wakel_row_decoder.sym} {
        set written [wakel::read_file [file join $folder $name]]
        set committed [wakel::read_file [file join xschem $name]]
        report schematic_current_[string range [file extension $name] 1 end] \
            [expr {$written eq $committed ? "" : "xschem/$name differs from what xschem/wakel_row_decoder_sch.tcl writes"}]
    }
}

exit [expr {$failed > 0}]
