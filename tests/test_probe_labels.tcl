# ==============================================================================
# test_probe_labels.tcl
# Unit tests of the probe-label check
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

set cases tests/cases/probe_labels
set failed 0

proc check {layout mux} {
    global cases
    return [runCommand [concat [list tclsh checks/probe_labels.tcl [file join $cases $layout]] $mux]]
}

proc expectPass {name layout mux} {
    lassign [check $layout $mux] code output
    if {$code != 0} {
        report $name "exit code $code: [flat $output]"
    } elseif {![regexp {^probe_labels: all \d+ probed nets} $output]} {
        report $name "printed [flat $output]"
    } else {
        report $name ""
    }
}

proc expectFail {name layout mux pattern} {
    lassign [check $layout $mux] code output
    if {$code == 0} {
        report $name "passed: [flat $output]"
    } elseif {![regexp -line "^FAIL probe_labels: .*$pattern" $output]} {
        report $name "message does not say '$pattern': [flat $output]"
    } else {
        report $name ""
    }
}

expectPass good good.mag 2
expectPass lower_case lower_case.mag 2
expectFail missing_storage missing_storage.mag 2 {1 of 70 probed nets .*: QB15_1$}
expectFail missing_data_line missing_data_line.mag 2 {1 of 70 probed nets .*: DLB$}
expectFail other_mux good.mag 4 {of 138 probed nets are no label}
expectFail truncated truncated.mag 2 {is no whole Magic layout}
expectFail garbled garbled.mag 2 {whose label name cannot be read}
expectFail no_label no_label.mag 2 {holds no label}
expectFail absent absent.mag 2 {absent.mag is missing}
expectFail no_arguments good.mag {} {usage}
expectFail bad_mux good.mag 3 {not 2 or 4}

exit [expr {$failed > 0}]
