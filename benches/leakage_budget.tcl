# ==============================================================================
# leakage_budget.tcl
# Standby leakage budget of the 16x16 tile
# ==============================================================================

source [file join [file dirname [info script]] budget.tcl]

set root         [file normalize [file join [file dirname [info script]] ..]]
set script       benches/leakage_budget.tcl
set usage        "usage: tclsh $script"
set document     doc/leakage.md
set corner       tt
set temperatures {27 125}

# Sign-off configurations that hold the budget bench, with the blocks of each
set configs {
    wakel_array  {path signoff/wakel_array.toml  cells {wakel_core16x16 wakel_row_decoder}}
    wakel_column {path signoff/wakel_column.toml cells {wakel_periphery}}
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# signoff names the folder of a run at an --at temperature by the corner and
# the temperature with one decimal
proc runLog {config temperature} {
    global corner
    return [format "build/signoff/%s.sim.budget/spec/budget/%s_temp_%.1f/command.log" $config $corner $temperature]
}

proc figureNames {cell} {
    global blocks core
    set prefix [dict get $blocks $cell prefix]
    set names [list ${prefix}_pa]
    if {$cell eq $core} {
        lappend names core_vpwr_pa core_vpb_pa core_bitline_pa
    }
    return $names
}

# Every figure of one configuration's log at one temperature, by name
proc readRun {path cells} {
    set figures [dict create gmin_share_pct [readFigure $path gmin_share_pct]]
    foreach cell $cells {
        foreach name [figureNames $cell] {
            dict set figures $name [readFigure $path $name]
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

# Rows of block, cell, count in the tile, current of one block and of all of
# them in the tile, and their share of the tile in percent, followed by the
# tile's total. figures maps each block's figure to its current in pA.
proc tileBudget {figures} {
    global blocks
    set rows {}
    set total 0.0
    dict for {cell block} $blocks {
        set name [dict get $block prefix]_pa
        if {![dict exists $figures $name]} {
            error "the runs give no $name"
        }
        set each [dict get $figures $name]
        set count [dict get $block tile]
        set inTile [expr {$count * $each}]
        set total [expr {$total + $inTile}]
        lappend rows [list [dict get $block prefix] $cell $count $each $inTile]
    }
    set result {}
    foreach row $rows {
        lappend result [concat $row [expr {100.0 * [lindex $row 4] / $total}]]
    }
    return [list $result $total]
}

# The greatest of the runs' gmin shares, given as name and value pairs, and
# the run that printed it
proc greatestShare {shares} {
    set worst ""
    dict for {name value} $shares {
        if {$worst eq "" || $value > $worstValue} {
            set worst $name
            set worstValue $value
        }
    }
    if {$worst eq ""} {
        error "no run gives a gmin share"
    }
    return [list $worst $worstValue]
}

# The block with the greatest share of the tile among the rows of tileBudget,
# and that share
proc largestBlock {rows} {
    set largest ""
    foreach row $rows {
        set share [lindex $row end]
        if {$largest eq "" || $share > [lindex $largest 1]} {
            set largest [list [lindex $row 0] $share]
        }
    }
    if {$largest eq ""} {
        error "the budget holds no block"
    }
    return $largest
}

# Four significant digits, or whole picoamperes above 1000 pA
proc picoamperes {value} {
    if {$value >= 1000} {
        return [format %.0f $value]
    }
    set decimals [expr {$value >= 100 ? 1 : $value >= 10 ? 2 : 3}]
    return [format %.${decimals}f $value]
}

# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

proc writeDocument {commit date runs seconds supply gmin} {
    global document script blocks configs corner temperatures core
    lassign $temperatures cool hot
    set text [documentBanner $document $script "make budget"]
    append text "# Wakel Tile Leakage Budget\n\n"

    # Budget
    set budgets [dict create]
    foreach temperature $temperatures {
        set figures [dict create]
        dict for {config entry} $configs {
            set figures [dict merge $figures [dict get $runs $config $temperature]]
        }
        dict set budgets $temperature [tileBudget $figures]
    }
    append text "## 1. Budget\n\n"
    append text "The 16x16 tile holds one core (wakel_core16x16), one row decoder (wakel_row_decoder) and eight column peripheries (wakel_periphery), one for each data bit.\n"
    append text "Its standby current is the sum of the currents of its blocks, each simulated alone at the operating point of its extracted layout at $corner, [format %.2f $supply] V.\n"
    append text "The footer is not drawn yet, so the core's VGNDV is tied to ground and the core draws its whole array current.\n\n"
    append text "The standby current of each block and its share of the tile are given in the following table, in pA.\n\n"
    append text "| Block | Cell | In tile | One block, $cool C | Tile, $cool C | Share, $cool C | One block, $hot C | Tile, $hot C | Share, $hot C |\n"
    append text "|---|---|---|---|---|---|---|---|---|\n"
    lassign [dict get $budgets $cool] coolRows coolTotal
    lassign [dict get $budgets $hot] hotRows hotTotal
    foreach coolRow $coolRows hotRow $hotRows {
        lassign $coolRow name cell count each inTile share
        append text [format "| %s | %s | %d | %s | %s | %.1f %% | %s | %s | %.1f %% |\n" $name $cell $count \
            [picoamperes $each] [picoamperes $inTile] $share \
            [picoamperes [lindex $hotRow 3]] [picoamperes [lindex $hotRow 4]] [lindex $hotRow 5]]
    }
    append text [format "| tile | | | | %s | 100.0 %% | | %s | 100.0 %% |\n" [picoamperes $coolTotal] [picoamperes $hotTotal]]
    append text "\n"
    foreach temperature $temperatures rows [list $coolRows $hotRows] {
        lassign [largestBlock $rows] name share
        append text [format "At %s C the %s draws the largest share of the tile, %.1f %%.\n" $temperature $name $share]
    }

    # Bias
    append text "\n## 2. Standby Bias\n\n"
    append text "Every block is held as the tile holds it in standby, with each control input low, and the current of each source is read at the operating point with the current that it delivers taken as positive.\n"
    append text "An input held at 0 V can only take current, so the inputs are tied to ground and are not counted.\n"
    append text "The bias of each block and the check made on its operating point are given in the following table.\n\n"
    append text "| Block | Bias | Sources read | Check |\n|---|---|---|---|\n"
    append text "| core | word lines at 0 V, every bit line at the supply, VGNDV and VNB at 0 V, a checkerboard of data (Q = 1 where row plus column is even) | VPWR, VPB and the bit lines, each apart | every cell holds its data with \\|Q - QB\\| of at least half the supply |\n"
    append text "| decoder | ADDR1 to ADDR4 and WLEN at 0 V, word lines unloaded | VPWR | every word line under 10 % of the supply |\n"
    append text "| periphery | PCHB low (precharging), SEL0, SEL1, SAE, WE and DIN at 0 V, bit lines and DOUT unloaded | VPWR | every bit line precharged to at least 90 % of the supply |\n"

    # Core
    append text "\n## 3. Core Currents\n\n"
    append text "The core's current is given by source in the following table, in pA.\n"
    append text "VPB carries the leakage from the n-well into the drains of the pull-ups that stand at 0 V, and the bit lines carry the leakage of the access devices into the cells that hold 0 on their side.\n\n"
    append text "| Source | $cool C | $hot C |\n|---|---|---|\n"
    foreach name {core_vpwr_pa core_vpb_pa core_bitline_pa core_pa} label {VPWR VPB "bit lines" "all sources"} {
        append text "| $label | [picoamperes [dict get $runs wakel_array $cool $name]] | [picoamperes [dict get $runs wakel_array $hot $name]] |\n"
    }
    set bits [dict get $blocks $core units]
    append text "| one bitcell | [picoamperes [expr {[dict get $runs wakel_array $cool core_pa] / $bits}]] | [picoamperes [expr {[dict get $runs wakel_array $hot core_pa] / $bits}]] |\n"

    # gmin
    append text "\n## 4. gmin\n\n"
    append text "The benches run with gmin of $gmin S, which stands across the drain and source junction of every MOSFET.\n"
    append text "Its current is therefore at most gmin times the largest node voltage times two junctions for each device of a block, and a run fails when that bound passes 1 % of any current it prints.\n"
    append text "The greatest share of that bound in any current of each run is given in the following table.\n\n"
    append text "| Configuration | $cool C | $hot C |\n|---|---|---|\n"
    dict for {config entry} $configs {
        append text [format "| %s | %.2g %% | %.2g %% |\n" $config \
            [dict get $runs $config $cool gmin_share_pct] [dict get $runs $config $hot gmin_share_pct]]
    }
    append text "\n"
    foreach temperature $temperatures {
        set shares [dict create]
        dict for {config entry} $configs {
            dict set shares $config [dict get $runs $config $temperature gmin_share_pct]
        }
        lassign [greatestShare $shares] worst value
        append text [format "The greatest share at %s C is %.2g %%, in the %s run.\n" $temperature $value $worst]
    }

    # Runs
    append text "\n## 5. Runs\n\n"
    append text "The runs were made at commit $commit on $date.\n"
    append text "Each configuration's budget bench was run by signoff sim at both temperatures in one call, as given in the following table.\n\n"
    append text "| Configuration | Command | Wall time (s) |\n|---|---|---|\n"
    dict for {config entry} $configs {
        append text [format "| %s | `%s` | %.0f |\n" $config [join [simCommand [dict get $entry path]]] [dict get $seconds $config]]
    }
    writeText $document $text
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc simCommand {path} {
    global corner temperatures
    return [list signoff sim $path budget --corner $corner --at temp=[join $temperatures ,]]
}

# Supply of the corner in a configuration
proc cornerSupply {path} {
    global corner
    foreach entry [dict get [readConfig $path] corner] {
        if {[dict get $entry name] eq $corner && [dict exists $entry vdd]} {
            return [dict get $entry vdd]
        }
    }
    error "$path gives no supply of corner $corner"
}

proc main {arguments} {
    global root configs temperatures document usage benchDir
    cd $root
    if {[llength $arguments]} {
        fail $usage
    }
    if {[catch {
        set supplies [lsort -unique [lmap {config entry} $configs {cornerSupply [dict get $entry path]}]]
        if {[llength $supplies] != 1} {
            error "the configurations set the supply of their typical corner to [join $supplies { and }] V"
        }
        set gmin [deckGmin [readText $benchDir/budget.sp]]
    } message]} {
        fail $message
    }
    set commit [commitOf]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    set runs [dict create]
    set seconds [dict create]
    dict for {config entry} $configs {
        # A log of an earlier call must never stand in for this one
        file delete -force build/signoff/$config.sim.budget
        set start [clock milliseconds]
        lassign [runEchoed [simCommand [dict get $entry path]]] status
        dict set seconds $config [expr {([clock milliseconds] - $start) / 1000.0}]
        if {$status} {
            fail "signoff sim of $config failed"
        }
        foreach temperature $temperatures {
            if {[catch {readRun [runLog $config $temperature] [dict get $entry cells]} figures]} {
                fail $figures
            }
            dict set runs $config $temperature $figures
        }
    }
    if {[catch {writeDocument $commit $date $runs $seconds [lindex $supplies 0] $gmin} message]} {
        fail $message
    }
    puts "wrote $document"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
