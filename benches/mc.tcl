# ==============================================================================
# mc.tcl
# Mismatch Monte Carlo of the bitcell benches
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set usage "usage: tclsh benches/mc.tcl ?--samples N? ?-j J? ?benches...?"

set script          benches/mc.tcl
set config          signoff/wakel_bitcell.toml
set benchConfigs    {sense signoff/wakel_column.toml}
set document        doc/mc.md
set samples         500
set jobs            2
set fewestSamples   2
set summaryRounding 0.006

# Bench, figure, title, temperatures and supplies. An empty supply list keeps
# the corner's own supply.
set plan {
    hold  {snm_mv    "Hold SNM"               {-40 27 125} {1.62 1.8 1.98}}
    read  {snm_mv    "Read SNM"               {-40 27 125} {1.62 1.8 1.98}}
    write {trip_mv   "Write Margin"           {-40 27 125} {1.62 1.8 1.98}}
    drv   {drv_mv    "Data-Retention Voltage" {-40 27 125} {}}
    sense {offset_mv "Sense-Amplifier Offset" {27}         {}}
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

# Mean, sample sigma (n - 1), least and greatest of a list of figures
proc statistics {values} {
    global fewestSamples
    if {[llength $values] < $fewestSamples} {
        error "[llength $values] values are too few for a sample sigma"
    }
    foreach value $values {
        if {![finiteNumber $value]} {
            error "'$value' is not a finite number"
        }
    }

    set count [llength $values]
    set sum 0.0
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        set sum [expr {$sum + $value}]
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    set mean [expr {$sum / $count}]

    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]

    return [dict create count $count mean $mean sigma $sigma least $least greatest $greatest]
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

proc benchConfig {bench} {
    global config benchConfigs
    if {[dict exists $benchConfigs $bench]} {
        return [dict get $benchConfigs $bench]
    }
    return $config
}

# A command bench leaves its header.spice where a deck leaves run.sp
proc runDeck {folder} {
    if {[file isfile $folder/run.sp]} {
        return $folder/run.sp
    }
    return $folder/header.spice
}

# Bench names of a sign-off configuration and of the files it includes
proc configBenches {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set names {}
    set table ""
    foreach line [split [readText $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([^]\s]+)\s*\]\]?} $line -> table]} continue
        if {$table eq "" && [regexp {^include\s*=(.*)$} $line -> value]} {
            foreach {- included} [regexp -all -inline {"([^"]*)"} $value] {
                lappend names {*}[configBenches $included]
            }
        }
        if {$table eq "bench" && [regexp {^name\s*=\s*"([^"]*)"} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Every bench runs into its own folder, apart from the build/signoff/*.sim.*
# folders of signoff sim, which an interactive sim or make crosscheck would
# empty in the middle of a long run. The folder is deleted first, so that a
# sim that fails before emptying it leaves no older samples to be read.
proc runBench {bench temperatures supplies} {
    global samples jobs
    set benchConfig [benchConfig $bench]
    set out build/signoff/[file rootname [file tail $benchConfig]].mc.$bench
    file delete -force $out

    set command [list signoff sim $benchConfig $bench --corner tt --samples $samples -j $jobs --out $out]
    lappend command --at temp=[join $temperatures ,]
    if {[llength $supplies]} {
        lappend command --at vdd=[join $supplies ,]
    }

    set start [clock milliseconds]
    lassign [runEchoed $command] status lines
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        puts "signoff sim exited non-zero, which an unmet row or a failed run also causes"
    }
    return [dict create command $command lines $lines seconds $seconds out $out]
}

# ------------------------------------------------------------------------------
# Sample figures
# ------------------------------------------------------------------------------

# A figure is read from the deck's run.log, the post's post.log or a command
# bench's command.log, and must be printed exactly once among them.
proc sampleFigure {folder figure} {
    set found {}
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} continue
        foreach line [split [readText $path] \n] {
            if {[regexp "^\\s*$figure\\s*=\\s*(\\S*)" $line -> value]} {
                lappend found $value
            }
        }
    }
    if {[llength $found] == 0} {
        return [list "" "run.log and post.log hold no $figure"]
    }
    if {[llength $found] > 1} {
        return [list "" "$figure is printed [llength $found] times"]
    }
    set value [lindex $found 0]
    if {![finiteNumber $value]} {
        return [list "" "$figure is '$value', not a finite number"]
    }
    return [list $value ""]
}

# The planned supply, or the corner's own as the decks set it
proc conditionSupply {condition} {
    if {[dict exists $condition seen]} {
        return [dict get $condition seen]
    }
    return [dict get $condition supply]
}

# Conditions as dicts of temperature, supply, the folder of each sample and
# nominal, set where signoff sim made a nominal run. Every folder under the
# bench must be a sample of a planned condition or the nominal run of one. signoff sim leaves the supply out of
# the name when no --at sets it.
proc findSamples {bench out temperatures supplies} {
    global samples
    set conditions {}
    foreach temperature $temperatures {
        foreach supply [expr {[llength $supplies] ? $supplies : {{}}}] {
            lappend conditions [dict create temperature $temperature supply $supply folders {}]
        }
    }

    set spec [file join $out spec $bench]
    foreach name [lsort [glob -nocomplain -tails -types d -directory $spec *]] {
        if {![regexp {^tt_temp_([^_]+)(?:_vdd_([^_]+))?(?:_sample_([0-9]+))?$} $name -> temperature supply sample]
                || ![string is double -strict $temperature]
                || ($supply ne "" && ![string is double -strict $supply])} {
            fail "$spec/$name is not a run folder of signoff sim's naming"
        }
        set match -1
        for {set index 0} {$index < [llength $conditions] && $match < 0} {incr index} {
            set condition [lindex $conditions $index]
            set planned [dict get $condition supply]
            if {[sameNumber $temperature [dict get $condition temperature]]
                    && ($planned eq "" || ($supply ne "" && [sameNumber $supply $planned]))} {
                set match $index
            }
        }
        if {$match < 0} {
            fail "$spec/$name is at a condition that was not asked for"
        }
        set condition [lindex $conditions $match]
        if {$sample eq ""} {
            dict set condition nominal 1
            lset conditions $match $condition
            continue
        }
        set sample [scan $sample %d]
        if {$sample < 1 || $sample > $samples} {
            fail "$spec/$name is beyond the $samples samples that were asked for"
        }
        if {[dict exists $condition folders $sample]} {
            fail "$spec/$name repeats sample $sample of [dict get $condition folders $sample]"
        }
        dict set condition folders $sample [file join $spec $name]
        lset conditions $match $condition
    }
    return $conditions
}

# Seed, temperature and supply of one run's deck
proc checkDeck {folder sample conditionName} {
    upvar 1 $conditionName condition
    set deck [runDeck $folder]
    set text [readText $deck]
    if {![regexp -line {^\.option seed=([0-9]+)\s*$} $text -> seed]
            || ![regexp -line {^\.temp (\S+)\s*$} $text -> temperature]
            || ![regexp -line {^\.param vdd=(\S+)\s*$} $text -> supply]
            || ![string is double -strict $temperature] || ![string is double -strict $supply]} {
        fail "$deck sets no seed, temperature or vdd that can be read"
    }
    if {$seed != $sample} {
        fail "$deck sets seed $seed for sample $sample"
    }
    if {![sameNumber $temperature [dict get $condition temperature]]} {
        fail "$deck runs at $temperature C, not at [dict get $condition temperature] C"
    }
    set planned [dict get $condition supply]
    if {$planned ne "" && ![sameNumber $supply $planned]} {
        fail "$deck runs at $supply V, not at $planned V"
    }
    if {[dict exists $condition seen] && ![sameNumber $supply [dict get $condition seen]]} {
        fail "$deck runs at $supply V, where other samples of its condition run at [dict get $condition seen] V"
    }
    dict set condition seen $supply
}

# Each sample's figure or the reason that it has none
proc readSamples {figure conditions} {
    global samples
    set result {}
    foreach condition $conditions {
        set values {}
        set failures {}
        for {set sample 1} {$sample <= $samples} {incr sample} {
            if {![dict exists $condition folders $sample]} {
                lappend failures $sample "no run folder"
                continue
            }
            set folder [dict get $condition folders $sample]
            if {![file isfile [runDeck $folder]]} {
                lappend failures $sample "no run.sp or header.spice in $folder"
                continue
            }
            checkDeck $folder $sample condition

            lassign [sampleFigure $folder $figure] value reason
            if {$reason ne ""} {
                lappend failures $sample $reason
            } else {
                lappend values $value
            }
        }
        dict set condition values $values
        dict set condition failures $failures
        lappend result $condition
    }
    return $result
}

# signoff sim prints one mismatch line for each condition. It gives each
# figure's range when every run printed it, "none" when some run did not, and
# otherwise the count of runs that exited non-zero with the first of them.
# Those runs must be among the failures found here, because a post that
# prints its figure and then fails leaves a post.log that looks like a good
# run.
proc crossCheck {bench figure lines conditions} {
    global samples summaryRounding
    foreach condition $conditions {
        set temperature [dict get $condition temperature]
        set supply [conditionSupply $condition]
        set where "$bench at $temperature C and [expr {$supply eq {} ? {the corner's supply} : "$supply V"}]"
        set summary {}
        foreach line $lines {
            if {[regexp "^$bench tt temp=(\\S+)(?: vdd=(\\S+))? mismatch: (.*)\$" $line -> lineTemperature lineSupply rest]
                    && [sameNumber $lineTemperature $temperature]
                    && ($lineSupply eq "" || $supply eq "" || [sameNumber $lineSupply $supply])} {
                lappend summary $rest
            }
        }
        if {[llength $summary] != 1} {
            fail "signoff sim printed [llength $summary] mismatch lines for $where, where one was expected"
        }
        set summary [lindex $summary 0]
        set failures [dict get $condition failures]
        set failed [expr {[llength $failures] / 2}]

        if {[regexp {^([0-9]+) of ([0-9]+) runs failed} $summary -> counted total]} {
            if {$total != $samples} {
                fail "signoff sim counts $total runs for $where, where $samples were asked for"
            }
            if {$counted > $failed} {
                fail "signoff sim counts $counted failed runs for $where, where the run folders show $failed: $summary"
            }
            if {[regexp {; see (\S+)/(run|post)\.log$} $summary -> folder]
                    && [regexp {_sample_([0-9]+)$} $folder -> sample]
                    && ![dict exists $failures [scan $sample %d]]} {
                fail "signoff sim finds sample $sample of $where failed, but its run folder holds $figure: $summary"
            }
            continue
        }
        if {[regexp "(?:^|, )$figure=none(?:,|\$)" $summary]} {
            if {$failed == 0} {
                fail "signoff sim finds no $figure in some run of $where, but every run folder holds one"
            }
            continue
        }
        if {![regexp "(?:^|, )$figure=(\[^,\]+?)\\.\\.(\[^,(\]+)\\(sigma" $summary -> least greatest]
                || ![string is double -strict $least] || ![string is double -strict $greatest]} {
            fail "signoff sim's mismatch line for $where gives no range of $figure: $summary"
        }
        if {$failed} {
            fail "signoff sim finds $figure in every run of $where, but $failed run folders lack it"
        }
        set ours [statistics [dict get $condition values]]
        if {abs([dict get $ours least] - $least) > $summaryRounding
                || abs([dict get $ours greatest] - $greatest) > $summaryRounding} {
            fail "the run folders give $figure from [dict get $ours least] to [dict get $ours greatest] for $where, but signoff sim prints $least to $greatest"
        }
    }
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc runCount {conditions} {
    global samples
    set runs 0
    foreach condition $conditions {
        incr runs [expr {$samples + [dict exists $condition nominal]}]
    }
    return $runs
}

proc cell {statistics name format} {
    if {$statistics eq ""} {
        return "-"
    }
    return [format $format [dict get $statistics $name]]
}

proc supplyText {condition} {
    set supply [conditionSupply $condition]
    if {$supply eq ""} {
        return "-"
    }
    return [format %.2f $supply]
}

proc writeDocument {invocation commit date results} {
    global document samples plan script
    # Banner and runs
    set text [documentBanner $document $script $invocation]
    append text "# Wakel Bitcell Monte Carlo\n\n"

    append text "## 1. Runs\n\n"
    append text "Every figure of this page comes from $samples mismatch samples of the extracted wakel_bitcell, or for the sense bench of the extracted wakel_sense_amp, at the tt process corner at each condition.\n"
    append text "Sample k is drawn with seed k, so seeds 1 to $samples are used at every condition and every bench.\n"
    append text "The runs were made at commit $commit on $date.\n"
    append text "The sigma is the sample standard deviation (n - 1).\n"
    append text "A sample that printed no figure is counted as failed, listed in the last section and left out of the statistics.\n\n"
    append text "The benches were run with the commands of the following table.\n\n"
    append text "| Bench | Command | Runs | Wall time (s) |\n|---|---|---|---|\n"
    foreach result $results {
        set runs [runCount [dict get $result conditions]]
        append text [format "| %s | `%s` | %d | %.0f |\n" [dict get $result bench] [join [dict get $result command]] $runs [dict get $result seconds]]
    }
    append text "\nThe runs include the nominal run that signoff sim makes at each condition, which this page does not use.\n"

    # One table for each figure
    set section 1
    set failures {}
    foreach result $results {
        set bench [dict get $result bench]
        lassign [dict get $plan $bench] figure title temperatures supplies
        incr section
        append text "\n## $section. $title\n\n"
        if {[llength $supplies]} {
            append text "The statistics of $figure from the $bench bench at each condition are given in the following table.\n\n"
        } else {
            append text "The $bench bench runs at the supply of the tt corner, and the statistics of $figure at each temperature are given in the following table.\n\n"
        }
        append text "| Temperature (C) | Supply (V) | Samples | Failed | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |\n"
        append text "|---|---|---|---|---|---|---|---|\n"
        foreach condition [dict get $result conditions] {
            set values [dict get $condition values]
            set statistics [expr {[llength $values] >= 2 ? [statistics $values] : ""}]
            append text [format "| %s | %s | %d | %d | %s | %s | %s | %s |\n" \
                [dict get $condition temperature] [supplyText $condition] $samples \
                [expr {[llength [dict get $condition failures]] / 2}] \
                [cell $statistics mean %.1f] [cell $statistics sigma %.2f] \
                [cell $statistics least %.1f] [cell $statistics greatest %.1f]]
            foreach {sample reason} [dict get $condition failures] {
                lappend failures [list $bench [dict get $condition temperature] [supplyText $condition] $sample $reason]
            }
        }
    }

    # Failed samples
    incr section
    append text [rowSection $section "Failed Samples" $failures "No sample failed." \
        "The samples that printed no figure are given in the following table." \
        {Bench {Temperature (C)} {Supply (V)} Sample Reason}]
    writeText $document $text
    return [llength $failures]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {arguments} {
    global plan samples jobs document fewestSamples script

    # Benches to run
    set options [list --samples [list samples $fewestSamples] -j {jobs 1}]
    set chosen [parseArguments $arguments $options $plan bench]
    set missing {}
    foreach bench $chosen {
        if {$bench ni [configBenches [benchConfig $bench]]} {
            lappend missing "[benchConfig $bench] has no bench $bench"
        }
    }
    if {[llength $missing] && $chosen eq [dict keys $plan]} {
        fail "[join $missing {, }] yet, so the full Monte Carlo cannot run (name the benches to run only some of them)"
    }
    if {[llength $missing]} {
        fail [join $missing {, }]
    }

    # Provenance
    set invocation [join [concat tclsh $script $arguments]]
    set commit [commitOf]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    # Runs, checked bench by bench
    set results {}
    foreach bench $chosen {
        lassign [dict get $plan $bench] figure title temperatures supplies
        set run [runBench $bench $temperatures $supplies]
        set conditions [findSamples $bench [dict get $run out] $temperatures $supplies]
        set conditions [readSamples $figure $conditions]
        crossCheck $bench $figure [dict get $run lines] $conditions

        set runs [runCount $conditions]
        set seconds [dict get $run seconds]
        puts [format "%s: %d runs in %.1f s on %d cores, %.2f core seconds per run" \
            $bench $runs $seconds $jobs [expr {$seconds * $jobs / $runs}]]
        lappend results [dict create bench $bench command [dict get $run command] \
            seconds $seconds conditions $conditions]
    }

    set failed [writeDocument $invocation $commit $date $results]
    puts "wrote $document"
    if {$failed} {
        fail "$failed samples printed no figure (see $document)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
