# ==============================================================================
# test_margins.tcl
# Unit tests of the margin-agreement check
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

set script checks/margins.tcl
set cases  build/tests/margins
set failed 0

set corners      {tt ss ff sf fs}
set temperatures {-40 27 125}
set supplies     {1.62 1.8 1.98}

# Conditions A and B carry each case, and every other condition agrees with
# them and with each other, well clear of the 20 mV window.
set conditionA tt_temp_27_vdd_1.8
set conditionB ss_temp_125_vdd_1.62

file delete -force $cases
file mkdir $cases

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc conditions {} {
    global corners temperatures supplies
    set names {}
    foreach corner $corners {
        foreach temperature $temperatures {
            foreach supply $supplies {
                lappend names ${corner}_temp_${temperature}_vdd_$supply
            }
        }
    }
    return $names
}

# Figures of the 45 conditions: the first from 1000 mV and the second from
# 3000 mV, both rising in steps of 100 mV
proc baseFigures {} {
    set figures [dict create]
    set index 0
    foreach name [conditions] {
        dict set figures $name [list [expr {1000 + 100 * $index}] [expr {3000 + 100 * $index}]]
        incr index
    }
    return $figures
}

# Writes one bench of a case, with overrides as condition and figure pairs.
# The read bench prints to post.log, and the write bench prints from the
# deck, as ngspice measures do, to run.log.
proc writeBench {case bench overrides} {
    global cases
    set figures [dict merge [baseFigures] $overrides]
    dict for {name values} $figures {
        lassign $values first second
        set folder [file join $cases $case $bench $name]
        if {$bench eq "read"} {
            writeFile $folder/post.log "snm_mv = $first\nsnmh_mv = $first\nsnml_mv = $first\nsvnm_mv = $second\nsinm_ua = 12.5\n"
            writeFile $folder/run.log "ngspice-45 done\n"
        } else {
            writeFile $folder/run.log [format "trip_mv             =  %s\nwl_margin_mv        =  %s\nngspice-45 done\n" $first $second]
        }
    }
    return [file join $cases $case]
}

proc writeCase {case overrides} {
    writeBench $case write {}
    return [writeBench $case read $overrides]
}

proc check {arguments} {
    global script
    return [runCommand [list tclsh $script {*}$arguments]]
}

# pattern is a regular expression that one line of the output must match
proc expect {name arguments code pattern} {
    lassign [check $arguments] exitCode output
    if {$exitCode != $code} {
        report $name "exit code $exitCode where $code was expected: [flat $output]"
    } elseif {![regexp -line -- $pattern $output]} {
        report $name "no line matches '$pattern': [flat $output]"
    } elseif {$code == 0 && [regexp -line {^error: } $output]} {
        report $name "passed but printed an error: [flat $output]"
    } else {
        report $name ""
    }
}

# compared is the count of read pairs more than 20 mV apart
proc expectPass {name arguments {compared 990}} {
    expect $name $arguments 0 "^read: 0 of 45 conditions disagree in sign, 0 of $compared pairs "
}

# The row of an order disagreement names condition A, the larger first
# figure, ahead of condition B.
proc expectOrder {name arguments larger smaller} {
    expect $name $arguments 1 "^order +$larger +\[-0-9.\]+ +\[-0-9.\]+ +$smaller "
}

proc expectSign {name arguments condition} {
    expect $name $arguments 1 "^sign +$condition +\[-0-9.\]+ +\[-0-9.\]+$"
}

proc expectError {name arguments pattern} {
    lassign [check $arguments] exitCode output
    if {$exitCode != 1} {
        report $name "exit code $exitCode where 1 was expected: [flat $output]"
    } elseif {![regexp -line -- "^error: .*$pattern" $output]} {
        report $name "no error says '$pattern': [flat $output]"
    } elseif {[regexp -line {^(read|write): } $output]} {
        report $name "printed a summary after an error"
    } else {
        report $name ""
    }
}

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

expectPass base [list [writeCase base {}]]

expectPass agree_past_window [list [writeCase agree_past_window [list \
    $conditionA {320.1 510} $conditionB {300.0 500}]]]

expectOrder swapped_past_window [list [writeCase swapped_past_window [list \
    $conditionA {320.1 500} $conditionB {300.0 510}]]] $conditionA $conditionB

expectPass swapped_inside_window [list [writeCase swapped_inside_window [list \
    $conditionA {319.9 500} $conditionB {300.0 510}]]] 989

# 268.833 - 248.833 is 20.00000000000003 in binary, and must still be ignored
expectPass swapped_at_window [list [writeCase swapped_at_window [list \
    $conditionA {268.833 500} $conditionB {248.833 510}]]] 989

expectOrder equal_second [list [writeCase equal_second [list \
    $conditionA {320.1 505} $conditionB {300.0 505}]]] $conditionA $conditionB

# ------------------------------------------------------------------------------
# Both orders
# ------------------------------------------------------------------------------

expectPass agree_b_larger [list [writeCase agree_b_larger [list \
    $conditionA {300.0 500} $conditionB {320.1 510}]]]

expectOrder swapped_b_larger [list [writeCase swapped_b_larger [list \
    $conditionA {300.0 510} $conditionB {320.1 500}]]] $conditionB $conditionA

# Condition A lies inside the grid, so it is reversed against the first
# condition in one case and against the last in the other.
expectOrder low_first_figure [list [writeCase low_first_figure [list \
    $conditionA {500 5000}]]] tt_temp_-40_vdd_1.62 $conditionA

expectOrder high_first_figure [list [writeCase high_first_figure [list \
    $conditionA {9000 2000}]]] $conditionA fs_temp_125_vdd_1.98

# ------------------------------------------------------------------------------
# Signs
# ------------------------------------------------------------------------------

expectSign positive_and_zero [list [writeCase positive_and_zero [list \
    $conditionA {300.0 0}]]] $conditionA

expectSign zero_and_positive [list [writeCase zero_and_positive [list \
    $conditionA {0 300.0}]]] $conditionA

expectSign negative_and_positive [list [writeCase negative_and_positive [list \
    $conditionA {-12.5 300.0}]]] $conditionA

# Both figures at zero agree, and the limits of the specification fail the cell
expectPass both_zero [list [writeCase both_zero [list $conditionA {0 0}]]]

# ------------------------------------------------------------------------------
# Pair choice
# ------------------------------------------------------------------------------

set folder [file join $cases write_swapped]
writeBench write_swapped read {}
writeBench write_swapped write [list $conditionA {320.1 500} $conditionB {300.0 510}]
expectPass write_skipped [list --pair read $folder]
expectOrder write_swapped [list --pair write $folder] $conditionA $conditionB
expectOrder write_swapped_both [list $folder] $conditionA $conditionB
expect write_summary [list --pair write $folder] 1 \
    {^write: 0 of 45 conditions disagree in sign, 1 of 990 pairs }

# ------------------------------------------------------------------------------
# Broken folders
# ------------------------------------------------------------------------------

set folder [writeBench missing_bench read {}]
expectError missing_bench [list $folder] "write is missing"
expectPass missing_bench_read_only [list --pair read $folder]

expectError missing_spec [list $cases/absent] "absent is missing"

set folder [writeCase missing_log {}]
file delete $folder/read/$conditionA/post.log $folder/read/$conditionA/run.log
expectError missing_log [list $folder] "$conditionA holds neither post.log nor run.log"

set folder [writeCase missing_figure {}]
writeFile $folder/read/$conditionA/post.log "snm_mv = 300.0\nsinm_ua = 12.5\n"
expectError missing_figure [list $folder] "$conditionA prints no svnm_mv"

set folder [writeCase garbled_value {}]
writeFile $folder/read/$conditionA/post.log "snm_mv = 300.0\nsvnm_mv = 5o0.0\n"
expectError garbled_value [list $folder] "svnm_mv = '5o0.0', which is not a finite number"

set folder [writeCase nan_value {}]
writeFile $folder/read/$conditionA/post.log "snm_mv = nan\nsvnm_mv = 500.0\n"
expectError nan_value [list $folder] "snm_mv = 'nan', which is not a finite number"

set folder [writeCase failed_measure {}]
writeFile $folder/write/$conditionA/run.log "trip_mv = failed\nwl_margin_mv = 500.0\n"
expectError failed_measure [list $folder] "trip_mv = 'failed', which is not a finite number"

set folder [writeCase printed_twice {}]
writeFile $folder/read/$conditionA/post.log "snm_mv = 300.0\nsvnm_mv = 500.0\nsnm_mv = 301.0\n"
expectError printed_twice [list $folder] "$conditionA prints snm_mv twice"

set folder [writeCase printed_twice_same {}]
writeFile $folder/read/$conditionA/post.log "snm_mv = 300.0\nsvnm_mv = 500.0\nsnm_mv = 300.000\n"
expectPass printed_twice_same [list $folder]

set folder [writeCase printed_in_both_logs {}]
writeFile $folder/write/$conditionA/post.log "trip_mv = 2000.0\n"
expectError printed_in_both_logs [list $folder] "prints trip_mv twice, as 2000.0 in post.log and 1400 in run.log"

# ------------------------------------------------------------------------------
# Condition count
# ------------------------------------------------------------------------------

set folder [writeCase fewer_conditions {}]
file delete -force $folder/read/$conditionB
expectError fewer_conditions [list $folder] "holds 44 conditions where exactly 45 are required"
expectError fewer_conditions_named [list $folder] "has no folder $conditionB"

set folder [writeCase more_conditions {}]
file copy $folder/read/$conditionA $folder/read/tt_temp_85_vdd_1.8
expectError more_conditions [list $folder] "holds 46 conditions where exactly 45 are required"

set folder [writeCase repeated_condition {}]
file delete -force $folder/read/$conditionA
writeFile $folder/read/tt_temp_27.0_vdd_1.80/post.log "snm_mv = 300.0\nsvnm_mv = 500.0\n"
writeFile $folder/read/tt_temp_27_vdd_1.800/post.log "snm_mv = 300.0\nsvnm_mv = 500.0\n"
expectError repeated_condition [list $folder] "repeats the condition of"

set folder [writeCase stray_folder {}]
file copy $folder/read/$conditionA $folder/read/${conditionA}_old
expectError stray_folder [list $folder] "${conditionA}_old is not a condition folder"

# Mismatch samples are left out, however far they stray
set folder [writeCase samples_ignored {}]
writeFile $folder/read/${conditionA}_sample_1/post.log "snm_mv = 9999.0\nsvnm_mv = 0\n"
writeFile $folder/read/${conditionA}_sample_2/post.log "snm_mv = garbage\n"
expectPass samples_ignored [list $folder]

# ------------------------------------------------------------------------------
# Usage
# ------------------------------------------------------------------------------

expectError no_folder {} "usage"
expectError bad_pair [list --pair hold $cases/base] "--pair takes read, write or both"

exit [expr {$failed > 0}]
