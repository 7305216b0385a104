# ==============================================================================
# test_trends.tcl
# Unit tests of the trend study's judgements
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/trends.tcl
set failed 0
set cases tests/cases/trends

# Drawn sizes, written out so that the cases do not follow the generator
set drawn {
    flavour    standard
    pull_up    {0.42 0.23}
    pull_down  {0.64 0.15}
    access     {0.42 0.15}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc expectTrend {name points want} {
    expectReturn $name {trend $points} $want
}

proc expectTrendError {name points pattern} {
    expectRaise $name {trend $points} $pattern
}

proc expectSize {name sizes role dimension wanted want} {
    if {[catch {nearestSize $sizes $role $dimension $wanted} got]} {
        report $name "failed: $got"
        return
    }
    set index [expr {$dimension eq "width" ? 0 : 1}]
    set size [lindex [dict get $got $role] $index]
    if {$size ne $want} {
        report $name "gave a $dimension of $size um, expected $want um"
    } else {
        report $name ""
    }
}

# The figure that the study reads from a case of signoff sim's output. want
# is the value, or "" with a pattern that the recorded reason must match.
proc expectFigure {name file bench figure want {pattern ""}} {
    global cases failures
    set lines [split [string trim [readText $cases/$file]] \n]
    set call [dict create status 0 runs [parseRuns {hold read write} $lines] last [lindex $lines end] lines $lines]
    set results [dict create drawn [dict create nominal $call]]
    set failures {}
    if {[catch {nominalFigure $results drawn $bench $figure} value]} {
        report $name "failed: $value"
    } elseif {$want ne ""} {
        if {$value eq "" || abs($value - $want) > 1e-9} {
            report $name "gave '$value', expected $want"
        } elseif {[llength $failures]} {
            report $name "recorded a failure: [lindex $failures 0]"
        } else {
            report $name ""
        }
    } elseif {$value ne ""} {
        report $name "gave $value, where the run must give no figure"
    } elseif {[llength $failures] != 1} {
        report $name "recorded [llength $failures] failures, where one was expected"
    } elseif {![regexp $pattern [lindex $failures 0 3]]} {
        report $name "reason does not say '$pattern': [lindex $failures 0 3]"
    } else {
        report $name ""
    }
}

# ------------------------------------------------------------------------------
# Trend direction
# ------------------------------------------------------------------------------

expectTrend rising           {0.8 295.203  1.0 298.788  1.2 303.73  1.4 306.97  1.6 309.88} rises
expectTrend rising_reversed  {1.6 309.88  1.4 306.97  1.2 303.73  1.0 298.788  0.8 295.203} rises
expectTrend falling          {1.0 115.3  1.3 102.9  1.6 98.87  1.9 88.8  2.2 81.5} falls
expectTrend falling_reversed {2.2 81.5  1.9 88.8  1.6 98.87  1.3 102.9  1.0 115.3} falls
expectTrend rising_shuffled  {1.2 303.73  0.8 295.203  1.6 309.88  1.0 298.788} rises

# Ratio order decides, never the order in which the pairs are given
expectTrend peak             {1.7 300  2.0 310  2.3 305} neither
expectTrend peak_reversed    {2.3 305  2.0 310  1.7 300} neither
expectTrend dip              {1.7 300  2.0 290  2.3 305} neither
expectTrend flat_step        {1.0 100  1.3 100  1.6 120} neither
expectTrend two_points       {0.789 262.69  1.0 300.1} rises

expectTrendError missing_value    {1.0 115.3  1.3 {}  1.6 98.87} "no value at ratio 1.3"
expectTrendError garbled_value    {1.0 115.3  1.3 1O2.9  1.6 98.87} "no value at ratio 1.3"
expectTrendError repeated_ratio   {1.2 141.87  1.4 150.01  1.4 158.177} "two values at ratio 1.4"
expectTrendError one_point        {1.0 115.3} "at least two"

# ------------------------------------------------------------------------------
# PR definition
# ------------------------------------------------------------------------------

foreach {name paperTrend projectTrend want} {
    fit_project       rises    rises    project
    fit_inverse       rises    falls    inverse
    fit_inverse_fall  falls    rises    inverse
    fit_neither       rises    neither  neither
} {
    set got [ratioFit $paperTrend $projectTrend]
    report $name [expr {$got eq $want ? "" : "gave $got, expected $want"}]
}

# ------------------------------------------------------------------------------
# Nearest grid size
# ------------------------------------------------------------------------------

# CR = W / 0.42 at L 0.15, so W 0.5025 um, half-way between 0.500 and
# 0.505, is CR 1.196429.
expectSize width_under_boundary $drawn pull_down width 1.1964 0.50
expectSize width_past_boundary  $drawn pull_down width 1.1965 0.505
expectSize width_on_grid        $drawn pull_down width 1.0    0.42
expectSize width_pull_up        $drawn pull_up   width 2.9    1.87

# At W 0.42 um CR = 0.15 / L. CR 0.8 wants L 0.1875 um, half-way between
# 0.185 and 0.190 um, but 0.190 is nearer in ratio. The ratios of the two
# are 0.81081 and 0.78947, whose midpoint is 0.80014.
set narrow $drawn
dict set narrow pull_down {0.42 0.15}
expectSize length_paper_point   $narrow pull_down length 0.8    0.19
expectSize length_under_boundary $narrow pull_down length 0.8001 0.19
expectSize length_past_boundary $narrow pull_down length 0.8002 0.185

# ------------------------------------------------------------------------------
# Result lines
# ------------------------------------------------------------------------------

expectFigure result_hold        good.txt hold snm_mv       702.73
expectFigure result_read        good.txt read snm_mv       350.55
expectFigure result_svnm        good.txt read svnm_mv      610.09
expectFigure result_trip        good.txt write trip_mv     730.53
expectFigure result_wl_margin   good.txt write wl_margin_mv 757

expectFigure missing_line       missing.txt           read snm_mv  "" "printed no result"
expectFigure missing_figure     no_svnm.txt           read svnm_mv "" "sinm_ua=195.69"
expectFigure garbled_figure     garbled_value.txt     read snm_mv  "" "35O.55"
expectFigure garbled_neighbour  garbled_value.txt     read svnm_mv "" "35O.55"
expectFigure truncated_line     truncated.txt         read snm_mv  "" "svnm_mv$"
expectFigure nan_figure         nan_value.txt         read snm_mv  "" "snm_mv=nan"
expectFigure printed_twice      twice.txt             read snm_mv  "" "printed twice"
expectFigure garbled_condition  garbled_condition.txt read snm_mv  "" "printed no result"
expectFigure other_supply       other_supply.txt      read snm_mv  "" "printed no result"

# ------------------------------------------------------------------------------
# Read limit crossing
# ------------------------------------------------------------------------------

if {[catch {crossing {0.789 121.94  1.0 140.0  1.202 160.0} 150} cross]} {
    report crossing_between "failed: $cross"
} elseif {[dict get $cross kind] ne "between" || [dict get $cross low] != 1.0
        || abs([dict get $cross estimate] - 1.101) > 1e-9} {
    report crossing_between "gave $cross"
} else {
    report crossing_between ""
}

foreach {name points want} {
    crossing_none_under {1.202 170  0.789 151  1.0 160}  none_under
    crossing_all_under  {0.789 120  1.0 130  1.202 149.9}  all_under
} {
    if {[catch {crossing $points 150} cross]} {
        report $name "failed: $cross"
    } else {
        report $name [expr {[dict get $cross kind] eq $want ? "" : "gave $cross"}]
    }
}

foreach {name points pattern} {
    crossing_missing {0.789 121.94  1.0 {}  1.202 160}  "no value at ratio 1.0"
    crossing_twice   {0.789 140  1.0 160  1.202 145}    "more than once"
    crossing_one     {1.0 160}                          "at least two"
} {
    if {![catch {crossing $points 150} cross]} {
        report $name "gave $cross"
    } else {
        report $name [expr {[regexp $pattern $cross] ? "" : "message does not say '$pattern': $cross"}]
    }
}

exit [expr {$failed > 0}]
