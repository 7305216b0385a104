# ==============================================================================
# budget.tcl
# Standby leakage of the core, decoder and periphery
# ==============================================================================

source [file join [file dirname [info script]] decoder.tcl]

set usage "usage: tclsh benches/budget.tcl CELL..."

set periphery wakel_periphery

# Figure prefix of each block, its count in the 16x16 tile and the units
# that its per-unit figure divides by
set blocks {
    wakel_core16x16   {prefix core      tile 1 units 256 unit bit}
    wakel_row_decoder {prefix decoder   tile 1 units 16  unit row}
    wakel_periphery   {prefix periphery tile 8 units 1   unit {}}
}

# A precharged bit line stands at least this fraction of vdd
set prechargeFraction 0.9

# gmin may carry at most this fraction of any printed current
set gminLimit 0.01

# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

# Standby as the tile holds it. The footer is not drawn, so VGNDV is ground.
# Every control input idles low, which keeps the precharge on (PCHB low) and
# SAE, WE and the selects off. An input at 0 V can only take current, so the
# inputs are tied to ground and VPWR is the only source of the decoder and
# the periphery.
proc standbyNet {cell port} {
    global core decoder periphery
    set name [string toupper $port]
    if {$cell eq $core} {
        if {[regexp {^BLB?\d+$} $name]} { return bitline }
        if {[regexp {^WL\d+$} $name] || $name in {VGNDV VNB}} { return 0 }
        if {$name in {VPWR VPB}} { return [string tolower $name] }
    } elseif {$cell eq $decoder} {
        if {[regexp {^ADDR\d$} $name] || $name in {WLEN VGND}} { return 0 }
        if {[regexp {^WL\d+$} $name] || $name eq "VPWR"} { return [string tolower $name] }
    } elseif {$cell eq $periphery} {
        if {$name in {PCHB SEL0 SEL1 SAE WE DIN VGND}} { return 0 }
        if {[regexp {^BLB?\d$} $name] || $name in {DOUT VPWR}} { return [string tolower $name] }
    }
    error "$cell has a port $port that the bench does not drive"
}

# Each source with the figure of the current that it delivers
proc sources {cell} {
    global core
    if {$cell eq $core} {
        return {vpwr vpwr vpb vpb bitline vbl}
    }
    return {vpwr vpwr}
}

proc instanceName {cell} {
    global blocks
    return x[dict get $blocks $cell prefix]
}

# Every piece of each cell's Q and QB net with the level of its checkerboard
# data, as {node high} pairs
proc storagePieces {text} {
    global core rows columns
    set pieces [dict create]
    foreach line [subcircuitBody $text $core] {
        if {[regexp {^[*.]} $line]} continue
        foreach token [lrange [words $line] 1 end] {
            if {![regexp -nocase {^(qb?)(\d+)_(\d+)(__\S+)?$} $token -> kind row column]} continue
            if {$row >= $rows || $column >= $columns} {
                error "the core holds a net $token outside its $rows rows and $columns columns"
            }
            set high [expr {[cellData $row $column] == ([string tolower $kind] eq "q")}]
            dict set pieces [string tolower $token] $high
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            foreach kind {q qb} {
                if {![dict exists $pieces $kind${row}_$column]} {
                    error "the core holds no net $kind${row}_$column"
                }
            }
        }
    }
    return $pieces
}

proc dutText {cell ports text} {
    global core
    set nets [lmap port $ports {standbyNet $cell $port}]
    foreach {figure source} [sources $cell] {
        if {$figure ni $nets} {
            error "$cell has no port that the bench drives as $figure"
        }
    }
    set dut "VPWR vpwr 0 {vdd}\n"
    if {"vpb" in $nets} { append dut "VPB vpb 0 {vdd}\n" }
    if {"bitline" in $nets} { append dut "VBL bitline 0 {vdd}\n" }
    append dut "[instanceName $cell] [join $nets] $cell\n"

    # 256 like cells can settle on the metastable point. A nodeset on the
    # storage nodes alone still lets Newton fail at ff, -40 C, so every
    # piece of each storage net starts from its checkerboard level.
    if {$cell eq $core} {
        dict for {node high} [storagePieces $text] {
            append dut ".nodeset v([instanceName $cell].$node)=[expr {$high ? "{vdd}" : "0"}]\n"
        }
    }
    return $dut
}

proc standbyProbes {cell} {
    global core decoder periphery rows columns
    set probes {v(vpwr)}
    foreach {figure source} [sources $cell] {
        lappend probes i($source)
    }
    if {$cell eq $core} {
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lappend probes v(xcore.q${row}_$column) v(xcore.qb${row}_$column)
            }
        }
    } elseif {$cell eq $decoder} {
        for {set row 0} {$row < $rows} {incr row} { lappend probes v(wl$row) }
    } elseif {$cell eq $periphery} {
        lappend probes v(bl0) v(blb0) v(bl1) v(blb1)
    }
    return $probes
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# MOSFET instances of a cell, through the subcircuits of the netlist that it
# places. A device's multiplier counts as that many instances.
proc deviceCount {text cell} {
    set count 0
    foreach line [subcircuitBody $text $cell] {
        set fields [words $line]
        if {![regexp -nocase {^[xm]} [lindex $fields 0]]} continue
        set multiplier 1
        set model ""
        foreach field [lrange $fields 1 end] {
            if {[regexp -nocase {^(m|mult)=(.*)$} $field -> - value]} {
                if {![regexp {^[1-9][0-9]*$} $value]} {
                    error "[lindex $fields 0] of $cell has the multiplier '$value'"
                }
                set multiplier $value
            } elseif {[string first = $field] < 0} {
                set model $field
            }
        }
        if {[regexp -nocase {^(sky130_fd_pr__)?[np]fet_} $model]} {
            incr count $multiplier
        } elseif {[regexp -nocase "\\n\\.subckt\\s+$model\\s" "\n$text"]} {
            incr count [expr {$multiplier * [deviceCount $text $model]}]
        } else {
            error "[lindex $fields 0] of $cell is a $model, which is neither a MOSFET nor a subcircuit of the netlist"
        }
    }
    if {!$count} {
        error "$cell holds no MOSFET"
    }
    return $count
}

# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

# The one point of an operating point that wrdata wrote: a line of vector
# names and a line of values
proc readPoint {path names} {
    set lines {}
    foreach line [split [readText $path] \n] {
        if {[string trim $line] ne ""} { lappend lines [words $line] }
    }
    if {[llength $lines] != 2} {
        error "$path holds [llength $lines] lines, where a line of names and one of values were expected"
    }
    lassign $lines header values
    if {[llength $header] != [llength $values]} {
        error "$path names [llength $header] vectors and gives [llength $values] values"
    }
    set point [dict create]
    foreach name $header value $values {
        if {![finiteNumber $value]} {
            error "$path gives $name as '$value', which is not a finite number"
        }
        dict set point $name $value
    }
    foreach name $names {
        if {![dict exists $point $name]} {
            error "$path holds no $name"
        }
    }
    return $point
}

# ngspice counts a source's current into its positive node, so the current
# that the source delivers is the negative of i(source)
proc delivered {point source} {
    set taken [dict get $point i($source)]
    if {$taken >= 0} {
        error [format "%s takes %.4g pA where it must deliver current" [string toupper $source] [expr {1e12 * $taken}]]
    }
    return [expr {-$taken}]
}

proc checkSupply {point supply} {
    global supplyLimit
    set found [dict get $point v(vpwr)]
    if {abs($found - $supply) > $supplyLimit} {
        error [format "VPWR stands at %.3f mV, where the deck sets %.3f mV" [expr {1e3 * $found}] [expr {1e3 * $supply}]]
    }
}

# Every cell must hold its checkerboard sign by at least holdFraction of vdd
proc checkHeld {point supply instance} {
    global rows columns holdFraction
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set split [expr {[dict get $point v($instance.q${row}_$column)] - [dict get $point v($instance.qb${row}_$column)]}]
            if {abs($split) < $holdFraction * $supply || ($split > 0) != [cellData $row $column]} {
                error [format "the cell of row %d, column %d has Q - QB = %.1f mV, against its data %d" \
                    $row $column [expr {1e3 * $split}] [cellData $row $column]]
            }
        }
    }
}

proc checkBelow {point names limit what} {
    foreach name $names {
        set value [dict get $point $name]
        if {$value >= $limit} {
            error [format "%s stands at %.1f mV, where %s is under %.1f mV" $name [expr {1e3 * $value}] $what [expr {1e3 * $limit}]]
        }
    }
}

proc checkAbove {point names limit what} {
    foreach name $names {
        set value [dict get $point $name]
        if {$value < $limit} {
            error [format "%s stands at %.1f mV, where %s is at least %.1f mV" $name [expr {1e3 * $value}] $what [expr {1e3 * $limit}]]
        }
    }
}

proc largestVoltage {point} {
    set largest 0.0
    dict for {name value} $point {
        if {[string match v(* $name]} { set largest [expr {max($largest, $value)}] }
    }
    return $largest
}

# gmin stands across the drain and the source junction of every device, so
# it carries at most gmin times the largest node voltage on each
proc gminBound {gmin voltage devices} {
    return [expr {$gmin * $voltage * 2 * $devices}]
}

# The figure of the greatest share of gmin's bound in any of the currents,
# given as figure {amperes bound} pairs, and that share in percent
proc worstShare {currents} {
    global gminLimit
    set worst ""
    dict for {figure entry} $currents {
        lassign $entry current bound
        set share [expr {$bound / $current}]
        if {$worst eq "" || $share > $worstValue} {
            set worst $figure
            set worstValue $share
        }
    }
    if {$worst eq ""} {
        error "no current to hold gmin's share against"
    }
    if {$worstValue > $gminLimit} {
        error [format "gmin can carry %.3g %% of %s, more than %g %%" [expr {100 * $worstValue}] $worst [expr {100 * $gminLimit}]]
    }
    return [list $worst [expr {100 * $worstValue}]]
}

# Currents of one block in A, by figure name, each with gmin's bound, after
# the block's own checks of its operating point
proc blockCurrents {cell point supply bound} {
    global blocks core decoder periphery rows lowFraction prechargeFraction
    checkSupply $point $supply
    if {$cell eq $core} {
        checkHeld $point $supply [instanceName $cell]
    } elseif {$cell eq $decoder} {
        set lines {}
        for {set row 0} {$row < $rows} {incr row} { lappend lines v(wl$row) }
        checkBelow $point $lines [expr {$lowFraction * $supply}] "a word line in standby"
    } elseif {$cell eq $periphery} {
        checkAbove $point {v(bl0) v(blb0) v(bl1) v(blb1)} [expr {$prechargeFraction * $supply}] "a precharged bit line"
    }

    set prefix [dict get $blocks $cell prefix]
    set currents [dict create]
    set total 0.0
    set parts [sources $cell]
    foreach {figure source} $parts {
        set current [delivered $point $source]
        set total [expr {$total + $current}]
        if {[llength $parts] > 2} {
            dict set currents ${prefix}_${figure}_pa [list $current $bound]
        }
    }
    dict set currents ${prefix}_pa [list $total $bound]
    set units [dict get $blocks $cell units]
    if {$units > 1} {
        dict set currents ${prefix}_per_[dict get $blocks $cell unit]_pa \
            [list [expr {$total / $units}] [expr {$bound / $units}]]
    }
    return $currents
}

proc figureLine {name value} {
    return [format "%s = %.6g" $name $value]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc runBlock {cell text header netlist folder} {
    global benchDir spiceInit blocks
    set ports [subcircuitPorts $text $cell]
    set devices [deviceCount $text $cell]
    set directory [file join $folder [dict get $blocks $cell prefix]]
    file mkdir $directory
    cd $directory

    set probes [standbyProbes $cell]
    writeText .spiceinit "[string trimleft $spiceInit]set probes = ( [join $probes] )\n"
    writeText budget_dut.spice [dutText $cell $ports $text]
    set deck [composeDeck $benchDir/budget.sp "* $cell standby leakage" [list $header $netlist] {}]
    writeText budget.sp $deck
    runSpice budget.sp budget.log
    set supply [lindex [logRecord budget.log supply 1] 0]
    set point [readPoint budget.dat $probes]

    set voltage [largestVoltage $point]
    set bound [gminBound [deckGmin $deck] $voltage $devices]
    set currents [blockCurrents $cell $point $supply $bound]
    cd $folder
    return [dict create devices $devices voltage $voltage bound $bound currents $currents]
}

proc main {cells} {
    global blocks
    set folder  [file normalize [environment SIGNOFF_DIR]]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set text [readText $netlist]

    set results [dict create]
    foreach cell $cells {
        if {![dict exists $blocks $cell]} {
            error "no block $cell among [join [dict keys $blocks] {, }]"
        }
        dict set results $cell [runBlock $cell $text $header $netlist $folder]
    }
    set currents [dict create]
    dict for {cell result} $results {
        set currents [dict merge $currents [dict get $result currents]]
    }
    lassign [worstShare $currents] worst share

    dict for {cell result} $results {
        puts [format "note: %s holds %d MOSFETs, so gmin carries at most %.4g pA at %.3f V" $cell \
            [dict get $result devices] [expr {1e12 * [dict get $result bound]}] [dict get $result voltage]]
    }
    dict for {figure entry} $currents {
        puts [figureLine $figure [expr {1e12 * [lindex $entry 0]}]]
    }
    puts [figureLine gmin_share_pct $share]
    puts "note: gmin's greatest share is of $worst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv] || [llength [lsort -unique $argv]] != [llength $argv]} {
        fail $usage
    }
    if {[catch {main $argv} message]} {
        fail $message
    }
}
