# ==============================================================================
# repeat_sample.tcl
# One mismatch sample of the hold bench, run twice
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim, for
# example --schematic.

source [file join [file dirname [info script]] common.tcl]

set config  signoff/wakel_bitcell.toml
set folder  build/signoff/wakel_bitcell.sim.hold/spec/hold/tt_temp_27.0_vdd_1.8_sample_1
set figures {snm_mv snmh_mv snml_mv}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# signoff sim takes no single sample, so seeds 1 and 2 are run and seed 1 is
# read. It empties its folder on every run, so the figures are read before
# the next run starts.
proc sample {} {
    global config folder figures argv
    set command [list signoff sim -j 2 $config hold --corner tt --at temp=27 --at vdd=1.8 --samples 2 {*}$argv]

    # A post.log of an earlier call must never stand in for this one
    file delete -force build/signoff/wakel_bitcell.sim.hold
    lassign [runEchoed $command] status
    if {$status} {
        fail "signoff sim failed"
    }
    if {![file isfile $folder/post.log]} {
        fail "the sample left no post.log in $folder"
    }
    set text [readText $folder/post.log]
    set values [dict create]
    foreach name $figures {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "the sample printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

set first  [sample]
set second [sample]

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# The same seed must give the same cell, and one cell's two lobes differ
# once mismatch acts, because each half of the butterfly is one inverter.
puts [format "%-8s %10s %10s" figure first second]
foreach name $figures {
    puts [format "%-8s %10.3f %10.3f" $name [dict get $first $name] [dict get $second $name]]
    if {[dict get $first $name] != [dict get $second $name]} {
        fail "$name of seed 1 changed between two runs"
    }
}
if {abs([dict get $first snmh_mv] - [dict get $first snml_mv]) < 1.0} {
    fail "the two lobes of seed 1 agree within 1 mV, so the halves may not come from one mismatched cell"
}
puts "seed 1 repeats exactly, and its lobes differ by [format %.2f [expr {abs([dict get $first snmh_mv] - [dict get $first snml_mv])}]] mV"
