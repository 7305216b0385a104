# ==============================================================================
# test_crossings.tcl
# Unit tests of the crossing-corner reduction
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/crossings.tcl
set cases  tests/cases/crossings
set config [readConfig signoff/crossings.toml]
set failed 0

# Corners, temperatures and supplies of each bench's captured output
set plans {
    hold_snm {{ss_cold ss} {-40} {1.62 1.8 1.98}}
    drv      {{ff_hot ff}  {125} {1.62}}
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc reduceCase {case rowName} {
    global cases config plans
    set lines [split [readText [file join $cases $case.txt]] \n]
    return [reduce $lines [findRow $config $rowName] {*}[dict get $plans $rowName]]
}

# expected holds corner, temperature, supply and status for the figures that
# must miss their row; every other figure must meet it
proc expectStatuses {name rowName expected} {
    if {[catch {reduceCase $name $rowName} figures]} {
        report $name "failed: $figures"
        return
    }
    set misses {}
    foreach figure $figures {
        if {[dict get $figure status] eq "missed"} {
            lappend misses [list [dict get $figure corner] [dict get $figure temperature] \
                [dict get $figure supply] [dict get $figure value]]
        }
    }
    if {$misses ne $expected} {
        report $name "missed [list $misses], expected [list $expected]"
    } else {
        report $name ""
    }
}

proc expectError {name rowName pattern} {
    expectRaise $name {reduceCase $name $rowName} $pattern
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

expectStatuses met hold_snm {}

# 0.01 mV under the hold row's min and over the data-retention row's max
expectStatuses past_min hold_snm {{ss_cold -40 1.62 299.99}}
expectStatuses past_max drv {{ff_hot 125 1.62 450.01}}

# ------------------------------------------------------------------------------
# Broken output
# ------------------------------------------------------------------------------

expectError missing_figure hold_snm "hold at ss_cold, -40 C, 1.80 V printed no snm_mv"
expectError garbled_line hold_snm "cannot parse 'snmh_mv=779.58 snml_mv'"
expectError failed_run hold_snm "hold at ss_cold, -40 C, 1.98 V failed: ngspice: Error"

# ------------------------------------------------------------------------------
# Configuration reader
# ------------------------------------------------------------------------------

expectReturn config_rows {llength [dict get $config spec]} 8
expectRaise garbled_config {readConfig $cases/garbled_config.toml} "which the reader cannot parse"
expectRaise missing_config {readConfig $cases/absent.toml} "absent.toml is missing"

exit [expr {$failed > 0}]
