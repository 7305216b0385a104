# ==============================================================================
# cell_study.tcl
# Bitcell sizing study on extracted candidate layouts
# ==============================================================================

source [file join [file dirname [info script]] variants.tcl]

set script      benches/cell_study.tcl
set usage       "usage: tclsh $script ?-j N? ?--out FILE? ?candidates...?"
set document    doc/cell_study.md
set study       build/study
set jobs        3
set reference   standard_l23

# Pull-up flavour, then W and L in um of the pull-up, pull-down and access devices
set candidates {
    drawn              {hvt       0.42 0.15  0.64 0.15  0.42 0.15}
    standard_l15       {standard  0.42 0.15  0.64 0.15  0.42 0.15}
    standard_l20       {standard  0.42 0.20  0.64 0.15  0.42 0.15}
    standard_l23       {standard  0.42 0.23  0.64 0.15  0.42 0.15}
    standard_l25       {standard  0.42 0.25  0.64 0.15  0.42 0.15}
    standard_l25_pd20  {standard  0.42 0.25  0.64 0.20  0.42 0.15}
}

# Benches
set rowBenches       {hold read write drv}
set leakageCorner    tt
set leakageTemps     {27 125}
set leakageSupply    1.8
set leakageFigures   {ivpwr_pa ibl_pa istandby_pa}

# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

# Every combination of corner, temperature and supply. An empty supply list
# keeps each corner's own supply, and signoff sim leaves it out of the label.
proc rowConditions {corners row} {
    set keys {}
    foreach corner [dict keys $corners] {
        foreach temp [dict get $row temps] {
            set supplies [dict get $row supplies]
            foreach supply [expr {[llength $supplies] ? $supplies : {{}}}] {
                lappend keys [conditionKey $corner $temp $supply]
            }
        }
    }
    return $keys
}

# ------------------------------------------------------------------------------
# Candidate sizes
# ------------------------------------------------------------------------------

proc candidateSizes {name} {
    global candidates
    lassign [dict get $candidates $name] flavour puW puL pdW pdL axW axL
    return [dict create flavour $flavour pull_up [list $puW $puL] \
        pull_down [list $pdW $pdL] access [list $axW $axL]]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The DRV search prints a bound in place of the figure when the second state
# is missing at its top supply or still held at its lowest.
proc drvBound {out key} {
    lassign $key corner temp supply
    foreach folder [glob -nocomplain -types d -directory $out/spec/drv *] {
        if {![regexp {^(\w+)_temp_([^_]+)(?:_vdd_([^_]+))?$} [file tail $folder] -> c t s]
                || $c ne $corner || ![sameNumber $t $temp]} continue
        if {![file isfile $folder/run.log]} {
            fail "$folder holds no run.log"
        }
        set log [readText $folder/run.log]
        if {[string match "*note: no second state at*" $log]} {
            return at_least
        }
        if {[string match "*note: a second state holds down to*" $log]} {
            return at_most
        }
        return ""
    }
    fail "no run folder of drv at [conditionText $key] under $out/spec/drv"
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

proc judgeRow {corners row call out} {
    set figure [dict get $row figure]
    lassign [split $figure .] bench name
    set worst ""
    set where ""
    set bound ""
    set failures {}
    set count 0
    foreach key [rowConditions $corners $row] {
        incr count
        lassign [runFigure $call $bench $key $name] value reason
        if {$reason ne ""} {
            lappend failures [list $key $reason]
            continue
        }
        if {$worst eq ""
                || ([dict exists $row min] && $value < $worst)
                || ([dict exists $row max] && $value > $worst)} {
            set worst $value
            set where $key
            set bound [expr {$bench eq "drv" ? [drvBound $out $key] : ""}]
        }
    }
    set status [limitStatus $row $worst]
    if {[llength $failures]} {
        set status failed
    }
    return [dict create worst $worst where $where bound $bound failures $failures count $count status $status]
}

proc limitStatus {row value} {
    if {$value eq ""} {
        return failed
    }
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return unmet
    }
    if {[dict exists $row max] && ($value > [dict get $row max] || $value < 0)} {
        return unmet
    }
    return met
}

# signoff sim's own row lines must agree with the worst figures read here
# wherever every run gave one.
proc crossCheck {name row judged call} {
    if {[llength [dict get $judged failures]]} return
    set lines {}
    foreach line [dict get $call lines] {
        if {[regexp "^row [dict get $row name], (\\w+): (\\S+) " $line -> status value]} {
            lappend lines [list $status $value]
        }
    }
    if {[llength $lines] != 1} {
        fail "$name: signoff sim printed [llength $lines] lines for row [dict get $row name], where one was expected"
    }
    lassign [lindex $lines 0] status value
    set status [string map {missed unmet} $status]
    set worst [dict get $judged worst]
    if {abs($value - $worst) > max(1e-3, 1e-4 * abs($worst)) || $status ne [dict get $judged status]} {
        fail "$name: row [dict get $row name] is $status at $value in signoff sim, $worst here"
    }
}

# ------------------------------------------------------------------------------
# Candidate
# ------------------------------------------------------------------------------

proc studyCandidate {name corners rows} {
    global study rowBenches leakageCorner leakageTemps leakageSupply
    set folder $study/$name
    set out build/signoff/study_$name
    set start [clock milliseconds]
    set result [prepareVariant $name [candidateSizes $name] $folder $out "candidate $name"]
    set size [dict get $result size]

    # benches
    if {[dict get $result halt] eq ""} {
        set call [simulate $rowBenches $folder $out {}]
        set leakage [simulate leakage $folder ${out}_leakage \
            [list --corner $leakageCorner --at temp=[join $leakageTemps ,] --at vdd=$leakageSupply]]
    } else {
        set call [dict create status 1 runs {} last [dict get $result halt] lines {}]
        set leakage $call
    }
    dict set result leakage $leakage

    set judgements {}
    foreach row $rows {
        set figure [dict get $row figure]
        if {$figure eq "wakel_bitcell.area_um2"} {
            if {$size eq ""} {
                set value ""
                set failures [list [list "" "no bitcell size: [dict get $result halt]"]]
            } else {
                set value [expr {[lindex $size 0] * [lindex $size 1]}]
                set failures {}
            }
            set status [expr {[llength $failures] ? "failed" : [limitStatus $row $value]}]
            dict set judgements [dict get $row name] [dict create worst $value where "" bound "" \
                failures $failures count 1 status $status]
            continue
        }
        set judged [judgeRow $corners $row $call $out]
        if {[dict get $result halt] eq ""} {
            crossCheck $name $row $judged $call
        }
        dict set judgements [dict get $row name] $judged
    }
    dict set result judgements $judgements
    dict set result seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return $result
}

# The chosen sizes, built under build/study, must match the schematic
# netlists of build/netlist as they stand, and the study's own netlists of
# that candidate must equal them below the generated line.
proc checkReference {} {
    global study reference cells matched
    set folder $study/reference
    file delete -force $folder
    file mkdir $folder/layout $folder/netlist
    set problems {}
    foreach cell $matched {
        file copy $study/$reference/layout/$cell.gds $folder/layout/$cell.gds
    }
    foreach cell $cells {
        set original build/netlist/$cell.spice
        file copy $original $folder/netlist/$cell.spice
        set written [split [readText $study/$reference/netlist/$cell.spice] \n]
        if {[lrange $written 1 end] ne [split [readText $original] \n]} {
            lappend problems "$study/$reference/netlist/$cell.spice differs from $original"
        }
    }
    set problem [matchLayout $folder build/signoff/study_reference_lvs]
    if {$problem ne ""} {
        lappend problems $problem
    }
    return [join $problems "; "]
}

# ------------------------------------------------------------------------------
# Inputs
proc inputState {path blob} {
    if {[string match build/* $path]} {
        return "build output"
    }
    if {[catch {exec git rev-parse HEAD:$path} committed]} {
        return "not committed"
    }
    return [expr {$committed eq $blob ? "as committed" : "uncommitted change"}]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc picoamperes {value} {
    if {$value eq ""} {
        return failed
    }
    set magnitude [expr {abs($value)}]
    set digits [expr {$magnitude >= 100 ? 0 : $magnitude >= 10 ? 1 : $magnitude >= 1 ? 2 : 3}]
    return [format %.${digits}f $value]
}

proc limitText {row} {
    if {[dict exists $row min]} {
        return "at least [dict get $row min] [dict get $row unit]"
    }
    return "at most [dict get $row max] [dict get $row unit]"
}

proc worstText {judged} {
    set value [dict get $judged worst]
    if {$value eq ""} {
        return failed
    }
    set text [format %.1f $value]
    switch -- [dict get $judged bound] {
        at_least { set text "at least $text" }
        at_most  { set text "at most $text" }
    }
    return $text
}

proc whereText {judged} {
    if {[dict get $judged worst] eq ""} {
        return -
    }
    set text [conditionText [dict get $judged where]]
    set failed [llength [dict get $judged failures]]
    if {$failed} {
        append text " ($failed of [dict get $judged count] runs failed)"
    }
    return $text
}

proc writeDocument {invocation commit date corners rows results referenceProblem blobs states changed} {
    global document study config leakageCorner leakageTemps leakageSupply leakageFigures reference script
    set text [documentBanner $document $script $invocation]
    append text "# Wakel Bitcell Sizing Study\n\n"

    # Candidates
    append text "## 1. Candidates\n\n"
    append text "Each candidate is a build of the bitcell generator with its own device sizes, placed under $study/NAME with netlists that carry the same sizes.\n"
    append text "The pull-down and access devices are nfet_01v8 in every candidate, and only the pull-up model, the pull-up length and the pull-down length are varied.\n"
    append text "The cell ratio is CR = (W/L of the pull-down) / (W/L of the access device), and the pull-up ratio is PR = (W/L of the pull-up) / (W/L of the access device).\n"
    append text "The bitcell size is the one that Magic writes into the candidate's LEF view.\n\n"
    append text "The candidates are given in the following table.\n\n"
    append text "| Candidate | Pull-up model | Pull-up W/L (um) | Pull-down W/L (um) | Access W/L (um) | CR | PR | Width (um) | Height (um) | Area (um^2) |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach result $results {
        set name [dict get $result name]
        set sizes [candidateSizes $name]
        set line "| $name | [string range [roleModel $sizes pull_up] 14 end]"
        foreach role {pull_up pull_down access} {
            append line " | [join [dict get $sizes $role] /]"
        }
        append line [format " | %.2f | %.2f" [ratio $sizes pull_down] [ratio $sizes pull_up]]
        set size [dict get $result size]
        if {$size eq ""} {
            append line " | failed | failed | failed |"
        } else {
            lassign $size width height
            append line [format " | %.3f | %.3f | %.3f |" $width $height [expr {$width * $height}]]
        }
        append text "$line\n"
    }

    # Runs
    set conditionRows {}
    foreach row $rows {
        if {![string match wakel_bitcell.* [dict get $row figure]]} {
            lappend conditionRows $row
        }
    }
    append text "\n## 2. Runs\n\n"
    append text "The runs were made at commit $commit on $date.\n"
    append text "Every bench simulates the candidate's bitcell as Magic extracts it, with signoff sim and $config, and no mismatch sample is drawn.\n"
    append text "Each bench runs at the conditions of its row over the corners [listText [dict keys $corners]].\n"
    append text "The leakage bench runs at $leakageCorner and [format %.2f $leakageSupply] V, at [listText $leakageTemps] C.\n"
    append text "The layout of each candidate must pass LVS against its netlists in signoff extract before its benches are run.\n\n"
    append text "The conditions of each row are given in the following table.\n\n"
    append text "| Row | Figure | Temperatures (C) | Supplies (V) | Runs |\n|---|---|---|---|---|\n"
    foreach row $conditionRows {
        set supplies [dict get $row supplies]
        append text [format "| %s | %s | %s | %s | %d |\n" [dict get $row name] [dict get $row figure] \
            [join [dict get $row temps] {, }] \
            [expr {[llength $supplies] ? [join $supplies {, }] : "the corner's own"}] \
            [llength [rowConditions $corners $row]]]
    }
    append text "\nThe files that the runs read are given in the following table, with the Git blob of each as it was read.\n\n"
    append text "| File | Blob | State |\n|---|---|---|\n"
    dict for {path blob} $blobs {
        append text "| $path | [string range $blob 0 6] | [dict get $states $path] |\n"
    }
    if {[llength $changed]} {
        append text "\n[listText $changed] changed while the study ran, so the candidates were not all run on the same files, and the study must be run again.\n"
    }
    append text "\nThe LVS result and the wall time of each candidate, from its layout build to its last bench, are given in the following table.\n\n"
    append text "| Candidate | LVS | Wall time (s) |\n|---|---|---|\n"
    foreach result $results {
        set lvs [dict get $result lvs]
        if {$lvs eq ""} {
            set lvs "not run"
        }
        append text [format "| %s | %s | %.0f |\n" [dict get $result name] $lvs [dict get $result seconds]]
    }

    # Margins
    append text "\n## 3. Margins\n\n"
    append text "The worst figure of each row over its conditions is given in the following table, in mV, with the condition where it occurs.\n"
    set bounded 0
    foreach result $results {
        foreach judged [dict values [dict get $result judgements]] {
            if {[dict get $judged bound] ne ""} {
                set bounded 1
            }
        }
    }
    if {$bounded} {
        append text "A DRV given as a bound is the end of the supply search, which found no second state at its top supply or kept one down to its lowest.\n"
    }
    append text "\n| Candidate"
    set header "|---"
    foreach row $conditionRows {
        append text " | [dict get $row name] | At"
        append header "|---|---"
    }
    append text " |\n$header|\n"
    foreach result $results {
        append text "| [dict get $result name]"
        foreach row $conditionRows {
            set judged [dict get $result judgements [dict get $row name]]
            append text " | [worstText $judged] | [whereText $judged]"
        }
        append text " |\n"
    }

    # Standby current
    append text "\n## 4. Standby Current\n\n"
    append text "The leakage bench holds Q low with the word line low and both bit lines at vdd, and reads the current that each source delivers at the operating point.\n"
    append text "The currents at $leakageCorner and [format %.2f $leakageSupply] V are given in the following table, in pA.\n\n"
    append text "| Candidate"
    set header "|---"
    foreach temp $leakageTemps {
        append text " | VPWR, $temp C | Bit lines, $temp C | Total, $temp C"
        append header "|---|---|---"
    }
    append text " |\n$header|\n"
    set leakageFailures {}
    foreach result $results {
        append text "| [dict get $result name]"
        foreach temp $leakageTemps {
            set key [conditionKey $leakageCorner $temp $leakageSupply]
            foreach figure $leakageFigures {
                lassign [runFigure [dict get $result leakage] leakage $key $figure] value reason
                append text " | [picoamperes $value]"
                if {$reason ne ""} {
                    dict set leakageFailures [list [dict get $result name] $key] $reason
                }
            }
        }
        append text " |\n"
    }

    # Rows
    append text "\n## 5. Rows\n\n"
    append text "Each candidate is judged against the rows of the bitcell specification in the following table.\n"
    append text "A row is met when its worst figure is within the limit, and failed when some run gave no figure.\n\n"
    append text "| Candidate"
    set header "|---"
    foreach row $rows {
        append text " | [dict get $row name] ([limitText $row][expr {[dict get $row stretch] ? ", stretch" : ""}])"
        append header "|---"
    }
    append text " |\n$header|\n"
    foreach result $results {
        append text "| [dict get $result name]"
        foreach row $rows {
            append text " | [dict get $result judgements [dict get $row name] status]"
        }
        append text " |\n"
    }

    # Failed runs
    set failures {}
    foreach result $results {
        set name [dict get $result name]
        foreach row $rows {
            foreach failure [dict get $result judgements [dict get $row name] failures] {
                lassign $failure key reason
                set bench [lindex [split [dict get $row figure] .] 0]
                set where [expr {$key eq "" ? "-" : [conditionText $key]}]
                lappend failures [list $name $bench $where $reason]
            }
        }
        dict for {pair reason} $leakageFailures {
            if {[lindex $pair 0] eq $name} {
                lappend failures [list $name leakage [conditionText [lindex $pair 1]] $reason]
            }
        }
    }
    append text [rowSection 6 "Failed Runs" $failures "Every run gave its figures." \
        "The runs that gave no figure are given in the following table, with the fault that signoff sim printed for each." \
        {Candidate Bench Condition Reason}]

    # Reference layout
    append text "\n## 7. Reference Layout\n\n"
    if {$referenceProblem eq "not run"} {
        append text "The $reference candidate was not run, so its layout was not checked against build/netlist.\n"
    } elseif {$referenceProblem eq ""} {
        append text "The $reference candidate has the sizes of the chosen cell.\n"
        append text "Its wakel_pair, wakel_access and wakel_bitcell layouts, built under $study, pass LVS in signoff extract against the netlists of build/netlist as they stand.\n"
        append text "The study's own netlists of $reference equal those of build/netlist below their generated line.\n"
    } else {
        append text "The $reference candidate has the sizes of the chosen cell, and its check against build/netlist failed: [string map {| \\|} $referenceProblem].\n"
    }

    writeText $document $text
    return [llength $failures]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {arguments} {
    global limits reference candidates rowBenches document script studyOptions
    set chosen [parseArguments $arguments $studyOptions $candidates candidate]
    checkSetup
    lassign [readLimits $limits] corners rows
    set invocation [join [concat tclsh $script $arguments]]
    set commit [commitOf " (with uncommitted changes)"]
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set start [clock milliseconds]
    set files [inputFiles [concat $rowBenches leakage]]
    set blobs [inputBlobs $files]
    set states {}
    dict for {path blob} $blobs {
        dict set states $path [inputState $path $blob]
    }

    set results {}
    foreach name $chosen {
        lappend results [studyCandidate $name $corners $rows]
    }

    set referenceProblem "not run"
    foreach result $results {
        if {[dict get $result name] eq $reference} {
            if {[dict get $result halt] ne ""} {
                set referenceProblem "the candidate itself failed: [dict get $result halt]"
            } else {
                set referenceProblem [checkReference]
            }
        }
    }

    set changed [changedInputs $blobs]

    set failed [writeDocument $invocation $commit $date $corners $rows $results $referenceProblem $blobs $states $changed]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "\nwrote %s after %.0f s, with %d failed runs" $document $seconds $failed]
    if {[llength $changed]} {
        puts stderr "error: [listText $changed] changed while the study ran"
    }
    if {$failed || [llength $changed] || ($referenceProblem ne "" && $referenceProblem ne "not run")} {
        exit 1
    }
}

main $argv
