# ==============================================================================
# test_butterfly.tcl
# Unit tests of the butterfly reduction
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

set script benches/butterfly.tcl
set cases tests/cases/butterfly
set failed 0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc reduce {mode case} {
    global script cases
    return [runCommand [list tclsh $script $mode [file join $cases $case]]]
}

# expected holds name, value and tolerance triples
proc expectFigures {name mode case expected} {
    lassign [reduce $mode $case] exitCode output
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

proc expectError {name mode case pattern} {
    lassign [reduce $mode $case] exitCode output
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
# Margins
# ------------------------------------------------------------------------------

# Inverters with a slope of -3 between knees at 0.6 V and 1.2 V: the square
# from (0, 1.2) to (0.6, 1.8) is the largest in either lobe.
expectFigures square_by_hand hold square {
    snm_mv  600 0.5
    snmh_mv 600 0.5
    snml_mv 600 0.5
}

# Knees at 0.5 V and 0.7 V give lobes of 500 mV (Q low) and 700 mV (Q high)
expectFigures low_lobe_smaller hold low_smaller {
    snm_mv  500 0.5
    snml_mv 500 0.5
    snmh_mv 700 0.5
}

expectFigures high_lobe_smaller hold high_smaller {
    snm_mv  500 0.5
    snmh_mv 500 0.5
    snml_mv 700 0.5
}

# The reverse curve turns at 0.8 V, 10 mV below or above the forward curve,
# so the Q-low lobe is a sliver of (1.2 - 1.19) / 4 or is gone.
expectFigures lobe_before_vanishing hold before_vanishing {
    snm_mv  2.5 0.01
    snml_mv 2.5 0.01
}

expectFigures lobe_past_vanishing hold past_vanishing {
    snm_mv  0 0
    snml_mv 0 0
}

# ------------------------------------------------------------------------------
# N-curve
# ------------------------------------------------------------------------------

# Crossings at 0.2 V and 0.8 V with a peak of 40 uA at 0.5 V
expectFigures ncurve_by_hand read ncurve {
    snm_mv  600 0.5
    svnm_mv 600 0.5
    sinm_ua 40  0.01
}

# Both lobes are 600 mV open, so an N-curve with fewer than two crossings
# contradicts the butterfly
expectError ncurve_one_crossing read one_crossing "crosses zero only once"
expectError ncurve_never_crossing read never_crossing "never crosses zero"

# ------------------------------------------------------------------------------
# Vanished read lobe
# ------------------------------------------------------------------------------

# The reverse curve of the hold case past vanishing, or its mirror in the
# forward curve, leaves one state whose square is 667.5 mV. The N-curve then
# crosses once, at 1.75 V or 0.2 V, or not at all.
expectFigures read_low_vanished read read_low_vanished {
    snm_mv  0     0
    snml_mv 0     0
    snmh_mv 667.5 0.5
    svnm_mv 0     0
    sinm_ua 0     0
}

expectFigures read_high_vanished read read_high_vanished {
    snm_mv  0     0
    snmh_mv 0     0
    snml_mv 667.5 0.5
    svnm_mv 0     0
    sinm_ua 0     0
}

expectFigures read_no_crossing read read_no_crossing {
    snm_mv  0 0
    svnm_mv 0 0
    sinm_ua 0 0
}

# Knees at 1.17 V and 1.15 V leave Q-low lobes of 7.5 mV and 12.5 mV, either
# side of the 10 mV up to which a single crossing is taken as a vanished lobe
expectFigures read_narrow_lobe read read_narrow_lobe {
    snm_mv  7.5 0.01
    snml_mv 7.5 0.01
    svnm_mv 0   0
    sinm_ua 0   0
}

expectError read_open_lobe read read_open_lobe "crosses zero only once"

# ------------------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------------------

expectError missing_file hold missing "reverse.dat is missing"
expectError empty_file hold empty "reverse.dat is empty"
expectError garbled_file hold garbled "not a finite number"
expectError short_sweep hold short_sweep "short of vdd"
expectError rising_curve hold rising "must fall"
expectError garbled_current read garbled_current "not a finite number"
expectError missing_current read no_current "no column i\\(vq\\)"

exit [expr {$failed > 0}]
