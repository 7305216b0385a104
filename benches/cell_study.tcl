# ==============================================================================
# cell_study.tcl
# Bitcell sizing study on extracted candidate layouts
# ==============================================================================

set usage "usage: tclsh benches/cell_study.tcl ?-j N? ?candidates...?"

set config      signoff/wakel_bitcell.toml
set limits      signoff/wakel_bitcell.limits.toml
set document    docs/cell_study.md
set generator   layout/wakel_cell.tcl
set study       build/study
set jobs        3
set cells       {wakel_pair wakel_access wakel_bitcell wakel_tapstrip}
set matched     {wakel_pair wakel_access wakel_bitcell}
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

set pullUpModels {
    standard  sky130_fd_pr__pfet_01v8
    hvt       sky130_fd_pr__pfet_01v8_hvt
}
set nfetModel sky130_fd_pr__nfet_01v8

# Schematic device names of each role, and the devices that each netlist holds
set roles {
    XMPU1  pull_up
    XMPU2  pull_up
    XMPD1  pull_down
    XMPD2  pull_down
    XMAX   access
}
set holders {
    wakel_pair      {XMPU1 XMPU2 XMPD1 XMPD2}
    wakel_access    {XMAX}
    wakel_bitcell   {XMPU1 XMPU2 XMPD1 XMPD2 XMAX}
    wakel_tapstrip  {}
}

# Benches
set rowBenches       {hold read write drv}
set leakageCorner    tt
set leakageTemps     {27 125}
set leakageSupply    1.8
set leakageFigures   {ivpwr_pa ibl_pa istandby_pa}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc writeText {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc sameNumber {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

proc parseArguments {arguments} {
    global usage jobs candidates
    set chosen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "-j"} {
            if {![llength $arguments]} {
                fail "-j needs a value\n$usage"
            }
            set arguments [lassign $arguments value]
            if {![regexp {^[0-9]+$} $value] || [scan $value %d] < 1} {
                fail "-j takes a whole number of at least 1, not '$value'"
            }
            set jobs [scan $value %d]
        } elseif {[string index $argument 0] eq "-"} {
            fail "unknown option $argument\n$usage"
        } elseif {![dict exists $candidates $argument]} {
            fail "no candidate $argument, the study holds [join [dict keys $candidates] {, }]"
        } elseif {$argument in $chosen} {
            fail "candidate $argument is named twice"
        } else {
            lappend chosen $argument
        }
    }
    if {![llength $chosen]} {
        set chosen [dict keys $candidates]
    }
    return $chosen
}

# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

# The limits file is read line by line, which is enough for its flat tables.
# A key that the study does not handle stops it, so that no row is judged
# at conditions other than its own.
proc readLimits {path} {
    set corners {}
    set rows {}
    set table ""
    set entry {}
    foreach line [concat [split [readText $path] \n] {[end]}] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?\s*([^]\s]+)\s*\]\]?$} $line -> next]} {
            if {$table eq "corner"} {
                dict set corners [dict get $entry name] [dict get $entry vdd]
            } elseif {$table eq "spec"} {
                lappend rows $entry
            }
            set table $next
            set entry {}
            continue
        }
        if {$table ni {corner spec}} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            fail "$path holds '$line', which the study cannot read"
        }
        dict set entry $key [string trim $value \"]
    }

    set judged {}
    foreach row $rows {
        if {[dict exists $row samples]} continue
        foreach key [dict keys $row] {
            if {$key ni {name figure min max unit about at stretch}} {
                fail "row [dict get $row name] has key $key, which the study does not handle"
            }
        }
        set temps {}
        set supplies {}
        if {[dict exists $row at]} {
            set at [dict get $row at]
            if {![regexp {temp\s*=\s*\[([^]]*)\]} $at -> temps]} {
                fail "row [dict get $row name] has no temperature list in '$at'"
            }
            regexp {vdd\s*=\s*\[([^]]*)\]} $at -> supplies
            set temps [split [string map {" " ""} $temps] ,]
            set supplies [split [string map {" " ""} $supplies] ,]
        }
        dict set row temps $temps
        dict set row supplies $supplies
        dict set row stretch [expr {[dict exists $row stretch] && [dict get $row stretch] eq "true"}]
        lappend judged $row
    }
    return [list $corners $judged]
}

proc conditionKey {corner temp supply} {
    set key "$corner [format %g $temp]"
    if {$supply ne ""} {
        append key " [format %g $supply]"
    }
    return $key
}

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

proc conditionText {key} {
    lassign $key corner temp supply
    set text "$corner, $temp C"
    if {$supply ne ""} {
        append text ", [format %.2f $supply] V"
    }
    return $text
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

proc ratio {sizes role} {
    lassign [dict get $sizes $role] width length
    lassign [dict get $sizes access] accessWidth accessLength
    return [expr {($width / $length) / ($accessWidth / $accessLength)}]
}

proc roleModel {sizes role} {
    global pullUpModels nfetModel
    if {$role eq "pull_up"} {
        return [dict get $pullUpModels [dict get $sizes flavour]]
    }
    return $nfetModel
}

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

# Magic runs in the candidate's folder with the generator given by its full
# path, so that the generator's build/layout and build/lef land there. They
# are moved up afterwards to the layout and lef folders that the sign-off
# configuration reads under -D build.
proc buildLayout {name folder} {
    global env generator cells
    set sizes [candidateSizes $name]
    set script [file normalize $generator]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} {
        return [list "" "$rc is missing"]
    }

    # candidate environment
    foreach key [array names env WAKEL_*] {
        unset env($key)
    }
    set env(WAKEL_PULL_UP) [dict get $sizes flavour]
    foreach {role prefix} {pull_up PU pull_down PD access AX} {
        lassign [dict get $sizes $role] env(WAKEL_${prefix}_W) env(WAKEL_${prefix}_L)
    }

    set here [pwd]
    set failure ""
    set printed ""
    foreach cell $cells {
        set env(WAKEL_CELL) $cell
        set log [file join $here $folder $cell.out]
        cd $folder
        set status [catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& $log} problem]
        cd $here
        if {$status} {
            set lines [split [string trim [readText $log]] \n]
            set failure "Magic failed on $cell: [lindex $lines end]"
            break
        }
        if {$cell eq "wakel_bitcell"
                && [regexp -line {^wakel_cell: wakel_bitcell is ([0-9.]+) by ([0-9.]+) um$} [readText $log] -> width height]} {
            set printed [list $width $height]
        }
    }
    foreach key [array names env WAKEL_*] {
        unset env($key)
    }
    if {$failure ne ""} {
        return [list "" $failure]
    }

    foreach view {layout lef} {
        if {![file isdirectory $folder/build/$view]} {
            return [list "" "the generator wrote no $folder/build/$view"]
        }
        file rename $folder/build/$view $folder/$view
    }
    file delete -force [file join $folder build]
    foreach cell $cells {
        foreach path [list $folder/layout/$cell.gds $folder/layout/$cell.mag $folder/lef/$cell.lef] {
            if {![file isfile $path]} {
                return [list "" "$path was not written"]
            }
        }
    }

    # bitcell size, from the LEF and the generator's own line
    set lef $folder/lef/wakel_bitcell.lef
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} [readText $lef] -> width height]} {
        return [list "" "$lef gives no SIZE"]
    }
    if {[llength $printed] != 2} {
        return [list "" "the generator printed no size for wakel_bitcell"]
    }
    if {![sameNumber $width [lindex $printed 0]] || ![sameNumber $height [lindex $printed 1]]} {
        return [list "" "$lef gives $width by $height um, the generator printed [join $printed { by }] um"]
    }
    return [list [list $width $height] ""]
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

proc rewriteDevice {line model width length} {
    set fields [regexp -all -inline {\S+} $line]
    set modelAt [lsearch -all -regexp $fields {^sky130_fd_pr__[np]fet_01v8(_hvt)?$}]
    set lengthAt [lsearch -all -regexp -nocase $fields {^L=}]
    set widthAt [lsearch -all -regexp -nocase $fields {^W=}]
    if {[llength $modelAt] != 1 || [llength $lengthAt] != 1 || [llength $widthAt] != 1} {
        error "'$line' has no single model, L and W"
    }
    set old [lindex $fields $modelAt]
    if {[string match *pfet* $old] != [string match *pfet* $model]} {
        error "'$line' is a [expr {[string match *pfet* $old] ? {pfet} : {nfet}}], and $model is not"
    }
    lset fields $modelAt $model
    lset fields $lengthAt L=$length
    lset fields $widthAt W=$width
    return [join $fields " "]
}

proc writeNetlists {name folder} {
    global holders roles
    set sizes [candidateSizes $name]
    file mkdir $folder/netlist
    foreach cell [dict keys $holders] {
        set source build/netlist/$cell.spice
        set target $folder/netlist/$cell.spice
        set lines [list "* Generated by benches/cell_study.tcl from $source for candidate $name. Do not edit."]
        set found {}
        foreach line [split [readText $source] \n] {
            set device [string toupper [lindex [regexp -all -inline {\S+} $line] 0]]
            if {[dict exists $roles $device]} {
                set role [dict get $roles $device]
                lassign [dict get $sizes $role] width length
                if {[catch {rewriteDevice $line [roleModel $sizes $role] $width $length} line]} {
                    return "$source: $line"
                }
                lappend found $device
            } elseif {[string index $device 0] eq "X" && [regexp {sky130_fd_pr__[np]fet} $line]} {
                return "$source holds $device, which the study does not size"
            }
            lappend lines $line
        }
        if {[lsort $found] ne [lsort [dict get $holders $cell]]} {
            return "$source holds the devices {$found}, where the study rewrites {[dict get $holders $cell]}"
        }
        writeText $target [join $lines \n]
    }
    return ""
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc runCommand {command} {
    puts [join $command]
    set pipe [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        lappend lines $line
    }
    set status [catch {close $pipe}]
    return [list $status $lines]
}

# LVS of the candidate's primitives and bitcell against its own netlists.
# signoff sim simulates an extraction even where it does not match the
# schematic, so signoff extract, which runs the match, is the gate.
proc matchLayout {folder out} {
    global config jobs matched
    file delete -force $out
    set command [list signoff extract -j $jobs -D build=$folder --out $out --to $folder/extracted $config {*}$matched]
    lassign [runCommand $command] status lines
    set problems {}
    foreach line $lines {
        if {[regexp {^FAIL\s+(.*)$} $line -> problem]} {
            lappend problems $problem
        }
    }
    foreach cell $matched {
        if {![file isfile $folder/extracted/$cell.spice]} {
            lappend problems "$cell: no extracted netlist was written"
        }
    }
    if {$status && ![llength $problems]} {
        lappend problems "signoff extract exited non-zero: [lindex $lines end]"
    }
    return [join [lsort -unique $problems] "; "]
}

# Runs of one signoff sim call, by bench and condition key. A run carries its
# figures or the fault that signoff sim printed for it.
proc simulate {benches folder out extra} {
    global config jobs
    file delete -force $out
    set command [list signoff sim -j $jobs -D build=$folder --samples 0 --out $out {*}$extra $config {*}$benches]
    lassign [runCommand $command] status lines

    set runs {}
    foreach line $lines {
        if {![regexp {^(\w+) (\w+) temp=(\S+)(?: vdd=(\S+))?: (.*)$} $line -> bench corner temp supply rest]
                || $bench ni $benches} continue
        set figures {}
        foreach pair [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value] || ![string is double -strict $value]} {
                set figures {}
                break
            }
            dict set figures $figure $value
        }
        dict set runs $bench [conditionKey $corner $temp $supply] [dict create figures $figures text $rest]
    }
    set last [expr {[llength $lines] ? [lindex $lines end] : "no output"}]
    return [dict create status $status runs $runs last $last lines $lines]
}

# The figure of one run, or the reason that there is none
proc runFigure {call bench key figure} {
    set runs [dict get $call runs]
    if {![dict exists $runs $bench $key]} {
        return [list "" "signoff sim printed no result for this run (exit [dict get $call status]: [dict get $call last])"]
    }
    set run [dict get $runs $bench $key]
    if {![dict exists $run figures $figure]} {
        return [list "" [dict get $run text]]
    }
    return [list [dict get $run figures $figure] ""]
}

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
    file delete -force $folder
    file mkdir $folder
    set result [dict create name $name size "" lvs "" halt ""]

    puts "\n=== $name ==="
    lassign [buildLayout $name $folder] size problem
    dict set result size $size
    if {$problem ne ""} {
        dict set result halt "the layout build failed: $problem"
    }
    if {[dict get $result halt] eq ""} {
        set problem [writeNetlists $name $folder]
        if {$problem ne ""} {
            dict set result halt "the netlist rewrite failed: $problem"
        }
    }
    if {[dict get $result halt] eq ""} {
        set problem [matchLayout $folder ${out}_lvs]
        dict set result lvs [expr {$problem eq "" ? "match" : $problem}]
        if {$problem ne ""} {
            dict set result halt "LVS failed: $problem"
        }
    }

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
# ------------------------------------------------------------------------------

# Decks and post scripts of the benches that the study runs, as the
# configuration names them
proc benchFiles {benches} {
    global config
    set files {}
    set table ""
    set name ""
    foreach line [split [readText $config] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?\s*([^]\s]+)\s*\]\]?} $line -> table]} continue
        if {$table ne "bench"} continue
        if {[regexp {^name\s*=\s*"([^"]*)"} $line -> name]} continue
        if {$name in $benches && [regexp {^(deck|post)\s*=\s*"([^"]*)"} $line -> key value]} {
            foreach word $value {
                if {[file isfile $word]} {
                    lappend files $word
                }
            }
        }
    }
    return [lsort -unique $files]
}

proc inputFiles {} {
    global config limits generator cells rowBenches
    set files [list $config $limits $generator [file join [file dirname $generator] wakel_draw.tcl]]
    lappend files {*}[benchFiles [concat $rowBenches leakage]]
    foreach cell $cells {
        lappend files build/netlist/$cell.spice
    }
    return $files
}

# Blob of each input, so that a file that another job changes while the
# study runs is caught
proc inputBlobs {files} {
    set blobs {}
    foreach path $files {
        if {![file isfile $path]} {
            fail "$path is missing"
        }
        dict set blobs $path [exec git hash-object $path]
    }
    return $blobs
}

proc inputState {path blob} {
    if {[string match build/* $path]} {
        return "build output"
    }
    if {[catch {exec git rev-parse HEAD:$path} committed]} {
        return "not committed"
    }
    return [expr {$committed eq $blob ? "as committed" : "uncommitted change"}]
}

proc listText {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc commitOf {} {
    if {[catch {exec git rev-parse --short HEAD} commit] || [catch {exec git status --porcelain} changes]} {
        fail "git cannot name the commit: $commit"
    }
    if {$changes ne ""} {
        append commit " (with uncommitted changes)"
    }
    return $commit
}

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
    global document study config leakageCorner leakageTemps leakageSupply leakageFigures reference
    set rule [string repeat = 78]
    set text "<!--\n$rule\ncell_study.md\nGenerated by benches/cell_study.tcl from: $invocation\n$rule\n-->\n\n"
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
    append text "\n## 6. Failed Runs\n\n"
    if {![llength $failures]} {
        append text "Every run gave its figures.\n"
    } else {
        append text "The runs that gave no figure are given in the following table, with the fault that signoff sim printed for each.\n\n"
        append text "| Candidate | Bench | Condition | Reason |\n|---|---|---|---|\n"
        foreach failure $failures {
            set fields {}
            foreach field $failure {
                lappend fields [string map {| \\|} $field]
            }
            append text "| [join $fields { | }] |\n"
        }
    }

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
    global env limits reference cells
    set chosen [parseArguments $arguments]
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    foreach cell $cells {
        if {![file isfile build/netlist/$cell.spice]} {
            fail "build/netlist/$cell.spice is missing, so run make netlist first"
        }
    }
    lassign [readLimits $limits] corners rows
    set invocation [join [concat tclsh benches/cell_study.tcl $arguments]]
    set commit [commitOf]
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set start [clock milliseconds]
    set files [inputFiles]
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

    set changed {}
    dict for {path blob} [inputBlobs $files] {
        if {$blob ne [dict get $blobs $path]} {
            lappend changed $path
        }
    }

    set failed [writeDocument $invocation $commit $date $corners $rows $results $referenceProblem $blobs $states $changed]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "\nwrote docs/cell_study.md after %.0f s, with %d failed runs" $seconds $failed]
    if {[llength $changed]} {
        puts stderr "error: [listText $changed] changed while the study ran"
    }
    if {$failed || [llength $changed] || ($referenceProblem ne "" && $referenceProblem ne "not run")} {
        exit 1
    }
}

main $argv
