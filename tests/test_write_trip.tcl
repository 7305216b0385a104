# ==============================================================================
# test_write_trip.tcl
# Unit tests of the write-trip reduction
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

set script benches/write_trip.tcl
set cases tests/cases/write
set failed 0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# An empty case runs the script without a folder, so that it reads
# SIGNOFF_DIR as it does under signoff
proc reduce {case} {
    global script cases
    if {$case eq ""} {
        set command [list tclsh $script]
    } else {
        set command [list tclsh $script [file join $cases $case]]
    }
    return [runCommand $command]
}

# expected holds name, value and tolerance triples
proc expectFigures {name case expected} {
    lassign [reduce $case] exitCode output
    if {$exitCode != 0} {
        report $name "exit code $exitCode: [join [split $output \n] { | }]"
        return
    }
    set values [figures $output]
    foreach {figure want tolerance} $expected {
        if {![dict exists $values $figure]} {
            report $name "no $figure was printed"
            return
        }
        set got [dict get $values $figure]
        if {abs($got - $want) > $tolerance} {
            report $name "$figure is $got, expected $want within $tolerance"
            return
        }
    }
    report $name ""
}

proc expectError {name case pattern} {
    lassign [reduce $case] exitCode output
    if {$exitCode == 0} {
        report $name "exited 0 and printed: [join [split $output \n] { | }]"
    } elseif {[dict size [figures $output]] > 0} {
        report $name "printed figures before failing"
    } elseif {![regexp "error: .*$pattern" $output]} {
        report $name "message does not say '$pattern': [lindex [split $output \n] 0]"
    } else {
        report $name ""
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Flips between samples of the fine grid, at 600.4 mV of bit line and 1199.75 mV
# of word line, against 700 mV and 1300 mV for the other polarity
expectFigures trip0_lower trip0_lower {
    trip_mv       600.4  0.001
    trip0_mv      600.4  0.001
    trip1_mv      700    0.001
    wl_margin_mv  500    0.001
    wl_margin0_mv 500    0.001
    wl_margin1_mv 600.25 0.001
}

expectFigures trip1_lower trip1_lower {
    trip_mv       600.4  0.001
    trip0_mv      700    0.001
    trip1_mv      600.4  0.001
    wl_margin_mv  500    0.001
    wl_margin0_mv 600.25 0.001
    wl_margin1_mv 500    0.001
}

expectFigures flip_on_sample on_sample {
    trip_mv      600 0.001
    wl_margin_mv 500 0.001
}

set env(SIGNOFF_DIR) [file join $cases trip1_lower]
expectFigures signoff_dir "" {
    trip0_mv      700    0.001
    wl_margin0_mv 600.25 0.001
}
unset env(SIGNOFF_DIR)
expectError no_folder "" "SIGNOFF_DIR is not set"

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

expectFigures start_inside start_inside {trip0_mv 600 0.001}
expectError start_weak start_weak "at the start of the ramp, so the cell does not hold Q at 1"
expectError end_weak end_weak "at the end of the ramp, so the cell does not hold Q at 1"
expectError start_off start_off "starts at 1799.400 mV"
expectError end_off end_off "ends at 1799.400 mV"
expectError coarse_step coarse_step "coarser than 10.000 mV"
expectError turns_back turns_back "turns back"
expectFigures crossing_inside crossing_inside {trip1_mv 605 0.001}
expectError crossing_wide crossing_wide "wider than 2.000 mV"
expectError held_off held_off "v\\(blb\\) reaches 1798.900 mV"
expectError supply_moves supply_moves "v\\(vpwr\\) moves"
expectError supply_differs supply_differs "wl1.dat was run at 1800.002 mV"

# ------------------------------------------------------------------------------
# Broken traces
# ------------------------------------------------------------------------------

expectError jump jump "changes sign 3 times"
expectError no_crossing no_crossing "never crosses"
expectError wrong_start wrong_start "trip1.dat: .* does not hold Q at 0"
expectError missing_file missing "trip1.dat is missing"
expectError empty_file empty "wl0.dat is empty"
expectError garbled_file garbled "not a finite number"
expectError short_row short_row "has 6 fields"
expectError no_column no_column "has no column v\\(qb\\)"
expectError two_rows two_rows "too few for a ramp"

exit [expr {$failed > 0}]
