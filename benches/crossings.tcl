# ==============================================================================
# crossings.tcl
# Row benches of each block at its crossing corners
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set usage "usage: tclsh benches/crossings.tcl ?-j J? ?blocks...?"

set root     [file normalize [file join [file dirname [info script]] ..]]
set script   benches/crossings.tcl
set document doc/crossings.md
set folder   build/signoff
set jobs     2

# Each block names its crossing configuration, the rows to run, and the
# datasheet table that holds the worst figures of its full sign-off. Each
# crossing is run together with the locked corner of the same process at the
# same temperatures and supplies, so that the difference between the two is
# what the kit's resistor and capacitor extreme does to the block.
set blocks {
    wakel_bitcell {
        config    signoff/crossings.toml
        rows      {hold_snm read_snm write_margin drv}
        worst     {doc/datasheet.md "1.6 Sign-off Figures" S1-2}
        crossings {
            ss_cold {locked ss  temperatures {-40}  supplies {1.62 1.8 1.98}}
            ff_hot  {locked ff  temperatures {125}  supplies {1.62}}
        }
    }
    wakel_column {
        config    signoff/crossings_column.toml
        rows      {bitline_swing_all sense_input_swing column_write half_select}
        worst     {doc/datasheet.md "2.9 Sign-off Figures" S2-2}
        crossings {
            ss_cold {locked ss  temperatures {-40}  supplies {1.62}}
            ff_hot  {locked ff  temperatures {125}  supplies {1.62}}
        }
    }
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

# A row to run, with its bench and its figure's name in the bench's output
proc findRow {config name} {
    set found {}
    foreach row [dict get $config spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "the configuration holds [llength $found] rows named $name, where one was expected"
    }
    set row [lindex $found 0]
    if {![dict exists $row figure] || ![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
        error "row $name names no figure of the form BENCH.NAME"
    }
    set bounds 0
    foreach bound {min max} {
        if {[dict exists $row $bound]} {
            if {![finiteNumber [dict get $row $bound]]} {
                error "row $name has $bound '[dict get $row $bound]', not a number"
            }
            incr bounds
        }
    }
    if {$bounds == 0} {
        error "row $name has neither a min nor a max"
    }
    if {![dict exists $row unit]} {
        dict set row unit ""
    }
    dict set row bench $bench
    dict set row name_in_bench $figure
    return $row
}

# Worst figure and condition of each row, from a datasheet table that gives
# them in columns named Row, Worst and Condition. A stretch row is marked
# "(stretch)" after its name.
proc readWorst {path heading} {
    set lines [split [readText $path] \n]
    set title ""
    foreach line $lines {
        if {[regexp {^# (.+)$} $line -> title]} break
    }
    set start [lsearch -regexp $lines "^#+ [string map {. \\.} $heading]\\s*\$"]
    if {$start < 0} {
        error "$path has no section '$heading'"
    }

    set columns {}
    set worst [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match #* $line]} break
        if {![string match |* $line]} {
            if {[llength $columns]} break
            continue
        }
        set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        if {![llength $columns]} {
            set columns $cells
            foreach name {Row Worst Condition} {
                if {$name ni $columns} {
                    error "the table of '$heading' in $path has no column $name"
                }
            }
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        set row [regsub {\s+\(stretch\)$} [lindex $cells [lsearch $columns Row]] ""]
        set text [lindex $cells [lsearch $columns Worst]]
        if {![regexp {^(\S+)(\s.*)?$} $text -> value] || ![finiteNumber $value]} {
            error "the worst figure of $row in '$heading' of $path is '$text', not a number"
        }
        dict set worst $row [dict create value $value condition [lindex $cells [lsearch $columns Condition]]]
    }
    if {![dict size $worst]} {
        error "the section '$heading' of $path holds no table of rows"
    }
    return [dict create title $title rows $worst]
}

# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

proc judge {value row} {
    if {[dict exists $row min] && $value < [dict get $row min]} {
        return missed
    }
    if {[dict exists $row max] && $value > [dict get $row max]} {
        return missed
    }
    return met
}

# A figure that a bench prints more than once, once for each read or write,
# comes as its least and greatest values (1352.4..1616.6). The row is judged
# on the end nearer to failing it.
proc worstOf {text row} {
    if {[finiteNumber $text]} {
        return $text
    }
    set end {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    if {![regexp "^($end)\\.\\.($end)\$" $text -> first second]
            || ![finiteNumber $first] || ![finiteNumber $second]} {
        error "'$text' is neither a finite number nor a range of two"
    }
    if {[dict exists $row min] && [dict exists $row max]} {
        error "row [dict get $row name] has both a min and a max, so the range '$text' has no single worst end"
    }
    if {[dict exists $row min]} {
        return [expr {min($first, $second)}]
    }
    return [expr {max($first, $second)}]
}

proc conditionText {corner temperature supply} {
    return "$corner, $temperature C, [format %.2f $supply] V"
}

# Figures of one row from the output of signoff sim, one for each corner,
# temperature and supply. A result line reads
#   BENCH CORNER temp=T vdd=V: name=value, name=value, ...
# and a failed run puts its message in place of the figures. Every condition
# must have exactly one line holding the row's figure as a finite number or
# range, and signoff's own verdict on the row must agree with the one made
# here.
proc reduce {lines row corners temperatures supplies} {
    set bench [dict get $row bench]
    set figure [dict get $row name_in_bench]
    set rowName [dict get $row name]
    set results [dict create]
    set verdicts {}
    set extracted 0

    foreach line $lines {
        if {[regexp {^row (\S+), ([^:]+):} $line -> name verdict]} {
            if {$name eq $rowName} {
                lappend verdicts $verdict
            }
            continue
        }
        if {[regexp {^Not a sign-off\. Extracted netlists;} $line]} {
            set extracted 1
            continue
        }
        if {![string match "$bench *" $line]} continue

        if {![regexp {^\S+ (\S+) temp=(\S+) vdd=(\S+): (.*)$} $line -> corner temperature supply rest]
                || ![finiteNumber $temperature] || ![finiteNumber $supply]} {
            error "cannot parse the result line '$line'"
        }
        if {$corner ni $corners} {
            error "the result line '$line' is at corner $corner, which was not asked for"
        }
        set planned {}
        foreach candidate $temperatures {
            if {[sameNumber $candidate $temperature]} { set planned $candidate }
        }
        set plannedSupply {}
        foreach candidate $supplies {
            if {[sameNumber $candidate $supply]} { set plannedSupply $candidate }
        }
        if {$planned eq "" || $plannedSupply eq ""} {
            error "the result line '$line' is at a temperature or supply that was not asked for"
        }
        set key [list $corner $planned $plannedSupply]
        if {[dict exists $results $key]} {
            error "$bench at [conditionText {*}$key] has more than one result line"
        }

        set pairs {}
        foreach part [split $rest ,] {
            set part [string trim $part]
            if {![regexp {^(\w+)=(\S+)$} $part -> name value]} {
                if {![llength $pairs]} {
                    error "$bench at [conditionText {*}$key] failed: $rest"
                }
                error "cannot parse '$part' in the result line '$line'"
            }
            if {[dict exists $pairs $name]} {
                error "$name is printed twice in the result line '$line'"
            }
            dict set pairs $name $value
        }
        if {![dict exists $pairs $figure]} {
            error "$bench at [conditionText {*}$key] printed no $figure"
        }
        if {[catch {worstOf [dict get $pairs $figure] $row} value]} {
            error "$figure of $bench at [conditionText {*}$key]: $value"
        }
        dict set results $key $value
    }

    if {!$extracted} {
        error "signoff sim did not report a run on the extracted netlists"
    }
    set figures {}
    set missed 0
    foreach corner $corners {
        foreach temperature $temperatures {
            foreach supply $supplies {
                set key [list $corner $temperature $supply]
                if {![dict exists $results $key]} {
                    error "$bench printed no result line at [conditionText {*}$key]"
                }
                set value [dict get $results $key]
                set status [judge $value $row]
                if {$status eq "missed"} { incr missed }
                lappend figures [dict create corner $corner temperature $temperature supply $supply \
                    value $value status $status]
            }
        }
    }

    if {[llength $verdicts] != 1} {
        error "signoff sim printed [llength $verdicts] verdicts on row $rowName, where one was expected"
    }
    set verdict [lindex $verdicts 0]
    if {($verdict eq "met") != ($missed == 0)} {
        error "signoff sim finds row $rowName $verdict, where $missed figures miss it here"
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Rows of each bench, in the order the block lists them
proc benchGroups {rows} {
    set groups [dict create]
    foreach row $rows {
        dict lappend groups [dict get $row bench] $row
    }
    return $groups
}

# One call of signoff sim for every row of a bench. signoff sim exits
# non-zero for a missed row as well as for a failed run, and it judges every
# row of the bench, not only those of the block, so a non-zero status must
# be matched by a missed verdict somewhere in its output.
proc runBench {block crossing plan rows} {
    global folder jobs
    set bench [dict get [lindex $rows 0] bench]
    foreach row $rows {
        if {[dict get $row bench] ne $bench} {
            error "row [dict get $row name] is of bench [dict get $row bench], not $bench"
        }
    }
    set corners [list $crossing [dict get $plan locked]]
    set out $folder/crossings.$block.$crossing.$bench
    file delete -force $out

    set command [list signoff sim [dict get $plan config] $bench \
        --corner [join $corners ,] --samples 0 -j $jobs \
        --at temp=[join [dict get $plan temperatures] ,] \
        --at vdd=[join [dict get $plan supplies] ,] --out $out]

    set start [clock milliseconds]
    lassign [runEchoed $command] status lines
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set judged {}
    foreach row $rows {
        if {[catch {reduce $lines $row $corners [dict get $plan temperatures] [dict get $plan supplies]} figures]} {
            error "$bench at $crossing: $figures"
        }
        lappend judged [dict create row $row crossing $crossing figures $figures]
    }
    if {$status && [lsearch -regexp $lines {^row \S+, missed:}] < 0} {
        error "signoff sim exited non-zero for $bench at $crossing, where every row of it was met"
    }
    return [dict create bench $bench command $command seconds $seconds out $out judged $judged \
        runs [llength [dict get [lindex $judged 0] figures]]]
}

# Transistors, fixed capacitors and resistors, and kit resistor or capacitor
# devices in the extracted netlists that a run used
proc census {out} {
    set paths [glob -nocomplain -directory $out/netlists *.spice]
    if {![llength $paths]} {
        error "$out/netlists holds no extracted netlist"
    }
    set counts [dict create transistors 0 capacitors 0 resistors 0 kit 0]
    set models {}
    set cells {}
    foreach path [lsort $paths] {
        lappend cells [file rootname [file tail $path]]
        foreach line [split [readText $path] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] in {* .}} continue
            if {[string index $line 0] eq "+"} {
                error "$path continues a line, which the census does not read"
            }
            set words [regexp -all -inline {\S+} $line]
            set positional [lsearch -all -inline -not -regexp $words =]
            set model [lindex $positional end]
            switch -- [string tolower [string index $line 0]] {
                x - m {
                    if {[regexp {^sky130_fd_pr__(res|cap)_} $model]} {
                        dict incr counts kit
                    } elseif {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
                        dict incr counts transistors
                        if {$model ni $models} { lappend models $model }
                    } else {
                        error "$path holds '$line', which the census does not know"
                    }
                }
                c - r {
                    set kind [expr {[string tolower [string index $line 0]] eq "c" ? "capacitors" : "resistors"}]
                    if {[llength $positional] == 4 && [finiteNumber [lindex $positional 3]]} {
                        dict incr counts $kind
                    } else {
                        dict incr counts kit
                    }
                }
                default {
                    error "$path holds '$line', which the census does not know"
                }
            }
        }
    }
    return [dict merge $counts [dict create models [lsort $models] cells $cells]]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc limitText {row} {
    set parts {}
    if {[dict exists $row min]} { lappend parts "at least [dict get $row min]" }
    if {[dict exists $row max]} { lappend parts "at most [dict get $row max]" }
    return [join $parts " and "]
}

# A crossing figure is no worse than the worst of the full sign-off when it
# lies on the passing side of it
proc againstWorst {value worst row} {
    if {[dict exists $row min] && $value < $worst} { return worse }
    if {[dict exists $row max] && $value > $worst} { return worse }
    return "no worse"
}

proc countText {count singular plural} {
    if {$count == 0} { return "no $singular" }
    if {$count == 1} { return "1 $singular" }
    return "$count $plural"
}

proc writeDocument {invocation commit date results} {
    global document blocks script
    set text [documentBanner $document $script $invocation]
    append text "# Wakel Crossing Corners\n\n"

    # Runs
    append text "## 1. Runs\n\n"
    append text "A crossing corner pairs a process extreme with the end of the temperature range opposite its locked corner, and sets the kit's resistors and capacitors to the extreme opposite the transistors (low with slow transistors, high with fast ones).\n"
    append text "The row benches of each block are run once at its crossings, outside CI, on the extracted layout and without mismatch.\n"
    append text "Each bench runs the locked corner of the same process at the same temperatures and supplies in the same call, so that any difference between the two comes from the resistor and capacitor setting alone.\n"
    append text "A bench that serves more than one row of a block is run once at each crossing, and every one of those rows is judged from its output.\n"
    append text "Where a bench prints a figure once for each read or write, the row is judged on the worst of those values at each condition, which is the least for a row with a minimum and the greatest for a row with a maximum.\n"
    append text "The runs were made at commit $commit on $date.\n\n"

    append text "The crossing corners are given in the following table.\n\n"
    append text "| Block | Corner | Process | Temperature (C) | Supply (V) | Kit resistors and capacitors | Locked corner |\n"
    append text "|---|---|---|---|---|---|---|\n"
    foreach result $results {
        foreach {crossing corner} [dict get $result corners] {
            append text [format "| %s | %s | %s | %s | %s | %s | %s |\n" [dict get $result block] $crossing \
                [dict get $corner process] [join [dict get $corner temperatures] ", "] \
                [join [lmap supply [dict get $corner supplies] {format %.2f $supply}] ", "] \
                [dict get $corner wiring] [dict get $corner locked]]
        }
    }

    append text "\nThe benches were run with the commands of the following table, each on both corners.\n\n"
    append text "| Block | Bench | Command | Runs | Wall time (s) |\n|---|---|---|---|---|\n"
    foreach result $results {
        foreach run [dict get $result runs] {
            append text [format "| %s | %s | `%s` | %d | %.1f |\n" [dict get $result block] \
                [dict get $run bench] [join [dict get $run command]] [dict get $run runs] [dict get $run seconds]]
        }
    }

    # One section for each block
    set section 1
    set misses {}
    foreach result $results {
        set block [dict get $result block]
        set worst [dict get $result worst]
        lassign [dict get $blocks $block worst] - heading signoffRun
        incr section
        append text "\n## $section. $block\n\n"

        append text "### $section.1 Figures\n\n"
        append text "Every figure is judged against its row of the specification and set beside the figure of the locked corner at the same condition and the worst figure of run $signoffRun ([dict get $worst title], section $heading).\n"
        append text "The figures at the crossings are given in the following table.\n\n"
        append text "| Row | Limit | Unit | Crossing | Temperature (C) | Supply (V) | Figure | Status | Locked corner | Worst of $signoffRun | Against worst |\n"
        append text "|---|---|---|---|---|---|---|---|---|---|---|\n"
        set largest 0.0
        foreach judgement [dict get $result judged] {
            set row [dict get $judgement row]
            set name [dict get $row name]
            set unit [dict get $row unit]
            set worstValue [dict get $worst rows $name value]
            set locked [dict create]
            foreach figure [dict get $judgement figures] {
                if {[dict get $figure corner] ne [dict get $judgement crossing]} {
                    dict set locked [list [dict get $figure temperature] [dict get $figure supply]] $figure
                }
            }
            foreach figure [dict get $judgement figures] {
                if {[dict get $figure corner] ne [dict get $judgement crossing]} continue
                set twin [dict get $locked [list [dict get $figure temperature] [dict get $figure supply]]]
                set value [dict get $figure value]
                set largest [expr {max($largest, abs($value - [dict get $twin value]))}]
                append text [format "| %s | %s | %s | %s | %s | %.2f | %.2f | %s | %.2f | %s | %s |\n" \
                    $name [limitText $row] $unit [dict get $figure corner] [dict get $figure temperature] \
                    [dict get $figure supply] $value [dict get $figure status] \
                    [dict get $twin value] $worstValue [againstWorst $value $worstValue $row]]
                if {[dict get $figure status] eq "missed"} {
                    lappend misses [list $block $name [dict get $figure corner] \
                        [conditionText [dict get $figure corner] [dict get $figure temperature] [dict get $figure supply]] \
                        "$value $unit" "[limitText $row] $unit"]
                }
                if {[dict get $twin status] eq "missed"} {
                    lappend misses [list $block $name [dict get $twin corner] \
                        [conditionText [dict get $twin corner] [dict get $figure temperature] [dict get $figure supply]] \
                        "[dict get $twin value] $unit" "[limitText $row] $unit"]
                }
            }
        }

        # Resistors and capacitors
        set counts [dict get $result census]
        append text "\n### $section.2 Kit Resistors and Capacitors\n\n"
        append text "The extracted netlist of [join [dict get $counts cells] {, }] holds [countText [dict get $counts transistors] transistor transistors]"
        append text " ([join [dict get $counts models] {, }]), [countText [dict get $counts capacitors] {capacitor of fixed value} {capacitors of fixed value}]"
        append text ", [countText [dict get $counts resistors] resistor {resistors of fixed value}]"
        append text " and [countText [dict get $counts kit] {resistor or capacitor device of the kit} {resistor or capacitor devices of the kit}].\n"
        set wiring "wiring capacitances"
        if {[dict get $counts resistors]} {
            set wiring "wiring capacitances and resistances"
        }
        append text "Magic writes the $wiring as fixed values from its extraction rules, and the kit's settings do not scale them, so the resistor and capacitor extreme can reach the block only through kit devices and transistor models.\n"
        append text "In this kit the res and cap settings select the parameters of the resistor and capacitor models and the drain resistance of the high-voltage transistors.\n"
        append text "The models of the 1.8 V transistors read none of them, and their junction capacitance follows the transistor corner.\n"
        if {$largest == 0} {
            append text "Every figure at a crossing equals the figure of its locked corner in the five significant digits that signoff sim prints, so for $block the setting changes no figure, and each crossing gives the figures of its locked corner at the same temperature and supply.\n"
        } else {
            append text [format "The figures at the crossings differ from those of the locked corners by up to %.2f in the unit of their row.\n" $largest]
        }
    }

    # Missed rows
    incr section
    append text [rowSection $section "Missed Rows" $misses "Every figure meets its row." \
        "The figures that miss their rows are given in the following table." \
        {Block Row Corner Condition Figure Limit}]
    writeText $document $text
    return [llength $misses]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

# Corner entries of the configuration for a crossing and its locked corner
proc crossingCorners {config crossing plan} {
    set found [dict create]
    foreach corner [dict get $config corner] {
        if {[dict exists $corner name]} {
            dict set found [dict get $corner name] $corner
        }
    }
    foreach key {locked temperatures supplies} {
        if {![dict exists $plan $key] || ![llength [dict get $plan $key]]} {
            error "crossing $crossing names no $key"
        }
    }
    foreach key {temperatures supplies} {
        foreach value [dict get $plan $key] {
            if {![finiteNumber $value]} {
                error "crossing $crossing has $key '[dict get $plan $key]', not a list of numbers"
            }
        }
    }
    set locked [dict get $plan locked]
    foreach name [list $crossing $locked] {
        if {![dict exists $found $name]} {
            error "[dict get $plan config] has no corner $name"
        }
    }
    set corner [dict get $found $crossing]
    foreach key {process res cap} {
        if {![dict exists $corner $key]} {
            error "corner $crossing sets no $key"
        }
    }
    if {[dict get $corner process] ne [dict get $found $locked process]} {
        error "corner $crossing is at process [dict get $corner process], but its locked corner $locked is at [dict get $found $locked process]"
    }
    set wiring [dict get $corner res]
    if {[dict get $corner cap] ne $wiring} {
        set wiring "res $wiring, cap [dict get $corner cap]"
    }
    return [dict merge $plan [dict create process [dict get $corner process] wiring $wiring]]
}

proc main {arguments} {
    global blocks document jobs root script
    cd $root
    set chosen [parseArguments $arguments {-j {jobs 1}} $blocks block]
    set invocation [join [concat tclsh $script $arguments]]
    set commit [commitOf]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    set results {}
    foreach block $chosen {
        set entry [dict get $blocks $block]
        if {[catch {
            set config [readConfig [dict get $entry config]]
            set rows [lmap name [dict get $entry rows] {findRow $config $name}]
            set worst [readWorst {*}[lrange [dict get $entry worst] 0 1]]
            foreach name [dict get $entry rows] {
                if {![dict exists $worst rows $name]} {
                    error "the table of '[lindex [dict get $entry worst] 1]' gives no worst figure of row $name"
                }
            }
            set corners {}
            dict for {crossing plan} [dict get $entry crossings] {
                dict set plan config [dict get $entry config]
                dict set corners $crossing [crossingCorners $config $crossing $plan]
            }
        } problem]} {
            fail "$block: $problem"
        }

        # Runs
        set runs {}
        set judged {}
        dict for {crossing plan} $corners {
            set byRow [dict create]
            dict for {bench benchRows} [benchGroups $rows] {
                if {[catch {runBench $block $crossing $plan $benchRows} run]} {
                    fail "$block: $run"
                }
                puts [format "%s %s at %s: %d runs in %.1f s" $block $bench $crossing \
                    [dict get $run runs] [dict get $run seconds]]
                lappend runs $run
                foreach judgement [dict get $run judged] {
                    dict set byRow [dict get $judgement row name] $judgement
                }
            }
            foreach name [dict get $entry rows] {
                lappend judged [dict get $byRow $name]
            }
        }
        if {[catch {census [dict get [lindex $runs 0] out]} counts]} {
            fail "$block: $counts"
        }
        lappend results [dict create block $block corners $corners runs $runs judged $judged \
            worst $worst census $counts]
    }

    set missed [writeDocument $invocation $commit $date $results]
    puts "wrote $document"
    if {$missed} {
        puts "$missed figures miss their rows (see $document)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
