# ==============================================================================
# test_mc.tcl
# Unit tests of the Monte Carlo statistics
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/mc.tcl
set failed 0

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# expected holds name, value and tolerance triples
proc expectStatistics {name values expected} {
    if {[catch {statistics $values} result]} {
        report $name "failed: $result"
        return
    }
    foreach {key want tolerance} $expected {
        set got [dict get $result $key]
        if {abs($got - $want) > $tolerance} {
            report $name "$key is $got, expected $want within $tolerance"
            return
        }
    }
    report $name ""
}

proc expectError {name values pattern} {
    expectRaise $name {statistics $values} $pattern
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# Deviations of 5, 5, 15 and 15 mV about 705 mV: sigma = sqrt(500 / 3)
expectStatistics hand_calculated {700 710 690 720} {
    count    4       0
    mean     705     1e-9
    sigma    12.9099 1e-4
    least    690     0
    greatest 720     0
}

expectStatistics rising_order {690 700 710 720} {
    least    690 0
    greatest 720 0
    sigma    12.9099 1e-4
}

expectStatistics falling_order {720 710 700 690} {
    least    690 0
    greatest 720 0
    sigma    12.9099 1e-4
}

expectStatistics negative_values {-3.5 -1.25 -5.0} {
    mean     -3.25 1e-9
    least    -5.0  0
    greatest -1.25 0
}

# Two values are the fewest with a sample sigma, here sqrt(2)
expectStatistics two_values {1 3} {
    mean  2      1e-9
    sigma 1.4142 1e-4
}

expectStatistics equal_values {354.2 354.2 354.2} {
    sigma 0     0
    least 354.2 0
}

expectError one_value {354.2} "too few"
expectError no_values {} "too few"

# ------------------------------------------------------------------------------
# Garbled values
# ------------------------------------------------------------------------------

expectError garbled_value {700 7O0 710} "'7O0' is not a finite number"
expectError nan_value {700 nan 710} "'nan' is not a finite number"
expectError infinite_value {700 Inf 710} "'Inf' is not a finite number"
expectError overflow_value {700 1e400 710} "'1e400' is not a finite number"
expectError hexadecimal_value {700 0x2BC 710} "'0x2BC' is not a finite number"
expectError empty_value {700 {} 710} "'' is not a finite number"

# ------------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------------

# A command bench leaves header.spice and command.log, and no nominal run.
# The log is copied into place, because logs are never committed.
set folder build/tests/mc/command_sample
file delete -force $folder
file mkdir $folder
file copy tests/cases/mc/command_sample/header.spice $folder/header.spice
file copy tests/cases/mc/command_sample/command.txt $folder/command.log
expectReturn command_figure {sampleFigure $folder offset_mv} {2.8123 {}}
expectReturn command_deck   {runDeck $folder} $folder/header.spice
expectReturn deck_run_sp    {runDeck tests/cases/mc/deck_sample} tests/cases/mc/deck_sample/run.sp
set condition [dict create temperature 27 supply {} folders {}]
expectReturn command_header {checkDeck $folder 3 condition; dict get $condition seen} 1.8

set samples 500
expectReturn runs_nominal {runCount [list [dict create nominal 1] [dict create nominal 1]]} 1002
expectReturn runs_command {runCount [list [dict create folders {}]]} 500

exit [expr {$failed > 0}]
