# ==============================================================================
# compare_offset.tcl
# Bisected sense offset against a slow input ramp
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim, for
# example --schematic before the layout exists.

source [file join [file dirname [info script]] common.tcl]

set config    signoff/wakel_column.toml
set out       build/signoff/wakel_column.sim.sense
set samples   2
set agreement 5.0

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# offset_mv and ramp_offset_mv of one sample's command.log, each printed
# exactly once
proc sampleOffsets {path} {
    set text [readText $path]
    set result [dict create]
    foreach name {offset_mv ramp_offset_mv} {
        set values [regexp -all -line -inline "^$name = (\\S+)\$" $text]
        if {[llength $values] != 2} {
            error "$path prints $name [expr {[llength $values] / 2}] times, where once was expected"
        }
        set value [lindex $values 1]
        if {![finiteNumber $value]} {
            error "$path prints $name = '$value', which is not a finite number"
        }
        dict set result $name $value
    }
    return $result
}

# The sample with the larger bisected offset is compared, so that a swapped
# sign cannot agree within the limit. It must lie more than half the limit
# from zero for that to hold.
proc chooseSample {offsets} {
    global agreement
    set best ""
    foreach {sample figures} $offsets {
        if {$best eq "" || abs([dict get $figures offset_mv]) > abs([dict get $offsets $best offset_mv])} {
            set best $sample
        }
    }
    if {$best eq ""} {
        error "no sample to compare"
    }
    if {abs([dict get $offsets $best offset_mv]) <= $agreement / 2} {
        error "every sample's offset lies within [expr {$agreement / 2}] mV of zero, where a swapped sign would still agree"
    }
    return $best
}

proc compareOffsets {figures} {
    global agreement
    set difference [expr {abs([dict get $figures offset_mv] - [dict get $figures ramp_offset_mv])}]
    if {$difference > $agreement} {
        error [format "the bisected offset %.3f mV and the ramp's %.3f mV differ by %.3f mV, more than %.1f mV" \
            [dict get $figures offset_mv] [dict get $figures ramp_offset_mv] $difference $agreement]
    }
    return $difference
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# signoff sim takes no single sample, so two are run, each with its ramp in
# the same ngspice run as its bisection
proc main {} {
    global config out samples argv
    set command [list signoff sim -j 2 $config sense --corner tt --at ramp=1 --samples $samples {*}$argv]

    # A log of an earlier call must never stand in for this one
    file delete -force $out
    lassign [runEchoed $command] status
    if {$status} {
        fail "signoff sim failed"
    }

    set offsets [dict create]
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set log $out/spec/sense/tt_ramp_1.0_sample_$sample/command.log
        if {[catch {sampleOffsets $log} figures]} {
            fail $figures
        }
        dict set offsets $sample $figures
    }

    puts [format "%-8s %12s %16s" sample offset_mv ramp_offset_mv]
    foreach {sample figures} $offsets {
        puts [format "%-8s %12.3f %16.3f" $sample [dict get $figures offset_mv] [dict get $figures ramp_offset_mv]]
    }
    if {[catch {chooseSample $offsets} sample]} {
        fail $sample
    }
    if {[catch {compareOffsets [dict get $offsets $sample]} difference]} {
        fail $difference
    }
    puts [format "sample %d: the bisection and the ramp agree within %.3f mV" $sample $difference]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
