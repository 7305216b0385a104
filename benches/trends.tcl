# ==============================================================================
# trends.tcl
# Bitcell margins against cell and pull-up ratio
# ==============================================================================

source [file join [file dirname [info script]] variants.tcl]

set script        benches/trends.tcl
set usage         "usage: tclsh $script ?-j N? ?--out FILE? ?variants...?"
set document      doc/trends.md
set study         build/trends
set jobs          4
set grid          0.005
set drawnSource   layout/wakel_cell.tcl

# Conditions
set nominal       {tt 27 1.8}
set weakCorner    sf
set weakTemp      125
set weakSupplies  {1.62 1.8 1.98}
set weakVariants  {widen_access cr_0.8 cr_1.0 cr_1.2}

# The drawn variant must give the sign-off build's figures to within
# sameCell mV, and lie within this fraction of the CR trends that pass it
set sameCell      0.5
set neighbourhood 0.10

# Ratios of each sweep
set crPoints      {0.8 1.0 1.2 1.3 1.4 1.6 1.9 2.2}
set prPoints      {1.7 2.0 2.3 2.6 2.9}

# ------------------------------------------------------------------------------
# Paper figures
# ------------------------------------------------------------------------------

# 90 nm figures of the reference paper, section 4.3, in mV as printed. Its
# read margin table prints a fifth row at CR 1.4 again, which is kept apart.
set paperTitle "Implementation of SRAM Association to Enhance Leakage Current"
set paper {
    hold_cr   {0.8 295.203  1.0 298.788  1.2 303.73   1.4 306.97   1.6 309.88}
    read_cr   {0.8 127.847  1.0 133.38   1.2 141.87   1.4 150.01}
    read_pr   {1.7 107.945  2.0 111.482  2.3 118.701  2.6 125.775  2.9 133.38}
    write_cr  {1.0 115.3    1.3 102.9    1.6 98.87    1.9 88.8     2.2 81.5}
    write_pr  {2.0 142.3    2.3 145.4    2.6 160.7    2.9 167.2}
}
set paperRepeat   {1.4 158.177}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Drawn sizes, read from the generator's own size table
proc drawnSizes {} {
    global drawnSource
    set text [readText $drawnSource]
    if {![regexp {array set wakel::size \{([^\}]*)\}} $text -> table]} {
        fail "$drawnSource holds no wakel::size table"
    }
    if {![regexp -line {^set wakel::pull_up (\w+)$} $text -> flavour]} {
        fail "$drawnSource sets no wakel::pull_up"
    }
    set sizes [dict create flavour $flavour]
    foreach {role prefix} {pull_up pu pull_down pd access ax} {
        foreach key [list ${prefix}_w ${prefix}_l] {
            if {![dict exists $table $key] || ![finiteNumber [dict get $table $key]]} {
                fail "$drawnSource gives no number for $key"
            }
        }
        dict set sizes $role [list [dict get $table ${prefix}_w] [dict get $table ${prefix}_l]]
    }
    return $sizes
}

proc gridText {steps} {
    global grid
    return [regsub {(\.[0-9][0-9])0$} [format %.3f [expr {$steps * $grid}]] {\1}]
}

# Sizes with the width or length of one role on the grid point whose ratio
# is nearest the wanted one. Only the two grid points around the exact size
# can be nearest, and the ratio decides between them because it is not
# linear in the length.
proc nearestSize {sizes role dimension wanted} {
    global grid
    set index [expr {$dimension eq "width" ? 0 : 1}]
    set value [lindex [dict get $sizes $role] $index]
    set now [ratio $sizes $role]
    set exact [expr {$index == 0 ? $value * $wanted / $now : $value * $now / $wanted}]
    set lower [expr {int(floor($exact / $grid + 1e-6))}]
    if {$lower < 1} {
        error "a ratio of $wanted needs a $dimension of $exact um"
    }
    set best ""
    foreach steps [list $lower [expr {$lower + 1}]] {
        set trial $sizes
        dict set trial $role [lreplace [dict get $sizes $role] $index $index [gridText $steps]]
        set distance [expr {abs([ratio $trial $role] - $wanted)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best $trial
            set bestDistance $distance
        }
    }
    return $best
}

proc variantName {kind wanted} {
    return ${kind}_[format %.1f $wanted]
}

# Each variant changes one device of the drawn cell. A cell ratio under 1
# would need a pull-down narrower than the access device, which is already
# at the least gate width, so those variants grow the length instead.
proc variantPlan {drawn} {
    global crPoints prPoints
    set plan [dict create drawn [dict create sizes $drawn role ""]]
    set accessWidth [lindex [dict get $drawn access] 0]
    set accessLength [lindex [dict get $drawn access] 1]
    foreach wanted $crPoints {
        set sizes $drawn
        if {$wanted < 1} {
            dict set sizes pull_down [list $accessWidth $accessLength]
            set sizes [nearestSize $sizes pull_down length $wanted]
        } else {
            dict set sizes pull_down [list [lindex [dict get $drawn pull_down] 0] $accessLength]
            set sizes [nearestSize $sizes pull_down width $wanted]
        }
        dict set plan [variantName cr $wanted] [dict create sizes $sizes role pull_down]
    }
    foreach wanted $prPoints {
        set sizes [nearestSize $drawn pull_up width $wanted]
        dict set plan [variantName pr $wanted] [dict create sizes $sizes role pull_up]
    }
    set sizes $drawn
    dict set sizes access [dict get $drawn pull_down]
    dict set plan widen_access [dict create sizes $sizes role access]
    return $plan
}

# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

# rises, falls or neither over ratio and value pairs, in any order
proc trend {points} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a trend needs at least two ratio and value pairs"
    }
    set sorted [lsort -real -stride 2 -index 0 $points]
    set steps {}
    set previous ""
    foreach {ratio value} $sorted {
        if {![finiteNumber $value]} {
            error "no value at ratio $ratio"
        }
        if {$previous ne ""} {
            lassign $previous lastRatio lastValue
            if {$ratio == $lastRatio} {
                error "two values at ratio $ratio"
            }
            lappend steps [expr {$value > $lastValue ? 1 : $value < $lastValue ? -1 : 0}]
        }
        set previous [list $ratio $value]
    }
    if {[lsort -unique $steps] eq {1}} {
        return rises
    }
    if {[lsort -unique $steps] eq {-1}} {
        return falls
    }
    return neither
}

# Which PR definition the paper's trend fits: the project's, only its
# inverse (access over pull-up), or neither
proc ratioFit {paperTrend projectTrend} {
    if {$paperTrend ni {rises falls} || $projectTrend ni {rises falls}} {
        return neither
    }
    return [expr {$paperTrend eq $projectTrend ? "project" : "inverse"}]
}

# Where a figure that rises with the ratio first meets the limit, from
# ratio and value pairs: the last ratio under it, the first at or above it,
# and the linear estimate between them.
proc crossing {points limit} {
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "a crossing needs at least two ratio and value pairs"
    }
    set sorted [lsort -real -stride 2 -index 0 $points]
    foreach {ratio value} $sorted {
        if {![finiteNumber $value]} {
            error "no value at ratio $ratio"
        }
    }
    set found {}
    set previous ""
    foreach {ratio value} $sorted {
        if {$previous ne ""} {
            lassign $previous lastRatio lastValue
            if {($lastValue < $limit) != ($value < $limit)} {
                lappend found [list $lastRatio $lastValue $ratio $value]
            }
        }
        set previous [list $ratio $value]
    }
    if {[llength $found] > 1} {
        error "the figures cross $limit more than once"
    }
    if {![llength $found]} {
        return [dict create kind [expr {[lindex $sorted 1] < $limit ? "all_under" : "none_under"}]]
    }
    lassign [lindex $found 0] low lowValue high highValue
    if {$lowValue >= $limit} {
        error "the figures fall through $limit as the ratio grows"
    }
    set estimate [expr {$low + ($limit - $lowValue) * ($high - $low) / ($highValue - $lowValue)}]
    return [dict create kind between low $low high $high estimate $estimate]
}

proc interpolate {lowRatio lowValue highRatio highValue ratio} {
    return [expr {$lowValue + ($ratio - $lowRatio) * ($highValue - $lowValue) / ($highRatio - $lowRatio)}]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc haltedCall {reason} {
    return [dict create status 1 runs {} last $reason lines {}]
}

proc nominalArguments {} {
    global nominal
    lassign $nominal corner temp supply
    return [list --corner $corner --at temp=$temp --at vdd=$supply]
}

proc runVariant {name variant} {
    global study weakCorner weakTemp weakSupplies weakVariants
    set folder $study/$name
    set out build/signoff/trends_$name
    set start [clock milliseconds]
    set result [prepareVariant $name [dict get $variant sizes] $folder $out "variant $name"]

    # benches
    if {[dict get $result halt] eq ""} {
        dict set result nominal [simulate {hold read write} $folder $out [nominalArguments]]
        if {$name in $weakVariants} {
            dict set result weak [simulate read $folder ${out}_weak \
                [list --corner $weakCorner --at temp=$weakTemp --at vdd=[join $weakSupplies ,]]]
        }
    } else {
        dict set result nominal [haltedCall [dict get $result halt]]
        dict set result weak [haltedCall [dict get $result halt]]
    }
    dict set result seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The figure of one variant, "" when it was not run, and "" with the reason
# appended to the global failures when its run gave none
proc figureOf {results name call key bench figure} {
    global failures
    if {![dict exists $results $name]} {
        return ""
    }
    set result [dict get $results $name]
    if {![dict exists $result $call]} {
        error "variant $name has no $call run"
    }
    lassign [runFigure [dict get $result $call] $bench $key $figure] value reason
    if {$reason ne ""} {
        set entry [list $name [conditionText $key] $bench.$figure $reason]
        if {$entry ni $failures} {
            lappend failures $entry
        }
    }
    return $value
}

proc nominalFigure {results name bench figure} {
    global nominal
    return [figureOf $results $name nominal [conditionKey {*}$nominal] $bench $figure]
}

proc weakFigure {results name supply} {
    global weakCorner weakTemp
    return [figureOf $results $name weak [conditionKey $weakCorner $weakTemp $supply] read snm_mv]
}

proc millivolts {results name value} {
    if {![dict exists $results $name]} {
        return "not run"
    }
    if {$value eq ""} {
        return failed
    }
    return [format %.1f $value]
}

proc quantityText {results name value} {
    set text [millivolts $results $name $value]
    return [expr {[finiteNumber $text] ? "$text mV" : $text}]
}

proc trendText {points} {
    if {[catch {trend $points} verdict]} {
        return "not judged"
    }
    return $verdict
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc definition {kind} {
    if {$kind eq "CR"} {
        return "CR = (W/L of the pull-down) / (W/L of the access device)"
    }
    return "PR = (W/L of the pull-up) / (W/L of the access device)"
}

proc sizeText {sizes role} {
    return [join [dict get $sizes $role] /]
}

# One sweep: wanted ratio, variant, drawn ratio, the paper's figure and the
# project's figures, then a row of trends. columns holds bench, figure and
# heading triples. Returns the text and the trends of the paper and of
# every column.
proc sweepTable {plan results kind paperPoints columns {inverse 0}} {
    set prefix [string tolower $kind]
    set role [expr {$kind eq "CR" ? "pull_down" : "pull_up"}]
    set text "| $kind, wanted | Variant | $kind, drawn"
    set rule "|---|---|---"
    if {$inverse} {
        append text " | 1/PR, drawn"
        append rule "|---"
    }
    append text " | Paper, 90 nm (mV)"
    append rule "|---"
    foreach {bench figure heading} $columns {
        append text " | $heading (mV)"
        append rule "|---"
    }
    append text " |\n$rule|\n"

    set paperTrendPoints {}
    set projectPoints {}
    foreach {wanted printed} $paperPoints {
        set name [variantName $prefix $wanted]
        set drawn [ratio [dict get $plan $name sizes] $role]
        append text [format "| %.1f | %s | %.3f" $wanted $name $drawn]
        if {$inverse} {
            append text [format " | %.3f" [expr {1.0 / $drawn}]]
        }
        append text " | $printed"
        lappend paperTrendPoints $wanted $printed
        set index 0
        foreach {bench figure heading} $columns {
            set value [nominalFigure $results $name $bench $figure]
            append text " | [millivolts $results $name $value]"
            dict lappend projectPoints $index $drawn $value
            incr index
        }
        append text " |\n"
    }

    set trends [list [trendText $paperTrendPoints]]
    append text "| Trend | | [expr {$inverse ? "| " : ""}]| [lindex $trends 0]"
    set index 0
    foreach {bench figure heading} $columns {
        set verdict [trendText [dict get $projectPoints $index]]
        lappend trends $verdict
        append text " | $verdict"
        incr index
    }
    append text " |\n"
    return [list $text $trends]
}

proc fitText {fit projectTrend paperTrend} {
    if {"not judged" in [list $projectTrend $paperTrend]} {
        return "Whether the paper's trend fits the project's PR definition or its inverse is not judged, because the PR variants did not all give their figures."
    }
    switch -- $fit {
        project {
            return "The paper's trend ($paperTrend) agrees with the project's PR definition."
        }
        inverse {
            return "The project's figure $projectTrend with PR where the paper's $paperTrend, so the paper's trend fits only the inverse of the project's definition, (W/L of the access device) / (W/L of the pull-up), which the 1/PR column gives."
        }
    }
    return "The paper's trend fits neither the project's PR definition nor its inverse, because one of the two is not monotonic ($paperTrend in the paper, $projectTrend here)."
}

proc writeDocument {invocation commit date seconds plan chosen results readLimit changed} {
    global document study nominal weakCorner weakTemp weakSupplies weakVariants neighbourhood
    global paper paperRepeat paperTitle failures sameCell grid script
    lassign $nominal corner temp supply
    set nominalText "$corner, $temp C and [format %.2f $supply] V"
    set drawn [dict get $plan drawn sizes]
    set text [documentBanner $document $script $invocation]
    append text "# Wakel Bitcell Sizing Trends\n\n"

    # Variants
    append text "## 1. Variants\n\n"
    append text [format "The drawn bitcell has a pull-up of %s %s um, a pull-down of nfet_01v8 %s um and an access device of nfet_01v8 %s um, so its CR is %.2f and its PR is %.2f.\n" \
        [string range [roleModel $drawn pull_up] 14 end] [sizeText $drawn pull_up] \
        [sizeText $drawn pull_down] [sizeText $drawn access] [ratio $drawn pull_down] [ratio $drawn pull_up]]
    append text "The cell ratio is [definition CR], and the pull-up ratio is [definition PR].\n"
    lassign [dict get $drawn access] accessWidth accessLength
    append text [format "Each variant changes one device of the drawn cell, with its size on the point of the %g nm grid whose ratio is nearest the wanted one.\n" [expr {1000 * $grid}]]
    append text "The CR variants change the pull-down, whose width is set at a length of $accessLength um for a CR of 1 and more, and whose length is grown at the access width of $accessWidth um for a CR under 1.\n"
    append text "The PR variants change the pull-up width at its drawn length.\n"
    append text "The widen_access variant makes the access device as wide as the pull-down, which gives a CR of 1.0 by the access device, and it is the cell of the widen_access fault.\n\n"
    append text "The variants and their bitcell sizes, read from each variant's LEF view, are given in the following table, with [definition CR] and [definition PR].\n\n"
    append text "| Variant | Changed device | Pull-up W/L (um) | Pull-down W/L (um) | Access W/L (um) | CR | PR | Width (um) | Height (um) | LVS |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach name [dict keys $plan] {
        set sizes [dict get $plan $name sizes]
        set role [dict get $plan $name role]
        set line "| $name | [expr {$role eq "" ? "none" : [string map {_ -} $role]}]"
        foreach part {pull_up pull_down access} {
            append line " | [sizeText $sizes $part]"
        }
        append line [format " | %.3f | %.3f" [ratio $sizes pull_down] [ratio $sizes pull_up]]
        if {![dict exists $results $name]} {
            append line " | not run | not run | not run |"
        } elseif {[dict get $results $name size] eq ""} {
            append line " | failed | failed | [expr {[dict get $results $name lvs] eq "" ? "not run" : "failed"}] |"
        } else {
            lassign [dict get $results $name size] width height
            set lvs [dict get $results $name lvs]
            append line [format " | %.3f | %.3f | %s |" $width $height [expr {$lvs eq "match" ? "match" : $lvs eq "" ? "not run" : "failed"}]]
        }
        append text "$line\n"
    }

    # Runs
    append text "\n## 2. Runs\n\n"
    append text "The runs were made at commit $commit on $date and took [format %.0f $seconds] s.\n"
    append text "Each variant is built by the bitcell generator under $study/NAME, must pass LVS against its own resized netlists in signoff extract, and is simulated as extracted by signoff sim with no mismatch sample.\n"
    append text "The hold, read and write benches run at $nominalText.\n"
    append text "The paper's figures are those of \"$paperTitle\", section 4.3 (CMOS SRAM Cell Design Strategies), for a 90 nm process, and they are compared as trends, never as limits.\n"
    append text "The paper's design point is CR = 1 and PR = 2.9, and it does not define PR.\n"
    append text "A trend rises or falls when every step between neighbouring ratios does, and is neither otherwise.\n"
    set missing {}
    foreach name [dict keys $plan] {
        if {$name ni $chosen} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        append text "The variants [listText $missing] were not run, so the trends that need them are not judged.\n"
    }
    if {[llength $changed]} {
        append text "[listText $changed] changed while the study ran, so the variants were not all run on the same files, and the study must be run again.\n"
    }

    # Hold SNM against CR
    append text "\n## 3. Hold SNM against Cell Ratio\n\n"
    append text "The hold SNM of each CR variant is given in the following table, with [definition CR].\n\n"
    lassign [sweepTable $plan $results CR [dict get $paper hold_cr] {hold snm_mv "Hold SNM"}] table trends
    append text $table

    # Read SNM against CR
    append text "\n## 4. Read SNM against Cell Ratio\n\n"
    append text "The read SNM and the N-curve margin (SVNM) of each CR variant are given in the following table beside the paper's read margin, with [definition CR].\n\n"
    lassign [sweepTable $plan $results CR [dict get $paper read_cr] {read snm_mv "Read SNM" read svnm_mv "SVNM"}] table trends
    append text $table
    lassign $paperRepeat repeatRatio repeatValue
    append text "\nThe paper prints a fifth row at CR $repeatRatio again, with a read margin of $repeatValue mV.\n"
    append text "Its cell ratio cannot be told from the paper, so the row is not placed in the table and is left out of the paper's trend.\n"
    set pullDown [nominalFigure $results cr_1.0 read snm_mv]
    set widened [nominalFigure $results widen_access read snm_mv]
    append text [format "At CR = 1.0 the read SNM is %s when the pull-down is narrowed (cr_1.0) and %s when the access device is widened (widen_access).\n" \
        [quantityText $results cr_1.0 $pullDown] [quantityText $results widen_access $widened]]

    # Read SNM against PR
    append text "\n## 5. Read SNM against Pull-Up Ratio\n\n"
    append text "The read SNM and the SVNM of each PR variant are given in the following table beside the paper's read margin, with [definition PR].\n\n"
    lassign [sweepTable $plan $results PR [dict get $paper read_pr] {read snm_mv "Read SNM" read svnm_mv "SVNM"} 1] table trends
    append text $table
    append text "\n[fitText [ratioFit [lindex $trends 0] [lindex $trends 1]] [lindex $trends 1] [lindex $trends 0]]\n"

    # Write margin against CR
    append text "\n## 6. Write Margin against Cell Ratio\n\n"
    append text "The paper's write margin is the bit-line voltage at which the cell flips in a bit-line sweep, which the project's write trip also is.\n"
    append text "The write trip and the word-line margin of each CR variant are given in the following table, with [definition CR].\n\n"
    lassign [sweepTable $plan $results CR [dict get $paper write_cr] {write trip_mv "Write trip" write wl_margin_mv "Word-line margin"}] table trends
    append text $table

    # Write margin against PR
    append text "\n## 7. Write Margin against Pull-Up Ratio\n\n"
    append text "The paper's table of these figures is headed read margin, and they are taken as write margins because its text says that the write margin falls with CR and rises with PR.\n"
    append text "The write trip and the word-line margin of each PR variant are given in the following table, with [definition PR].\n\n"
    lassign [sweepTable $plan $results PR [dict get $paper write_pr] {write trip_mv "Write trip" write wl_margin_mv "Word-line margin"} 1] table trends
    append text $table
    append text "\n[fitText [ratioFit [lindex $trends 0] [lindex $trends 1]] [lindex $trends 1] [lindex $trends 0]]\n"

    # Read SNM at the weak corner
    append text "\n## 8. Read SNM at $weakCorner, $weakTemp C\n\n"
    append text "The read SNM is least at the $weakCorner corner and $weakTemp C, and the read_snm row of the specification requires at least $readLimit mV.\n"
    append text "The read SNM there of the widen_access variant and of the CR variants up to 1.2 is given in the following table, with [definition CR] and [definition PR].\n\n"
    append text "| Variant | CR | PR"
    set header "|---|---|---"
    foreach weakSupply $weakSupplies {
        append text [format " | %.2f V (mV)" $weakSupply]
        append header "|---"
    }
    append text " | Least (mV) | read_snm |\n$header|---|---|\n"
    set crossPoints {}
    set leasts {}
    foreach name $weakVariants {
        set sizes [dict get $plan $name sizes]
        append text [format "| %s | %.3f | %.3f" $name [ratio $sizes pull_down] [ratio $sizes pull_up]]
        set least ""
        set complete [dict exists $results $name]
        foreach weakSupply $weakSupplies {
            set value [weakFigure $results $name $weakSupply]
            append text " | [millivolts $results $name $value]"
            if {$value eq ""} {
                set complete 0
            } elseif {$least eq "" || $value < $least} {
                set least $value
            }
        }
        if {!$complete} {
            set least ""
        }
        set verdict [expr {$least eq "" ? "-" : $least < $readLimit ? "unmet" : "met"}]
        append text " | [millivolts $results $name $least] | $verdict |\n"
        if {[dict get $plan $name role] eq "pull_down"} {
            lappend crossPoints [ratio $sizes pull_down] $least
        }
        dict set leasts $name $least
    }
    if {[catch {crossing $crossPoints $readLimit} cross]} {
        append text "\nThe CR at which the read_snm row fails cannot be located: $cross.\n"
    } else {
        switch -- [dict get $cross kind] {
            between {
                append text [format "\nAt %s, %s C the read SNM of the CR variants falls under %s mV between CR %.3f and CR %.3f, near CR %.2f by linear interpolation, so the read_snm row fails for a cell ratio under it.\n" \
                    $weakCorner $weakTemp $readLimit [dict get $cross low] [dict get $cross high] [dict get $cross estimate]]
            }
            none_under {
                append text "\nEvery CR variant meets the read_snm row at $weakCorner, $weakTemp C, so the CR under which the row fails lies below the lowest CR of the table.\n"
            }
            all_under {
                append text "\nNo CR variant meets the read_snm row at $weakCorner, $weakTemp C.\n"
            }
        }
    }

    if {[dict exists $leasts widen_access] && [dict get $leasts widen_access] ne ""} {
        set least [dict get $leasts widen_access]
        append text [format "The least read SNM of the widen_access variant is %.1f mV, so the read_snm row %s the widen_access fault at %s, %s C.\n" \
            $least [expr {$least < $readLimit ? "fails and catches" : "is met and does not catch"}] $weakCorner $weakTemp]
    }

    # Neighbourhood of the drawn cell
    set drawnRatio [ratio $drawn pull_down]
    set names {}
    foreach name [dict keys $plan] {
        if {[dict get $plan $name role] eq "pull_down"} {
            dict set names [ratio [dict get $plan $name sizes] pull_down] $name
        }
    }
    set low ""
    set high ""
    foreach crRatio [lsort -real [dict keys $names]] {
        if {$crRatio <= $drawnRatio} {
            set low $crRatio
        } elseif {$high eq ""} {
            set high $crRatio
        }
    }
    set outside 0
    append text "\n## 9. Drawn Cell\n\n"
    append text [format "The drawn cell is built and run as a variant, and it must give the figures of the bitcell that make builds under build/ to within %.1f mV, which catches a fault that the variant build would give every variant alike.\n" $sameCell]
    if {$low eq "" || $high eq ""} {
        append text [format "No two CR variants lie about the drawn CR of %.2f, so the drawn cell is not checked against the CR trends.\n" $drawnRatio]
        set outside 1
    } else {
        set lowName [dict get $names $low]
        set highName [dict get $names $high]
        append text [format "Each of its figures must also lie within %.0f %% of the line between the %s and %s variants at its CR of %.2f.\n" \
            [expr {100 * $neighbourhood}] $lowName $highName $drawnRatio]
    }
    append text [format "The PR variants lie far from the drawn PR of %.2f, so they are not checked against it.\n" [ratio $drawn pull_up]]
    append text "The figures at $nominalText are given in the following table.\n\n"
    append text "| Figure | Sign-off build (mV) | Drawn variant (mV) | Interpolated (mV) | Difference (%) | Within |\n"
    append text "|---|---|---|---|---|---|\n"
    foreach {bench figure heading} {hold snm_mv "Hold SNM" read snm_mv "Read SNM" read svnm_mv "SVNM" write trip_mv "Write trip" write wl_margin_mv "Word-line margin"} {
        set built [nominalFigure $results signoff_build $bench $figure]
        set own [nominalFigure $results drawn $bench $figure]
        set line ""
        if {$low ne "" && $high ne ""} {
            set lowValue [nominalFigure $results $lowName $bench $figure]
            set highValue [nominalFigure $results $highName $bench $figure]
            if {$lowValue ne "" && $highValue ne ""} {
                set line [interpolate $low $lowValue $high $highValue $drawnRatio]
            }
        }
        if {$built eq "" || $own eq "" || $line eq ""} {
            append text "| $heading | [millivolts $results signoff_build $built] | [millivolts $results drawn $own] | [expr {$line eq "" ? "-" : [format %.1f $line]}] | - | no |\n"
            set outside 1
            continue
        }
        set difference [expr {($own - $line) / $line}]
        set within [expr {abs($own - $built) <= $sameCell && abs($difference) <= $neighbourhood}]
        if {!$within} {
            set outside 1
        }
        append text [format "| %s | %.1f | %.1f | %.1f | %+.2f | %s |\n" $heading $built $own $line [expr {100 * $difference}] [expr {$within ? "yes" : "no"}]]
    }

    # Failed runs
    append text [rowSection 10 "Failed Runs" $failures "Every run gave its figures." \
        "The figures that no run gave are listed in the following table, with what signoff sim printed for each." \
        {Variant Condition Figure Reason}]

    writeText $document $text
    return $outside
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {arguments} {
    global matched limits script document failures studyOptions
    set plan [variantPlan [drawnSizes]]
    set chosen [parseArguments $arguments $studyOptions $plan variant]
    checkSetup
    lassign [readLimits $limits] corners rows
    set readLimit ""
    foreach row $rows {
        if {[dict get $row name] eq "read_snm" && [dict exists $row min]} {
            set readLimit [dict get $row min]
        }
    }
    if {$readLimit eq ""} {
        fail "$limits gives no minimum for the read_snm row"
    }

    set invocation [join [concat tclsh $script $arguments]]
    set commit [commitOf -dirty]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    set start [clock milliseconds]
    set files [inputFiles {hold read write}]
    foreach cell $matched {
        lappend files build/layout/$cell.gds
    }
    set blobs [inputBlobs $files]

    set results {}
    foreach name $chosen {
        dict set results $name [runVariant $name [dict get $plan $name]]
    }

    # The sign-off's own build of the drawn cell, for the drawn variant
    if {"drawn" in $chosen} {
        puts "\n=== signoff_build ==="
        dict set results signoff_build [dict create nominal \
            [simulate {hold read write} build build/signoff/trends_signoff_build [nominalArguments]]]
    }
    set changed [changedInputs $blobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set failures {}
    set outside [writeDocument $invocation $commit $date $seconds $plan $chosen $results $readLimit $changed]
    puts [format "\nwrote %s after %.0f s, with %d missing figures" $document $seconds [llength $failures]]
    if {[llength $changed]} {
        puts stderr "error: [listText $changed] changed while the study ran"
    }
    if {$outside && "drawn" in $chosen} {
        puts stderr "error: the drawn variant fails its check against the sign-off build and the CR trends (see $document)"
    }
    if {[llength $failures] || [llength $changed] || ($outside && "drawn" in $chosen)} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
