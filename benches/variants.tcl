# ==============================================================================
# variants.tcl
# Builds, matches and simulates resized bitcell layouts
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set config       signoff/wakel_bitcell.toml
set limits       signoff/wakel_bitcell.limits.toml
set generator    layout/wakel_build.tcl
set layoutSources {layout/wakel_draw.tcl layout/wakel_parts.tcl layout/wakel_cell.tcl}
set cells        {wakel_pair wakel_access wakel_bitcell wakel_tapstrip}
set matched      {wakel_pair wakel_access wakel_bitcell}

# Options of both studies, for parseArguments
set studyOptions {
    -j     {jobs      1}
    --out  {document  {}}
}

set pullUpModels {
    standard  sky130_fd_pr__pfet_01v8
    hvt       sky130_fd_pr__pfet_01v8_hvt
}
set nfetModel    sky130_fd_pr__nfet_01v8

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

# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

# A key of a row that the study does not handle stops it, so that no row is
# judged at conditions other than its own.
proc readLimits {path} {
    if {[catch {readConfig $path} config]} {
        fail $config
    }
    set corners {}
    foreach corner [dict get $config corner] {
        dict set corners [dict get $corner name] [dict get $corner vdd]
    }
    set rows [dict get $config spec]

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

proc conditionText {key} {
    lassign $key corner temp supply
    set text "$corner, $temp C"
    if {$supply ne ""} {
        append text ", [format %.2f $supply] V"
    }
    return $text
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Sizes are a dict of the pull-up flavour and a W and L in um for each role.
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

# Magic runs in the variant's folder with the generator given by its full
# path, so that the generator's build/layout and build/lef land there. They
# are moved up afterwards to the layout and lef folders that the sign-off
# configuration reads under -D build.
proc buildLayout {sizes folder} {
    global env generator cells
    set script [file normalize $generator]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} {
        return [list "" "$rc is missing"]
    }

    # variant environment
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

# The netlists of build/netlist with every device resized. The first line
# names the calling script (the global script) and the label.
proc writeNetlists {sizes folder label} {
    global holders roles script
    file mkdir $folder/netlist
    foreach cell [dict keys $holders] {
        set source build/netlist/$cell.spice
        set target $folder/netlist/$cell.spice
        set lines [list "* Generated by $script from $source for $label. Do not edit."]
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

# LVS of the variant's primitives and bitcell against its own netlists.
# signoff sim simulates an extraction even where it does not match the
# schematic, so signoff extract, which runs the match, is the gate.
proc matchLayout {folder out} {
    global config jobs matched
    file delete -force $out
    set command [list signoff extract -j $jobs -D build=$folder --out $out --to $folder/extracted $config {*}$matched]
    lassign [runEchoed $command] status lines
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

# Layout build, netlist rewrite and LVS of one variant. The result holds the
# name, the bitcell size, the LVS outcome and the reason that halted it, if
# any. A halted variant must not be simulated.
proc prepareVariant {name sizes folder out label} {
    file delete -force $folder
    file mkdir $folder
    set result [dict create name $name size "" lvs "" halt ""]

    puts "\n=== $name ==="
    lassign [buildLayout $sizes $folder] size problem
    dict set result size $size
    if {$problem ne ""} {
        dict set result halt "the layout build failed: $problem"
        return $result
    }

    set problem [writeNetlists $sizes $folder $label]
    if {$problem ne ""} {
        dict set result halt "the netlist rewrite failed: $problem"
        return $result
    }

    set problem [matchLayout $folder ${out}_lvs]
    dict set result lvs [expr {$problem eq "" ? "match" : $problem}]
    if {$problem ne ""} {
        dict set result halt "LVS failed: $problem"
    }
    return $result
}

proc simulate {benches folder out extra} {
    global config jobs
    file delete -force $out
    set command [list signoff sim -j $jobs -D build=$folder --samples 0 --out $out {*}$extra $config {*}$benches]
    lassign [runEchoed $command] status lines
    set last [expr {[llength $lines] ? [lindex $lines end] : "no output"}]
    return [dict create status $status runs [parseRuns $benches $lines] last $last lines $lines]
}

# Runs of one signoff sim call, by bench and condition key. A run carries its
# figures or, in text, what signoff sim printed for it. A run with a value
# that is not a finite number, or printed twice, keeps no figure.
proc parseRuns {benches lines} {
    set runs {}
    foreach line $lines {
        if {![regexp {^(\w+) (\w+) temp=(\S+)(?: vdd=(\S+))?: (.*)$} $line -> bench corner temp supply rest]
                || $bench ni $benches
                || ![finiteNumber $temp] || ($supply ne "" && ![finiteNumber $supply])} continue
        set key [conditionKey $corner $temp $supply]
        set figures {}
        foreach pair [split $rest ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> figure value] || ![finiteNumber $value]} {
                set figures {}
                break
            }
            dict set figures $figure $value
        }
        if {[dict exists $runs $bench $key]} {
            set figures {}
            set rest "printed twice: $rest"
        }
        dict set runs $bench $key [dict create figures $figures text $rest]
    }
    return $runs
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

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# PDK_ROOT and the schematic netlists must be in place before any variant
# is built
proc checkSetup {} {
    global env cells
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    foreach cell $cells {
        if {![file isfile build/netlist/$cell.spice]} {
            fail "build/netlist/$cell.spice is missing, so run make netlist first"
        }
    }
}

# Decks and post scripts of the benches, as the configuration names them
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

proc inputFiles {benches} {
    global config limits generator layoutSources cells
    set files [list $config $limits $generator {*}$layoutSources]
    lappend files {*}[benchFiles $benches]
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

proc changedInputs {blobs} {
    set changed {}
    dict for {path blob} [inputBlobs [dict keys $blobs]] {
        if {$blob ne [dict get $blobs $path]} {
            lappend changed $path
        }
    }
    return $changed
}
