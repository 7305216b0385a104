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
set column [readConfig signoff/crossings_column.toml]
set folder build/tests/crossings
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

# Column cases are all at ss_cold against ss, -40 C and 1.62 V
proc reduceColumn {case rowName} {
    global cases column
    set lines [split [readText [file join $cases $case.txt]] \n]
    return [reduce $lines [findRow $column $rowName] {ss_cold ss} {-40} {1.62}]
}

# Corner, value and status of each figure of a column row
proc expectColumn {name case rowName expected} {
    if {[catch {reduceColumn $case $rowName} figures]} {
        report $name "failed: $figures"
        return
    }
    set got [lmap figure $figures {list [dict get $figure corner] [dict get $figure value] [dict get $figure status]}]
    if {$got ne $expected} {
        report $name "gave [list $got], expected [list $expected]"
    } else {
        report $name ""
    }
}

# The bench's output comes from a case file in place of signoff sim
proc runEchoed {command} {
    global calls runOutput
    lappend calls $command
    return [list [lindex $runOutput 0] [split [readText [lindex $runOutput 1]] \n]]
}

proc runColumn {case status benchName} {
    global calls cases column runOutput
    set calls {}
    set runOutput [list $status $cases/$case.txt]
    set rows [lmap name {bitline_swing_all sense_input_swing column_write half_select} {findRow $column $name}]
    set plan {locked ss temperatures {-40} supplies {1.62} config signoff/crossings_column.toml}
    return [runBench wakel_column ss_cold $plan [dict get [benchGroups $rows] $benchName]]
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
# Ranges
# ------------------------------------------------------------------------------

set minRow [dict create name swing min 150]
set maxRow [dict create name write max 1500]
expectReturn range_min          {worstOf 1352.4..1616.6 $minRow} 1352.4
expectReturn range_min_reversed {worstOf 1616.6..1352.4 $minRow} 1352.4
expectReturn range_max          {worstOf 580.64..658.87 $maxRow} 658.87
expectReturn range_max_reversed {worstOf 658.87..580.64 $maxRow} 658.87
expectReturn range_whole        {worstOf 625..703.13 $minRow} 625
expectReturn range_single       {worstOf 15.813 $maxRow} 15.813

# Garbled ranges
foreach {name text} {
    range_open_end     1352.4..
    range_open_start   ..1616.6
    range_three_dots   1352.4...1616.6
    range_three_ends   1..2..3
    range_nan          nan..1616.6
    range_word         1352.4..high
    range_huge         1..1e31
} {
    expectRaise $name {worstOf $text $minRow} "neither a finite number nor a range of two"
}
expectRaise range_both_bounds {worstOf 1..2 [dict create name window min 0 max 5]} "no single worst end"

# Captured column output, with the ends in both orders
expectColumn column_swing    column_bitline   bitline_swing_all {{ss_cold 1352.4 met} {ss 1352.4 met}}
expectColumn column_sense    column_bitline   sense_input_swing {{ss_cold 1350.9 met} {ss 1350.9 met}}
expectColumn column_write    column_colwrite  column_write      {{ss_cold 658.87 met} {ss 658.87 met}}
expectColumn column_half     column_colwrite  half_select       {{ss_cold 0 met} {ss 0 met}}
expectColumn reversed_swing  column_reversed  bitline_swing_all {{ss_cold 1352.4 met} {ss 1352.4 met}}
expectColumn reversed_sense  column_reversed  sense_input_swing {{ss_cold 1350.9 met} {ss 1350.9 met}}

# 0.01 under the sense row's min, 0.01 over the write row's max, and one
# half-select error, each with the worst end printed first or last
expectColumn past_min_range  column_past_min  sense_input_swing {{ss_cold 149.99 missed} {ss 1350.9 met}}
expectColumn past_min_other  column_past_min  bitline_swing_all {{ss_cold 1352.4 met} {ss 1352.4 met}}
expectColumn past_max_range  column_past_max  column_write      {{ss_cold 1500.01 missed} {ss 658.87 met}}
expectColumn past_max_half   column_past_max  half_select       {{ss_cold 0 met} {ss 1 missed}}

# signoff's verdict on the row must agree with the worst end taken here
expectRaise verdict_disagrees {
    reduce [lreplace [split [readText $cases/column_bitline.txt] \n] 1 1 \
        {bitline ss_cold temp=-40.0 vdd=1.62: swing_mv=1352.4..1616.6, sa_swing_mv=140.2..1615.1, t150_ps=48.27..68.24, recovery_mv=15.813}] \
        [findRow $column sense_input_swing] {ss_cold ss} {-40} {1.62}} "finds row sense_input_swing met, where 1 figures miss it"

expectRaise garbled_range {reduceColumn column_garbled_range bitline_swing_all} \
    "swing_mv of bitline at ss_cold, -40 C, 1.62 V: '1352.4...1616.6' is neither"
expectRaise three_ends {reduceColumn column_three_ends column_write} \
    "write_ps of colwrite at ss, -40 C, 1.62 V: '580.64..658.87..702.1' is neither"

# ------------------------------------------------------------------------------
# Shared benches
# ------------------------------------------------------------------------------

set columnRows [lmap name {bitline_swing_all sense_input_swing column_write half_select} {findRow $column $name}]
expectReturn groups_column {
    set groups [benchGroups $columnRows]
    dict map {bench rows} $groups {lmap row $rows {dict get $row name}}
} {bitline {bitline_swing_all sense_input_swing} colwrite {column_write half_select}}
expectReturn groups_bitcell {
    dict keys [benchGroups [lmap name {hold_snm read_snm write_margin drv} {findRow $config $name}]]
} {hold read write drv}

# One call of signoff sim judges both rows of the write bench
expectReturn shared_one_call {
    set run [runColumn column_colwrite 0 colwrite]
    list [llength $calls] [lindex $calls 0 3] [dict get $run runs] \
        [lmap judged [dict get $run judged] {list [dict get $judged row name] [llength [dict get $judged figures]]}]
} {1 colwrite 2 {{column_write 2} {half_select 2}}}
expectReturn shared_past_max {
    set run [runColumn column_past_max 1 colwrite]
    list [llength $calls] [lmap judged [dict get $run judged] {
        lmap figure [dict get $judged figures] {dict get $figure status}
    }]
} {1 {{missed met} {met missed}}}

# A non-zero exit needs a missed row in the output, and a failed reduction
# of either row fails the run
expectRaise shared_status {runColumn column_colwrite 1 colwrite} "exited non-zero for colwrite at ss_cold, where every row of it was met"
expectRaise shared_garbled {runColumn column_garbled_range 0 bitline} "bitline at ss_cold: swing_mv of bitline"
expectRaise shared_other_bench {
    runBench wakel_column ss_cold {locked ss temperatures {-40} supplies {1.62} config signoff/crossings_column.toml} $columnRows
} "row column_write is of bench colwrite, not bitline"

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------

expectReturn worst_column {
    set worst [readWorst $cases/datasheet.md "2.9 Sign-off Figures"]
    list [dict get $worst title] [dict keys [dict get $worst rows]] [dict get $worst rows column_write value] \
        [dict get $worst rows half_select condition]
} {{Column Datasheet} {bitline_swing sense_input_swing column_write half_select bitline_swing_all} 802.61 {every corner}}
expectReturn worst_stretch {dict get [readWorst $cases/datasheet.md "2.9 Sign-off Figures"] rows bitline_swing_all value} 1187.3
expectRaise worst_unmeasured {readWorst $cases/datasheet_unmeasured.md "2.9 Sign-off Figures"} \
    "worst figure of column_write in '2.9 Sign-off Figures' of .* is 'not measured', not a number"
expectRaise worst_no_section {readWorst $cases/datasheet.md "2.8 Sign-off Figures"} "has no section '2.8 Sign-off Figures'"

# ------------------------------------------------------------------------------
# Configuration reader
# ------------------------------------------------------------------------------

expectReturn config_rows {llength [dict get $config spec]} 9
expectRaise garbled_config {readConfig $cases/garbled_config.toml} "which the reader cannot parse"
expectRaise missing_config {readConfig $cases/absent.toml} "absent.toml is missing"

expectReturn column_rows {llength [dict get $column spec]} 12
expectReturn column_corners {lmap corner [dict get $column corner] {dict get $corner name}} {tt ss ff sf fs ss_cold ff_hot}
expectReturn split_list {dict get [lindex [dict get [readConfig $cases/split_list.toml] bench] 0] cell} \
    {["wakel_column16", "wakel_column16_mux4"]}
expectRaise unclosed_list {readConfig $cases/unclosed_list.toml} "unclosed_list.toml ends inside the list 'cell "

exit [expr {$failed > 0}]
