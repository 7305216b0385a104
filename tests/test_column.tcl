# ==============================================================================
# test_column.tcl
# Unit tests of the column benches' reductions
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/column.tcl
source benches/compare_bitline.tcl

set cases tests/cases/column
set failed 0
set supply 1.62

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc expectError {name script pattern} {
    uplevel 1 [list expectRaise $name $script $pattern]
}


# States of every cell of a plan's check, with Q - QB of split volts for a
# stored 1 and -split for a stored 0
proc states {plan check {changes {}} {split 1.62}} {
    set levels [dict create]
    dict for {key data} [dict merge [dict get $plan checks $check] $changes] {
        lassign [storage {*}[split $key ,]] q qb
        set high [expr {$data ? $split : 0.0}]
        set low [expr {$data ? 0.0 : $split}]
        dict set levels $q $high
        dict set levels $qb $low
    }
    return $levels
}

proc allStates {plan {changes {}} {split 1.62}} {
    set result [dict create]
    foreach check [dict keys [dict get $plan checks]] {
        dict set result $check [states $plan $check [expr {[dict exists $changes $check] ? [dict get $changes $check] : {}}] $split]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

set bitline2  [plan bitline 2]
set bitline4  [plan bitline 4]
set colwrite2 [plan colwrite 2]
set colwrite4 [plan colwrite 4]

expectReturn plan_bitline_cells {dict size [dict get $bitline2 start]} 32
expectReturn plan_bitline4_cells {dict size [dict get $bitline4 start]} 64
expectReturn plan_bitline4_columns {list [dict get $bitline4 a] [dict get $bitline4 b]} {0 3}
expectReturn plan_bitline_far_cells {list [dict get $bitline2 start 15,0] [dict get $bitline2 start 15,1]} {0 0}
expectReturn plan_bitline_opposite_rows {list [dict get $bitline2 start 3,0] [dict get $bitline2 start 3,1]} {1 0}
expectReturn plan_bitline_final {dict get $bitline2 checks final 15,1} 1
expectReturn plan_colwrite_init {dict get $colwrite2 start 15,0} init
expectReturn plan_colwrite_middle {dict get $colwrite2 checks middle 15,0} 1
expectReturn plan_colwrite4_half {dict get $colwrite4 halfSelected} {15,1 15,2 15,3}
expectReturn plan_bitline_no_half {dict get $bitline2 halfSelected} {}
expectError plan_mux3 {plan bitline 3} {not 2 or 4}
expectError plan_bench {plan colread 2} {not bitline or colwrite}

# ------------------------------------------------------------------------------
# Instance
# ------------------------------------------------------------------------------

set header ".subckt wakel_column16 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13\n+ WL14 WL15 PCHB SEL0 SEL1 SAE WE DIN DOUT VPWR VGND VGNDV VPB\nC1 a b 1f\n.ends"
set ports [subcircuitPorts $header wakel_column16]
expectReturn ports_continued {llength $ports} 27
expectReturn ports_last {lindex $ports end} VPB
expectError ports_missing {subcircuitPorts ".subckt other A\n.ends" wakel_column16} {holds no \.subckt wakel_column16}
expectError ports_twice {subcircuitPorts "$header\n$header" wakel_column16} {defines wakel_column16 twice}

expectReturn net_far_word_line {portNet $bitline2 WL15} wl
expectReturn net_other_word_line {portNet $bitline2 wl3} 0
expectReturn net_read_select {portNet $bitline4 SEL3} selb
expectReturn net_idle_select {portNet $bitline4 SEL1} 0
expectReturn net_colwrite_select {portNet $colwrite2 SEL1} 0
expectReturn net_virtual_ground {portNet $bitline2 VGNDV} 0
expectReturn net_well {portNet $bitline2 VPB} vpwr
expectError net_unknown {portNet $bitline2 FOO} {port FOO that the bench does not drive}

set instance [instanceText $bitline2 wakel_column16 $ports]
expectReturn instance_line {lindex [split $instance \n] 0} \
    "xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl pchb sela selb sae we din dout vpwr 0 0 vpwr wakel_column16"
expectReturn instance_ic_count {llength [regexp -all -inline -line {^\.ic } $instance]} 32
expectReturn instance_far_cell {regexp -line {^\.ic v\(xdut\.q15_0\)=0 v\(xdut\.qb15_0\)=\{vdd\}$} $instance} 1
expectReturn instance_init {regexp -line {^\.ic v\(xdut\.q15_0\)=\{init\*vdd\} v\(xdut\.qb15_0\)=\{\(1-init\)\*vdd\}$} \
    [instanceText $colwrite2 wakel_column16 $ports]} 1
expectReturn instance_extra {lrange [lindex [split [instanceText $bitline2 wakel_column16 $ports {bl dl}] \n] 0] end-2 end} \
    {bl dl wakel_column16}
expectError instance_no_write_enable {instanceText $bitline2 wakel_column16 [lsearch -all -inline -not $ports WE]} \
    {no port that the bench drives as we}

expectReturn probes_bitline4 {llength [probeNames $bitline4]} [expr {7 + 2 + 4 * 4}]
expectReturn states_colwrite4 {llength [stateNames $colwrite4]} 128

# ------------------------------------------------------------------------------
# Log records
# ------------------------------------------------------------------------------

set records [readRecords [casePath good.txt]]
expectReturn records_cycles {dict get $records cycles} {2E-10 3.4E-09 6.6E-09}
expectReturn records_middle {dict get $records states middle q15_0} 1.62
expectReturn records_trials {llength [dict get $records trials]} 4
expectReturn records_search {dict get $records search} {2E-09 2}
expectError records_garbled_level {readRecords [casePath garbled_level.txt]} {'high' is not a finite number}
expectError records_garbled_node {readRecords [casePath garbled_node.txt]} {no state record}
expectError records_no_done {readRecords [casePath no_done.txt]} {ends before the deck's last line}
expectError records_spice_error {readRecords [casePath spice_error.txt]} {out of interval}
expectError records_no_cycles {readRecords [casePath no_cycles.txt]} {gives no cycle times}
expectError records_state_twice {readRecords [casePath state_twice.txt]} {final state of q15_0 twice}
expectError records_short_trial {readRecords [casePath short_trial.txt]} {where 4 numbers were expected}
expectError records_long_search {readRecords [casePath long_search.txt]} {where 2 numbers were expected}
expectError records_missing {readRecords [casePath absent.txt]} {is missing}

# ------------------------------------------------------------------------------
# States
# ------------------------------------------------------------------------------

expectReturn states_held {checkStates $bitline2 [allStates $bitline2] $supply} {}

# |Q - QB| must reach half the supply, 810 mV
expectReturn states_split_inside {checkStates $bitline2 [allStates $bitline2 {} 0.811] $supply} {}
expectError states_split_past {checkStates $bitline2 [allStates $bitline2 {} 0.809] $supply} \
    {row \d+, column \d+ is unresolved at the \w+ check}
expectError states_flipped {checkStates $bitline2 [allStates $bitline2 {final {3,0 0}}] $supply} \
    {row 3, column 0 holds 0 at the final check, where the plan gives 1}
expectError states_not_written {checkStates $bitline2 [allStates $bitline2 {final {15,1 0}}] $supply} \
    {row 15, column 1 holds 0 at the final check}
expectError states_no_check {checkStates $bitline2 [dict create start [states $bitline2 start]] $supply} \
    {holds no final states}
expectError states_missing_node {checkStates $bitline2 [dict create start [dict remove [states $bitline2 start] qb7_1] \
    final [states $bitline2 final]] $supply} {no start state of qb7_1}

# A half-selected cell that flips is counted, not refused, and any other
# cell that flips still voids the run
set upset [allStates $colwrite4 {middle {15,1 1} final {15,3 1}}]
expectReturn half_select_passes_check {checkStates $colwrite4 $upset $supply} {}
expectReturn half_select_counted {halfSelectErrors $colwrite4 $upset} 2
expectReturn half_select_clean {halfSelectErrors $colwrite4 [allStates $colwrite4]} 0
expectReturn half_select_middle_only {halfSelectErrors $colwrite2 [allStates $colwrite2 {middle {15,1 1}}]} 1
expectError half_select_other_row {checkStates $colwrite4 [allStates $colwrite4 {final {14,2 1}}] $supply} \
    {row 14, column 2 holds 1 at the final check}

# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

set ramp [traces 100e-12 {rise {{0 0} {100e-12 1}} fall {{0 1} {100e-12 0}}}]
set times [dict get $ramp time]
expectNear crossing_rising {crossing $times [dict get $ramp rise] 0.25 1 0} 25e-12 1e-15
expectNear crossing_falling {crossing $times [dict get $ramp fall] 0.25 -1 0} 75e-12 1e-15
expectNear crossing_from {crossing $times [dict get $ramp rise] 0.25 1 10e-12} 25e-12 1e-15
expectReturn crossing_already_past {crossing $times [dict get $ramp rise] 0.25 1 40e-12} {}
expectReturn crossing_never {crossing $times [dict get $ramp rise] 2.0 1 0} {}
expectReturn crossing_wrong_sense {crossing $times [dict get $ramp fall] 0.25 1 0} {}
expectNear value_inside {valueAt $times [dict get $ramp rise] 33.5e-12} 0.335 1e-9
expectError value_past {valueAt $times [dict get $ramp rise] 101e-12} {traces end before 101.0 ps}

# Two reads of the bitline plan. Each cycle lasts 1000 ps from its start and
# the word line rises from 100 to 150 ps, so its 50 % point is at 125 ps. In
# column 0 BL0 falls at 1 mV/ps from 125 ps and BLB0 stays, so the swing
# 1.5 ns later is the whole fall and 150 mV is reached 150 ps after the word
# line, as a hand calculation gives. In column 1 BLB1 falls at half that rate.
proc wordLine {starts} {
    global supply
    set corners {{0 0}}
    foreach start $starts {
        lappend corners [list [expr {$start + 100e-12}] 0] [list [expr {$start + 150e-12}] $supply] \
                        [list [expr {$start + 1700e-12}] $supply] [list [expr {$start + 1750e-12}] 0]
    }
    return $corners
}
proc fallFrom {start rate floor} {
    global supply
    set at [expr {$start + 125e-12}]
    set end [expr {$at + ($supply - $floor) / $rate}]
    return [list [list $at $supply] [list $end $floor] [list [expr {$start + 1800e-12}] $floor] \
                 [list [expr {$start + 1850e-12}] $supply]]
}
set starts {0 2000e-12 4000e-12 6000e-12}
set cycleTimes [concat $starts 8000e-12]
set reads [traces 8000e-12 [list \
    v(wl)        [wordLine $starts] \
    v(xdut.bl0)  [concat {{0 1.62}} [fallFrom 2000e-12 1e9 0.62]] \
    v(xdut.blb0) {{0 1.62}} \
    v(xdut.bl1)  {{0 1.62}} \
    v(xdut.blb1) [concat {{0 1.62}} [fallFrom 6000e-12 0.5e9 0.62]] \
    v(xdut.dl)   [concat {{0 1.62}} [fallFrom 2000e-12 0.8e9 0.82]] \
    v(xdut.dlb)  [concat {{0 1.62}} [fallFrom 6000e-12 0.4e9 0.82]]]]
set figures [readFigures $bitline2 $reads $cycleTimes $supply]
expectReturn read_count {llength $figures} 2
expectNear read_swing_hand {dict get [lindex $figures 0] swing} 1.0 1e-6
expectNear read_t150_hand {dict get [lindex $figures 0] t150} 150e-12 0.5e-12
expectNear read_sense {dict get [lindex $figures 0] sense} 0.8 1e-6
expectNear read_swing_complement {dict get [lindex $figures 1] swing} 0.75 1e-6
expectNear read_t150_complement {dict get [lindex $figures 1] t150} 300e-12 0.5e-12
expectReturn read_columns {lmap read $figures {dict get $read column}} {0 1}

# A read of the wrong sign gives a negative swing and no t150
set wrong [dict replace $reads v(xdut.bl0) [dict get $reads v(xdut.blb0)] v(xdut.blb0) [dict get $reads v(xdut.bl0)]]
set figures [readFigures $bitline2 $wrong $cycleTimes $supply]
expectNear read_wrong_sign {dict get [lindex $figures 0] swing} -1.0 1e-6
expectReturn read_wrong_no_t150 {dict get [lindex $figures 0] t150} {}
expectError read_no_word_line {readFigures $bitline2 [dict replace $reads v(wl) [lrepeat [llength [dict get $reads time]] 0.0]] \
    $cycleTimes $supply} {word line does not rise}
expectError read_missing_trace {readFigures $bitline2 [dict remove $reads v(xdut.dlb)] $cycleTimes $supply} \
    {traces hold no v\(xdut.dlb\)}

# Recovery is the worst shortfall at the start of accesses 1 to 3, so each
# of two unequal shortfalls must win whichever line carries it
proc shortfalls {dl dlb} {
    global supply
    return [traces 8000e-12 [list \
        v(xdut.dl)   [list [list 0 $supply] [list 2000e-12 [expr {$supply - $dl}]] [list 2100e-12 $supply]] \
        v(xdut.dlb)  [list [list 0 $supply] [list 4000e-12 [expr {$supply - $dlb}]] [list 4100e-12 $supply]] \
        v(xdut.bl0)  [list [list 0 $supply]] v(xdut.blb0) [list [list 0 $supply]] \
        v(xdut.bl1)  [list [list 0 $supply]] v(xdut.blb1) [list [list 0 $supply]]]]
}
expectNear recovery_first {recovery $bitline2 [shortfalls 0.030 0.010] $cycleTimes $supply} 0.030 1e-9
expectNear recovery_second {recovery $bitline2 [shortfalls 0.010 0.030] $cycleTimes $supply} 0.030 1e-9

# Two writes of colwrite: the word line and write enable rise together, and
# Q - QB crosses zero 300 ps after the word line for data 1 and 450 ps for 0
set writeStarts {0 2000e-12}
set writeCycles [concat $writeStarts 4000e-12]
set writes [traces 4000e-12 [list \
    v(wl)          [wordLine $writeStarts] \
    v(we)          [wordLine $writeStarts] \
    v(xdut.q15_0)  {{0 0} {425e-12 1.62} {2125e-12 1.62} {2775e-12 0}} \
    v(xdut.qb15_0) {{0 1.62} {425e-12 0} {2125e-12 0} {2775e-12 1.62}}]]
set times [writeTimes $colwrite2 $writes $writeCycles $supply]
expectNear write_time_1 {dict get [lindex $times 0] time} 87.5e-12 0.5e-12
expectNear write_time_0 {dict get [lindex $times 1] time} 325e-12 0.5e-12
expectReturn write_data {lmap write $times {dict get $write data}} {1 0}
expectError write_enable_late {writeTimes $colwrite2 [dict replace $writes v(we) [dict get [traces 4000e-12 \
    [list v(we) [wordLine {20e-12 2020e-12}]]] v(we)]] $writeCycles $supply} \
    {write enable and the word line do not rise together}
expectReturn write_not_written {writeTimes $colwrite2 [dict replace $writes v(xdut.q15_0) [lrepeat 4001 0.0] \
    v(xdut.qb15_0) [lrepeat 4001 1.62]] $writeCycles $supply} {{column 0 data 1 time {}} {column 0 data 0 time {}}}

# A write that flips the cell only after its cycle has ended is not timed
set late [traces 4000e-12 [list \
    v(wl)          [wordLine $writeStarts] \
    v(we)          [wordLine $writeStarts] \
    v(xdut.q15_0)  {{0 0} {1950e-12 0} {2050e-12 1.62}} \
    v(xdut.qb15_0) {{0 1.62} {1950e-12 1.62} {2050e-12 0}}]]
expectReturn write_after_cycle {dict get [lindex [writeTimes $colwrite2 $late $writeCycles $supply] 0] time} {}

# The written cell of colwrite is judged by its write, not by the checks
expectReturn states_written_cell {checkStates $colwrite2 [allStates $colwrite2 {middle {15,0 0}}] $supply} {}

# ------------------------------------------------------------------------------
# Search of the shortest pulse
# ------------------------------------------------------------------------------

# A cell that writes for pulses of threshold or longer, bisected in steps
# over 0 to 2 ns as the deck does
proc trialsFor {threshold1 threshold0 steps} {
    set trials {}
    foreach data {1 0} threshold [list $threshold1 $threshold0] {
        set low 0.0
        set high 2e-9
        for {set step 0} {$step < $steps} {incr step} {
            set width [expr {($low + $high) / 2}]
            set written [expr {$width >= $threshold}]
            set high1 [expr {$written == $data ? 1.62 : 0.0}]
            lappend trials [list $data [expr {$width * 1e12}] $high1 [expr {1.62 - $high1}]]
            if {$written} { set high $width } else { set low $width }
        }
    }
    return $trials
}
set pulses [shortestPulses {2e-9 7} [trialsFor 300e-12 450e-12 7] $supply]
expectNear pulse_data1 {lindex $pulses 0} 312.5e-12 1e-15
expectNear pulse_data0 {lindex $pulses 1} 453.125e-12 1e-15
set pulses [shortestPulses {2e-9 7} [trialsFor 450e-12 300e-12 7] $supply]
expectNear pulse_swapped1 {lindex $pulses 0} 453.125e-12 1e-15
expectNear pulse_swapped0 {lindex $pulses 1} 312.5e-12 1e-15
expectNear pulse_never_shorter {lindex [shortestPulses {2e-9 7} [trialsFor 3e-9 3e-9 7] $supply] 0} 2e-9 1e-15
expectNear pulse_from_log {lindex [shortestPulses [dict get $records search] [dict get $records trials] $supply] 1} 1e-9 1e-15

set trials [trialsFor 300e-12 450e-12 7]
expectError pulse_count {shortestPulses {2e-9 7} [lrange $trials 0 end-1] $supply} {13 trials, where 14 were expected}
expectError pulse_width {shortestPulses {2e-9 7} [lreplace $trials 1 1 {1 600 1.62 0}] $supply} \
    {tries 600.000 ps where the bisection gives 500.000 ps}
expectError pulse_data {shortestPulses {2e-9 7} [lreplace $trials 0 0 {0 1000 1.62 0}] $supply} \
    {trial 0 of the search for data 1 writes 0}
# Trial 2 (250 ps) fails, so a cell left short of half the supply there
# changes nothing, while one left short at trial 3 (375 ps) moves the result
expectNear pulse_unresolved_failing {lindex [shortestPulses {2e-9 7} [lreplace $trials 2 2 {1 250 1.21 0.4}] $supply] 0} \
    312.5e-12 1e-15
expectNear pulse_split_inside {lindex [shortestPulses {2e-9 7} [lreplace $trials 3 3 {1 375 1.211 0.4}] $supply] 0} \
    312.5e-12 1e-15
expectError pulse_split_past {shortestPulses {2e-9 7} [lreplace $trials 3 3 {1 375 1.209 0.4}] $supply} \
    {tries 312.500 ps where the bisection gives 437.500 ps}
expectError pulse_search {shortestPulses {0 7} $trials $supply} {gives a pulse of 0 s}

# ------------------------------------------------------------------------------
# Whole reductions
# ------------------------------------------------------------------------------

# printFigures on a recorded colwrite run, in a tclsh of its own because it
# prints. The recorded log is kept as colwrite.txt, because logs are not
# committed, and is copied back to its bench name.
proc reduceRun {folder} {
    global root
    set work [file join $root build tests column [file tail $folder]]
    file delete -force $work
    file mkdir $work
    file copy [file join $root $folder colwrite.dat] $work
    file copy [file join $root $folder colwrite.txt] [file join $work colwrite.log]
    set script [file join $work reduce.tcl]
    writeFile $script "source [list [file join $root benches column.tcl]]\ncd [list $work]\nprintFigures \[plan colwrite 2\]\n"
    return [runCommand [list tclsh $script]]
}

lassign [reduceRun [casePath run_written]] code output
expectReturn run_written_code {set code} 0
expectReturn run_written_figures {lrange [figures $output] 0 end} {write_ps 325.00 min_pulse_ps 453.12 half_select_errors 0}
expectReturn run_written_times {regexp -all -line -inline {^write_ps = \S+$} $output} {{write_ps = 87.50} {write_ps = 325.00}}
expectReturn run_written_no_bound {regexp {lower bound} $output} 0

lassign [reduceRun [casePath run_unwritten]] code output
expectReturn run_unwritten_code {set code} 0
expectReturn run_unwritten_times {regexp -all -line -inline {^write_ps = \S+$} $output} {{write_ps = 2000.00} {write_ps = 2000.00}}
expectReturn run_unwritten_notes {llength [regexp -all -line -inline {lower bound$} $output]} 4
expectReturn run_unwritten_pulses {regexp -all -line -inline {^min_pulse_ps = \S+$} $output} \
    {{min_pulse_ps = 2000.00} {min_pulse_ps = 453.12}}

# ------------------------------------------------------------------------------
# Second method of the bit-line swing
# ------------------------------------------------------------------------------

expectNear compare_first_time {firstTime [casePath bench_good.txt]} 62.5e-12 1e-18
expectError compare_one_read {firstTime [casePath bench_one_read.txt]} {1 reads and 1 times to 150 mV, where 2 of each}
expectError compare_garbled_time {firstTime [casePath bench_garbled.txt]} {t150_ps = 'fast'}
expectError compare_swapped_reads {firstTime [casePath bench_swapped.txt]} {first read .* is of column 1 holding 1}

expectReturn compare_measures {readMeasures [casePath cap_good.txt]} {1.2e-14 5e-15 3.4e-05}
expectError compare_no_current {readMeasures [casePath cap_no_current.txt]} {gives no current}
expectError compare_garbled_capacitance {readMeasures [casePath cap_garbled.txt]} {where 2 numbers were expected}
expectError compare_negative_current {readMeasures [casePath cap_negative.txt]} {current of -3.4e-05, which is not positive}
expectError compare_current_twice {readMeasures [casePath cap_twice.txt]} {gives its current twice}

# 17 fF moved by 150 mV at 34 uA takes 75 ps
expectNear compare_hand_time {handTime 12e-15 5e-15 34e-6} 75e-12 1e-18

# The bench may lie 25 % either side of the hand time
expectNear compare_inside_high {compareTimes 93.6e-12 75e-12} 1.248 1e-9
expectNear compare_inside_low {compareTimes 56.4e-12 75e-12} 0.752 1e-9
expectError compare_past_high {compareTimes 93.9e-12 75e-12} {25.2 % apart, more than 25 %}
expectError compare_past_low {compareTimes 56.1e-12 75e-12} {25.2 % apart, more than 25 %}

exit [expr {$failed > 0}]
