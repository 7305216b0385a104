# ==============================================================================
# test_sense.tcl
# Unit tests of the sense bench and its readers
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/sense.tcl
source benches/compare_offset.tcl

set cases tests/cases/sense
set work  build/tests/sense
set failed 0

file delete -force $work
file mkdir $work

# One bisection bracket of the deck, 320 mV / 2^10
set bracket [expr {320.0 / 1024}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc expectError {name script pattern} {
    uplevel 1 [list expectRaise $name $script $pattern]
}

# Runs benches/sense.tcl as signoff would, on a stand-in netlist and the
# case header. Returns the exit code and the output.
proc runBench {name netlist {ramp ""}} {
    global env root work
    set folder [file join $root $work $name]
    file mkdir $folder
    set saved [array get env SIGNOFF_*]
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [casePath header.spice] \
        SIGNOFF_NETLIST [casePath $netlist]]
    if {$ramp ne ""} {
        set env(SIGNOFF_RAMP) $ramp
    }
    set result [runCommand [list tclsh benches/sense.tcl]]
    foreach key [array names env SIGNOFF_*] {
        unset env($key)
    }
    array set env $saved
    return $result
}

# The run must pass and print every figure of want within its tolerance.
# notes must each match a line of the output.
proc expectRun {name netlist want {ramp ""} {notes {}}} {
    lassign [runBench $name $netlist $ramp] exitCode output
    if {$exitCode != 0} {
        report $name "exit code $exitCode: [flat $output]"
        return
    }
    set values [figures $output]
    foreach {figure value tolerance} $want {
        if {![dict exists $values $figure]} {
            report $name "no $figure was printed: [flat $output]"
            return
        }
        if {![near [dict get $values $figure] $value $tolerance]} {
            report $name "$figure is [dict get $values $figure], expected $value within $tolerance"
            return
        }
    }
    set missing [missingPattern $output $notes]
    if {$missing ne ""} {
        report $name "no line matches '$missing'"
        return
    }
    report $name ""
}

# A failed run exits non-zero, prints no figure and says why
proc expectFailure {name netlist pattern {ramp ""}} {
    lassign [runBench $name $netlist $ramp] exitCode output
    if {$exitCode == 0} {
        report $name "exited 0 and printed: [flat $output]"
    } elseif {[dict size [figures $output]] > 0} {
        report $name "printed [dict keys [figures $output]] before failing"
    } elseif {![regexp -line -- $pattern $output]} {
        report $name "no line matches '$pattern': [flat $output]"
    } else {
        report $name ""
    }
}

proc senseRecords {log} {
    return [readRecords [casePath $log]]
}

proc errorsOf {log} {
    set records [senseRecords $log]
    return [countErrors [dict get $records sense] [dict get $records search supply]]
}

proc offsetOf {log} {
    set records [senseRecords $log]
    set search [dict get $records search]
    return [lrange [bisectOffset $search [dict get $records bisect] [dict get $search supply]] 0 2]
}

proc capacitanceOf {log} {
    set result [readCapacitance [casePath $log]]
    return [format "%.4f %.4f" [expr {1e15 * [dict get $result dl]}] [expr {1e15 * [dict get $result dlb]}]]
}

# Ramp records from input and latch pairs, resolved to the rails
proc rampRecords {pairs} {
    set records {}
    foreach {input latch} $pairs {
        set sa [expr {$latch ? 1.8 : 0.0}]
        lappend records [list $input [expr {$latch ? 1.8 : 0.0}] $sa [expr {1.8 - $sa}] $input 1.8 1.8]
    }
    return $records
}

proc rampOf {pairs} {
    return [rampOffset [dict create cycles [expr {[llength $pairs] / 2}]] [rampRecords $pairs] 1.8]
}

# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

expectReturn decision_one  {decision {150 1.79999 1.8 3.5e-7} 1.8} 1
expectReturn decision_zero {decision {-150 6.9e-7 1.2e-6 1.8} 1.8} 0
expectError  decision_unresolved {decision {150 0.91 0.95 0.85} 1.8} {unresolved at 150\.0000 mV}
expectError  decision_half_split {decision {150 1.79 1.35 0.4501} 1.8} {unresolved}
expectReturn decision_at_split   {decision {150 1.79 1.35 0.4499} 1.8} 1
expectError  decision_dout_low   {decision {150 0.0 1.8 0.0} 1.8} {DOUT is at 0\.000 V .* high rail}
expectError  decision_dout_high  {decision {-150 1.8 0.0 1.8} 1.8} {DOUT is at 1\.800 V .* low rail}

expectReturn leaning_high     {leaning {3.04 1.787 1.02 0.763}} 1
expectReturn leaning_low      {leaning {3.05 1.597 0.76 1.002}} 0
expectError  leaning_balanced {leaning {3.04 0.9 0.905 0.896}} {stays balanced at 3\.0400 mV}

# ------------------------------------------------------------------------------
# Error count
# ------------------------------------------------------------------------------

expectReturn errors_none  {errorsOf sense_good.txt} 0
expectReturn errors_plus  {errorsOf sense_wrong_plus.txt} 1
expectReturn errors_minus {errorsOf sense_wrong_minus.txt} 1
expectReturn errors_both  {errorsOf sense_wrong_both.txt} 2
expectError  errors_unresolved {errorsOf sense_unresolved.txt} {unresolved at 150}
expectError  errors_precharge  {errorsOf sense_precharge_short.txt} {DL is precharged to 1\.7890 V}
expectReturn errors_input_inside {errorsOf sense_input_inside.txt} 0
expectError  errors_input      {errorsOf sense_input_off.txt} \
    {input is 151\.7100 mV at SAE where 150\.0000 mV was applied, off by more than 1\.700 mV}

set good [dict get [senseRecords sense_good.txt] sense]
expectError errors_one_trial {countErrors [lrange $good 0 0] 1.8} {1 sense trials, where 2}
expectError errors_same_sign {countErrors [list [lindex $good 0] [lindex $good 0]] 1.8} {both sense trials apply \+150}
expectError errors_other_swing {countErrors [list [lreplace [lindex $good 0] 0 0 140] [lindex $good 1]] 1.8} \
    {applies 140 mV, not 150\.0 mV}

# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

# A 1 lowers the top of the bracket and a 0 raises its bottom, in either order
expectReturn update_one        {bisectUpdate -10 10 0 1} {-10 0}
expectReturn update_zero       {bisectUpdate -10 10 0 0} {0 10}
expectReturn update_one_zero   {bisectUpdate {*}[bisectUpdate -10 10 0 1] -5 0} {-5 0}
expectReturn update_zero_one   {bisectUpdate {*}[bisectUpdate -10 10 0 0] 5 1} {0 5}
expectError  update_outside    {bisectUpdate -10 10 10 1} {outside the bracket}

# The recorded search of an offset of 12.3 mV
expectReturn bisect_good       {offsetOf sense_good.txt} {12.1875 12.03125 12.34375}
expectError  bisect_off_probe  {offsetOf sense_off_probe.txt} {probes 21\.1562 mV where the bisection gives 20\.15625 mV}
expectError  bisect_missing    {offsetOf sense_step_missing.txt} {9 bisection steps, where 10}

# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

expectReturn ramp_change      {rampOf {-2 0 -1 0 0 0 1 1 2 1}} 0.5
expectError  ramp_two_changes {rampOf {-2 0 -1 1 0 0 1 1 2 1}} {changes 3 times}
expectError  ramp_falling     {rampOf {-2 1 -1 1 0 0 1 0 2 0}} {falls from 1 to 0 .* between -1 and 0 mV}
expectError  ramp_no_change   {rampOf {-2 0 -1 0 0 0}} {changes 0 times}
expectError  ramp_turns_back  {rampOf {-2 0 -1 0 -1.5 1 1 1}} {ramp falls from -1 to -1\.5 mV}
expectError  ramp_short       {rampOffset [dict create cycles 6] [rampRecords {-2 0 -1 0 0 0 1 1 2 1}] 1.8} \
    {5 ramp cycles, where 6}

# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

expectReturn cap_good            {capacitanceOf cap_good.txt} {3.5000 3.0000}
expectReturn cap_inside          {capacitanceOf cap_inside.txt} {49.9995 3.0000}
expectError  cap_past            {capacitanceOf cap_past.txt} {DL carries 50\.00\d fF, over the 50 fF}
expectError  cap_zero            {capacitanceOf cap_zero.txt} {DLB of wakel_periphery carries 0\.000 fF .* not positive}
expectReturn cap_current_inside  {capacitanceOf cap_current_inside.txt} {3.5000 3.0000}
expectError  cap_current_past    {capacitanceOf cap_current_past.txt} {vpdl carries -1\.001e-06 A of DC current}
expectError  cap_missing         {capacitanceOf cap_missing.txt} {no capacitance for vsdlb}
expectError  cap_twice           {capacitanceOf cap_twice.txt} {gives vpdl twice}
expectError  cap_garbled         {capacitanceOf cap_garbled.txt} {'5\.O0E-15' is not a finite number}
expectError  cap_nan             {capacitanceOf cap_nan.txt} {'nan' is not a finite number}
expectError  cap_truncated       {capacitanceOf cap_truncated.txt} {ends before the deck's last line}
expectError  cap_error           {capacitanceOf cap_error.txt} {holds 'Error: no such vector current1'}
expectError  cap_absent          {capacitanceOf absent.txt} {absent\.txt is missing}

# ------------------------------------------------------------------------------
# Broken sense logs
# ------------------------------------------------------------------------------

expectError log_truncated {senseRecords sense_truncated.txt} {ends before the deck's last line}
expectError log_garbled   {senseRecords sense_garbled.txt} {'1\.8O' is not a finite number}
expectError log_short     {senseRecords sense_short_record.txt} {where 7 numbers were expected}
expectError log_error     {senseRecords sense_error.txt} {holds 'Error: no such vector at_sab'}
expectError log_no_search {senseRecords sense_no_search.txt} {gives no search}
expectError log_absent    {senseRecords absent.txt} {absent\.txt is missing}

# ------------------------------------------------------------------------------
# Data lines of the periphery
# ------------------------------------------------------------------------------

set subckt ".subckt wakel_periphery BL0 BLB0\n+ VPWR VGND\nXMUX DL SEL0 BL0 VGND nfet\nC1 DLB VGND 1f\n.ends"
expectReturn expose_continued {exposeDataLines $subckt} \
    ".subckt wakel_periphery BL0 BLB0 VPWR VGND DL DLB\nXMUX DL SEL0 BL0 VGND nfet\nC1 DLB VGND 1f\n.ends"
expectReturn expose_lower_case {exposeDataLines ".SUBCKT wakel_periphery A\nC1 dl 0 1f\nC2 dlb 0 1f\n.ENDS"} \
    ".SUBCKT wakel_periphery A DL DLB\nC1 dl 0 1f\nC2 dlb 0 1f\n.ENDS"
expectError expose_port  {exposeDataLines ".subckt wakel_periphery DL\nC1 DL 0 1f\nC2 DLB 0 1f\n.ends"} \
    {already has a port DL}
expectError expose_twice {exposeDataLines "$subckt\n$subckt"} {defines wakel_periphery twice}
expectError expose_comment_only {exposeDataLines ".subckt wakel_periphery A\n* DL DLB\nC1 DL 0 1f\n.ends"} \
    {holds no net DLB}

# ------------------------------------------------------------------------------
# Offset comparison
# ------------------------------------------------------------------------------

expectReturn compare_read     {sampleOffsets [casePath compare_good.txt]} {offset_mv 6.5623 ramp_offset_mv 6.6590}
expectError  compare_no_ramp  {sampleOffsets [casePath compare_no_ramp.txt]} {prints ramp_offset_mv 0 times}
expectError  compare_twice    {sampleOffsets [casePath compare_twice.txt]} {prints offset_mv 2 times}
expectError  compare_garbled  {sampleOffsets [casePath compare_garbled.txt]} {'6\.65g0', which is not a finite number}
expectError  compare_absent   {sampleOffsets [casePath absent.txt]} {absent\.txt is missing}

expectReturn compare_agree    {format %.4f [compareOffsets {offset_mv 6.5623 ramp_offset_mv 6.6590}]} 0.0967
expectReturn compare_at_limit {compareOffsets {offset_mv 6.0 ramp_offset_mv 11.0}} 5.0
expectError  compare_past     {compareOffsets {offset_mv 6.0 ramp_offset_mv 11.001}} {differ by 5\.001 mV, more than 5\.0 mV}
expectError  compare_swapped  {compareOffsets {offset_mv 6.5623 ramp_offset_mv -6.6590}} {differ by 13\.221 mV}

expectReturn choose_larger    {chooseSample {1 {offset_mv -3.1252} 2 {offset_mv 6.5623}}} 2
expectReturn choose_negative  {chooseSample {1 {offset_mv -7.8} 2 {offset_mv 6.5623}}} 1
expectError  choose_small     {chooseSample {1 {offset_mv -2.5} 2 {offset_mv 2.4}}} {within 2\.5 mV of zero}

# ------------------------------------------------------------------------------
# Bench on stand-in cells
# ------------------------------------------------------------------------------

# The stand-ins' capacitors are exact, and the measured charge is within
# 0.05 % of them. The offset lies within half a bracket of the stand-in's.
set half [expr {$bracket / 2 + 1e-3}]
expectRun run_offset_plus offset_plus.spice [list errors 0 0 offset_mv 23.4 $half \
    dl_cap_ff 3.5 0.002 dlb_cap_ff 3.0 0.002 ramp_offset_mv 23.4 0.5] 1
expectRun run_offset_minus offset_minus.spice [list errors 0 0 offset_mv -37.2 $half]
expectRun run_beyond_plus beyond_plus.spice {errors 1 0 offset_mv 160.0 0.001} "" \
    {{^note: the bisection ends at an end of its span}}
expectRun run_beyond_minus beyond_minus.spice {errors 1 0 offset_mv -159.6875 0.001} "" \
    {{^note: the bisection ends at an end of its span}}
expectRun run_inverted inverted.spice {errors 2 0}
expectRun run_cap_inside cap_inside.spice {errors 0 0 dl_cap_ff 49.5 0.025}

expectFailure run_unresolved   unresolved.spice   {^error: the latch is unresolved at 150\.0000 mV}
expectFailure run_dout_low     dout_low.spice     {^error: DOUT is at 0\.000 V at 150\.0000 mV}
expectFailure run_select_on    select_on.spice    {^error: vpdl carries .* A of DC current}
expectFailure run_no_data_line no_data_line.spice {^error: wakel_periphery holds no net DL$}
expectFailure run_cap_past     cap_past.spice     {^error: DL carries 50\.\d+ fF, over the 50 fF}
expectFailure run_cap_negative cap_negative.spice {^error: DL of wakel_periphery carries -1\.000 fF}
expectFailure run_no_periphery no_periphery.spice {^error: the netlist holds no \.subckt wakel_periphery$}
expectFailure run_garbled      garbled.spice      {^error: ngspice exited \d+ on sense_cap\.sp}
expectFailure run_absent       absent.spice       {^error: .*absent\.spice is missing$}
expectFailure run_ramp_garbled offset_plus.spice  {^error: SIGNOFF_RAMP is 'yes', not a number$} yes

set saved [array get env SIGNOFF_*]
foreach key [array names env SIGNOFF_*] {
    unset env($key)
}
lassign [runCommand {tclsh benches/sense.tcl}] exitCode output
array set env $saved
report run_no_signoff [expr {$exitCode != 0 && [regexp -line {^error: SIGNOFF_DIR is not set} $output] ? "" \
    : "exit code $exitCode: [flat $output]"}]

exit [expr {$failed > 0}]
