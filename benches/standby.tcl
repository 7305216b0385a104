# ==============================================================================
# standby.tcl
# Standby retention, leakage and wake-up of the core
# ==============================================================================

source [file join [file dirname [info script]] wrdata.tcl]

set usage "usage: tclsh benches/standby.tcl"

set benchDir [file dirname [file normalize [info script]]]

set core    wakel_core16x16
set footer  wakel_footer
set rows    16
set columns 16

# Limits of the bench's own checks
set driftLimit 5e-3
set gminLimit  0.01

# A cell holds while |Q - QB| is at least holdFraction of the voltage across
# it. Under metaFraction it sits at the metastable point, which voids the run.
set holdFraction 0.5
set metaFraction 0.1

# Wake-up ends when VGNDV falls under this, in V
set wakeLevel 0.05

# The row that is read for the ground bounce
set bounceRow 15

# Times of the core run, in s. VGNDV starts at the settled value and must
# stay there from release, once the cells have settled, until wake, when
# STBY falls. The bounce row's word line rises at read and the run ends at
# finish.
set plan {
    release  1.0e-9
    wake     2.0e-9
    read     3.5e-9
    finish   4.5e-9
    edge     50e-12
    step     50e-12
}

# ------------------------------------------------------------------------------
# Pattern
# ------------------------------------------------------------------------------

proc storageNodes {} {
    global rows columns
    set nodes {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend nodes [list $row $column q${row}_$column qb${row}_$column [cellData $row $column]]
        }
    }
    return $nodes
}

# ------------------------------------------------------------------------------
# One cell out of the extracted core
# ------------------------------------------------------------------------------

# The part of a node's name before the extractor's piece suffix
proc family {node} {
    return [string tolower [regsub {__.*$} $node ""]]
}

# The six devices of one cell and the wiring of its storage nodes, as a
# subcircuit whose other nets are its ports. Rail and line pieces are joined
# to their port and the capacitors are left out, because it is used in DC.
proc carveCell {body row column name} {
    set q q${row}_$column
    set qb qb${row}_$column
    array set ports [list bl$column bl blb$column blb wl$row wl vpwr vpwr vgndv vgnd vpb vpb vnb vnb]
    set devices {}
    set wires {}
    foreach line $body {
        set fields [words $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind eq "x" && [llength $fields] >= 6} {
            set terminals [lrange $fields 1 4]
            if {![llength [lmap node $terminals {expr {[family $node] in [list $q $qb] ? 1 : [continue]}}]]} continue
            set mapped {}
            foreach node $terminals {
                set group [family $node]
                if {$group in [list $q $qb]} {
                    lappend mapped [string tolower $node]
                } elseif {[info exists ports($group)]} {
                    lappend mapped $ports($group)
                } else {
                    error "a device of cell $row,$column reaches $node, which is no net of that cell"
                }
            }
            lappend devices [concat [lindex $fields 0] $mapped [lrange $fields 5 end]]
        } elseif {$kind eq "r" && [llength $fields] == 4} {
            set ends [lmap node [lrange $fields 1 2] {family $node}]
            set inside [lmap group $ends {expr {$group in [list $q $qb]}}]
            if {$inside eq "1 1"} {
                lappend wires [concat [lindex $fields 0] [string tolower [lrange $fields 1 2]] [lindex $fields 3]]
            } elseif {$inside ne "0 0"} {
                error "a resistor joins [lindex $fields 1] and [lindex $fields 2] across the edge of cell $row,$column"
            }
        }
    }
    if {[llength $devices] != 6} {
        error "cell $row,$column has [llength $devices] devices on its storage nodes, where 6 were expected"
    }
    set nodes [concat {*}[lmap device $devices {lrange $device 1 4}] {*}[lmap wire $wires {lrange $wire 1 2}]]
    foreach node [list $q $qb] {
        if {$node ni $nodes} {
            error "cell $row,$column has no node $node"
        }
    }
    set text ".subckt $name bl blb wl $q $qb vpwr vgnd vpb vnb\n"
    foreach line [concat $devices $wires] {
        append text "[join $line]\n"
    }
    return "$text.ends $name\n"
}

# ------------------------------------------------------------------------------
# Settled virtual ground
# ------------------------------------------------------------------------------

# The four cells of one tile of the checkerboard, each standing for a quarter
# of the core
proc sampleCells {} {
    return {{0 0} {0 1} {1 0} {1 1}}
}

# Sweep deck's instances: the sample cells and the footer on the swept
# VGNDV, each through its own ammeter
proc sweepText {body footerPorts footerBody} {
    set text ""
    foreach cell [sampleCells] {
        lassign $cell row column
        set name standby_cell_${row}_$column
        set cut [carveCell $body $row $column $name]
        append text $cut
        set q q$row$column
        set qb qb$row$column
        append text "xc$row$column vbl vbl 0 $q $qb vpwr g$row$column vpb 0 $name\n"
        append text "vc$row$column vg g$row$column 0\n"
        # Every piece of the storage nodes gets a nodeset, because with the
        # main nodes alone Newton failed at ff, -40 C and ngspice's stepping
        # settled the cells at Q = QB
        set high [expr {[cellData $row $column] ? "{vdd}" : "0"}]
        set low [expr {[cellData $row $column] ? "0" : "{vdd}"}]
        append text ".nodeset v($q)=$high v($qb)=$low\n"
        set pieces {}
        foreach line [lrange [split $cut \n] 1 end] {
            foreach node [lrange [words $line] 1 4] {
                if {[piece $node]} { lappend pieces $node }
            }
        }
        foreach node [lsort -unique $pieces] {
            set level [expr {[string match qb* $node] ? $low : $high}]
            append text ".nodeset v(xc$row$column.$node)=$level\n"
        }
    }
    append text "xfooter [footerNets $footerPorts vfoot vpwr] wakel_footer\n"
    append text "vfoot vg vfoot 0\n"

    # The footer alone needs gmin stepping at ff, -40 C without nodesets of
    # its own, and the stepping takes the cells to Q = QB
    foreach node [bodyNodes $footerBody] {
        if {$node in [string tolower $footerPorts]} continue
        append text ".nodeset v(xfooter.$node)=[startLevel $node 0]\n"
    }
    return $text
}

proc footerNets {ports vgndv stby {ground vss}} {
    set nets {}
    foreach port $ports {
        switch [string toupper $port] {
            STBY  { lappend nets $stby }
            VGNDV { lappend nets $vgndv }
            VGND  { lappend nets $ground }
            VPWR  { lappend nets vfp }
            default { error "the footer has a port $port that the bench does not drive" }
        }
    }
    return $nets
}

# VGNDV at which the cells' current into it, each sample cell counted for a
# quarter of the core, equals what the footer and its clamp carry away. Every
# sample cell must hold its data at each point of the sweep below it.
proc settledGround {curve supply} {
    global rows columns holdFraction
    set share [expr {$rows * $columns / double([llength [sampleCells]])}]
    set grounds [trace $curve v(vg)]
    set previous ""
    for {set index 0} {$index < [llength $grounds]} {incr index} {
        set ground [lindex $grounds $index]
        set inflow 0.0
        foreach cell [sampleCells] {
            lassign $cell row column
            set inflow [expr {$inflow - $share * [lindex [trace $curve i(vc$row$column)] $index]}]
        }
        set net [expr {$inflow - [lindex [trace $curve i(vfoot)] $index]}]
        if {$previous ne "" && [lindex $previous 1] > 0 && $net <= 0} {
            lassign $previous lastGround lastNet
            return [expr {$lastGround + ($ground - $lastGround) * $lastNet / ($lastNet - $net)}]
        }
        foreach cell [sampleCells] {
            lassign $cell row column
            set q [lindex [trace $curve v(q$row$column)] $index]
            set qb [lindex [trace $curve v(qb$row$column)] $index]
            set held [expr {[cellData $row $column] ? $q - $qb : $qb - $q}]
            if {$held < $holdFraction * ($supply - $ground)} {
                error [format "cell %d,%d loses its data at VGNDV of %.1f mV in the sweep, before the footer balances the core" \
                    $row $column [expr {1e3 * $ground}]]
            }
        }
        set previous [list $ground $net]
    }
    error "the footer never carries away what the core puts into VGNDV over the sweep"
}

# ------------------------------------------------------------------------------
# Core run
# ------------------------------------------------------------------------------

proc coreNet {port bounce} {
    global bounceRow
    set name [string toupper $port]
    if {[regexp {^BLB?\d+$} $name]} { return vbl }
    if {[regexp {^WL(\d+)$} $name -> row]} {
        return [expr {$bounce && $row == $bounceRow ? "wlread" : "0"}]
    }
    switch $name {
        VPWR  { return vpwr }
        VPB   { return vpb }
        VGNDV { return vgndv }
        VNB   { return 0 }
    }
    error "the core has a port $port that the bench does not drive"
}

# Level of every node of the core and the footer at the start of a run: the
# pattern on the storage nodes, VGNDV at ground, the rails, bit lines and
# n-well at the supply, the word lines and the substrate at 0, and the
# footer's gate off
proc startLevel {node ground} {
    set group [family $node]
    if {[regexp {^(qb?)(\d+)_(\d+)$} $group -> side row column]} {
        set high [expr {[cellData $row $column] == ($side eq "q")}]
        return [expr {$high ? "{vdd}" : $ground}]
    }
    if {[regexp {^(vpwr|vpb|stby|blb?\d+)$} $group]} { return "{vdd}" }
    if {[regexp {^(wl\d+|vnb|vgnd|gate)$} $group]} { return 0 }
    if {$group eq "vgndv"} { return $ground }
    error "the bench has no starting level for the net of $node"
}

# Whether a node is one of the extractor's pieces of a net
proc piece {node} {
    return [string match *__* $node]
}

# Every node of a subcircuit's body
proc bodyNodes {body} {
    set nodes {}
    foreach line $body {
        set fields [words $line]
        switch -regexp -- [string tolower [string index [lindex $fields 0] 0]] {
            x { lappend nodes {*}[lrange $fields 1 4] }
            r - c { lappend nodes {*}[lrange $fields 1 2] }
        }
    }
    return [lsort -unique [lmap node $nodes {expr {$node eq "0" ? [continue] : [string tolower $node]}}]]
}

# Core behind the footer, or with VGNDV on ground, and every node set to
# its starting level. The transient behind the footer starts from these
# levels without an operating point (uic), because at -40 C ngspice's
# stepping took hours or settled the cells at Q = QB. The operating points
# take the levels as nodesets, with the stepping off, on each net's main
# node only, because its pieces follow through the wiring in the first
# iteration and a nodeset on each of the core's 7,000 pieces made every
# iteration's load take seconds. With bounce the word line of the bounce
# row is left to the deck's read source.
proc coreText {corePorts footerPorts ground coreBody footerBody {card .ic} {bounce 1}} {
    global core
    set tied [expr {$footerPorts eq ""}]
    set bounce [expr {$bounce && !$tied}]
    set text "xcore [lmap port $corePorts {coreNet $port $bounce}] $core\n"
    set levels [list vpwr "{vdd}" vpb "{vdd}" vbl "{vdd}"]
    if {$tied} {
        set text [string map {" vgndv " " 0 "} $text]
    } else {
        append text "xfooter [footerNets $footerPorts vgndv stby 0] wakel_footer\n"
        lappend levels vgndv $ground vfp "{vdd}" stby "{vdd}"
        if {$bounce} { lappend levels wlread 0 }
        foreach node [bodyNodes $footerBody] {
            if {$node in [string tolower $footerPorts] || ($card eq ".nodeset" && [piece $node])} continue
            lappend levels xfooter.$node [startLevel $node $ground]
        }
    }
    foreach node [bodyNodes $coreBody] {
        if {$node in [string tolower $corePorts] || ($card eq ".nodeset" && [piece $node])} continue
        lappend levels xcore.$node [startLevel $node $ground]
    }
    foreach {node level} $levels {
        append text "$card v($node)=$level\n"
    }
    return $text
}

proc cellProbes {} {
    return [concat {*}[lmap node [storageNodes] {list v(xcore.[lindex $node 2]) v(xcore.[lindex $node 3])}]]
}

proc coreProbes {} {
    return [concat {v(vpwr) v(vgndv) v(stby) v(wlread)} [cellProbes]]
}

# Ammeters of the supplies: the array's VPWR, n-well and bit lines, and the
# footer cell's VPWR, which feeds its gate driver
proc arraySupplies {} {
    return {i(vpwr) i(vpb) i(vbl)}
}

proc footerSupplies {} {
    return {i(vfp)}
}

proc tiedProbes {} {
    return [concat v(vpwr) [arraySupplies] [cellProbes]]
}

proc pointProbes {} {
    return [concat v(vpwr) v(vgndv) [arraySupplies] [footerSupplies] [cellProbes]]
}

# Current that the given supplies deliver at one point of a run
proc supplyCurrent {traces at supplies} {
    set times [trace $traces time]
    set total 0.0
    foreach name $supplies {
        set total [expr {$total - [valueAt $times [trace $traces $name] $at]}]
    }
    if {$total <= 0} {
        error [format "the supplies %s deliver %.3g A at %.1f ps, where a positive current is expected" \
            [join $supplies ", "] $total [expr {1e12 * $at}]]
    }
    return $total
}

# Cells that no longer hold their data at one point of a run, with the
# voltage across them. A cell near Q = QB is a metastable operating point,
# not a lost bit, and voids the run.
proc lostCells {traces at ground supply} {
    global holdFraction metaFraction
    set times [trace $traces time]
    set across [expr {$supply - $ground}]
    set lost {}
    foreach node [storageNodes] {
        lassign $node row column q qb data
        set vq [valueAt $times [trace $traces v(xcore.$q)] $at]
        set vqb [valueAt $times [trace $traces v(xcore.$qb)] $at]
        set held [expr {$data ? $vq - $vqb : $vqb - $vq}]
        if {abs($held) < $metaFraction * $across} {
            error [format "cell %d,%d sits at Q = %.1f mV, QB = %.1f mV at %.1f ps, the metastable point" \
                $row $column [expr {1e3 * $vq}] [expr {1e3 * $vqb}] [expr {1e12 * $at}]]
        }
        if {$held < $holdFraction * $across} {
            lappend lost [format "cell %d,%d holds %.1f mV of %.1f mV at %.1f ps" \
                $row $column [expr {1e3 * $held}] [expr {1e3 * $across}] [expr {1e12 * $at}]]
        }
    }
    return $lost
}

# Share of the smallest current that gmin can carry: each junction of each
# device passes at most gmin times the largest voltage of the run
proc gminShare {gmin supply junctions currents} {
    global gminLimit
    set bound [expr {$gmin * $supply * $junctions}]
    set least [tcl::mathfunc::min {*}$currents]
    if {$least <= 0} {
        error "a current of the bench is not positive, so gmin's share cannot be bounded"
    }
    set share [expr {$bound / $least}]
    if {$share > $gminLimit} {
        error [format "gmin can carry %.3f %% of the smallest current, %.4g A, more than %.1f %%" \
            [expr {100 * $share}] $least [expr {100 * $gminLimit}]]
    }
    return $share
}

# Junctions of every MOS device in a subcircuit, two each
proc junctions {body} {
    set count 0
    foreach line $body {
        set fields [words $line]
        if {[regexp -nocase {^x} [lindex $fields 0]] && [llength $fields] >= 6
                && [regexp -nocase {[np]fet} [lindex $fields 5]]} {
            incr count 2
        }
    }
    if {!$count} {
        error "the subcircuit holds no MOS device"
    }
    return $count
}

# ------------------------------------------------------------------------------
# Reduction of the core run
# ------------------------------------------------------------------------------

# Figures of the core run: the drift until wake, the cells before wake and
# after it, the wake-up time and the bounce
proc coreFigures {traces ground supply} {
    global plan driftLimit wakeLevel
    set times [trace $traces time]
    set release [dict get $plan release]
    set wake [dict get $plan wake]
    set read [dict get $plan read]
    set finish [dict get $plan finish]
    if {[lindex $times end] < $finish * (1 - 1e-9)} {
        error [format "the core run ends at %.1f ps, before its plan of %.1f ps" [expr {1e12 * [lindex $times end]}] [expr {1e12 * $finish}]]
    }
    set ground_v [trace $traces v(vgndv)]

    # Drift once the cells have settled around the starting VGNDV
    set settled [valueAt $times $ground_v $wake]
    set drift [expr {$settled - [valueAt $times $ground_v $release]}]
    if {abs($drift) > $driftLimit} {
        error [format "VGNDV moves by %.2f mV while free, more than %.1f mV" [expr {1e3 * $drift}] [expr {1e3 * $driftLimit}]]
    }

    # Cells in standby and after wake-up
    set lost [lostCells $traces $wake $settled $supply]
    set awake [valueAt $times $ground_v $read]
    foreach cell [lostCells $traces $read $awake $supply] {
        lappend lost "after wake-up $cell"
    }

    # Wake-up from STBY at 50 % to VGNDV under the wake level
    set stby [crossing $times [trace $traces v(stby)] [expr {$supply / 2}] -1 $wake]
    set woken [crossing $times $ground_v $wakeLevel -1 $wake]
    if {$stby eq "" || $woken eq "" || $woken < $stby} {
        error "VGNDV does not fall under [millivolts $wakeLevel] mV after STBY falls"
    }

    # Bounce: VGNDV at its highest while the row is read
    set bounce [peak $times $ground_v $read $finish]

    return [dict create settled $settled drift $drift lost $lost \
        wakeup [expr {$woken - $stby}] bounce $bounce]
}

# Greatest value of a trace within [from, to], the ends interpolated
proc peak {times values from to} {
    set greatest [expr {max([valueAt $times $values $from], [valueAt $times $values $to])}]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            set greatest [expr {max($greatest, $value)}]
        }
    }
    return $greatest
}

# Hold SNM from the butterfly script's output
proc holdMargin {path} {
    set values [regexp -all -line -inline {^snm_mv = (\S+)$} [readText $path]]
    if {[llength $values] != 2 || ![finiteNumber [lindex $values 1]]} {
        error "$path gives no single snm_mv"
    }
    return [lindex $values 1]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc runDeck {name title includes parameters {template ""}} {
    global benchDir
    if {$template eq ""} { set template $name }
    writeText $name.sp [composeDeck $benchDir/$template.sp $title $includes $parameters]
    runSpice $name.sp $name.log
    readLog $name.log
}

# The probes that a deck writes, and the file that it writes them to
proc setProbes {probes {curve ""}} {
    global spiceInit
    set text "[string trimleft $spiceInit]set probes = ( $probes )\n"
    if {$curve ne ""} { append text "set curve = $curve\n" }
    writeText .spiceinit $text
}

# One operating point of the core, behind the footer or with VGNDV on
# ground, written to name.dat
proc runPoint {name title dut probes includes} {
    writeText ${name}_dut.spice $dut
    setProbes $probes $name.dat
    runDeck $name $title [concat $includes [file normalize ${name}_dut.spice]] {} standby_point
}

proc main {} {
    global benchDir core footer plan rows columns
    set folder  [environment SIGNOFF_DIR]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set supply  [environment SIGNOFF_VDD]
    set text [readText $netlist]
    cd $folder
    writeText standby_cells.spice $text
    set cells [file normalize standby_cells.spice]
    set coreBody [subcircuitBody $text $core]
    set corePorts [subcircuitPorts $text $core]
    set footerPorts [subcircuitPorts $text $footer]
    set timing {}
    foreach {name value} $plan { lappend timing $name $value }

    # Settled VGNDV from the sample cells and the footer
    setProbes [sweepProbes]
    set footerBody [subcircuitBody $text $footer]
    writeText standby_sweep_dut.spice [sweepText $coreBody $footerPorts $footerBody]
    set share [expr {$rows * $columns / [llength [sampleCells]]}]
    runDeck standby_sweep "* $core sample cells against $footer" [list $header $cells] [list share $share]
    set ground [settledGround [sweepCurve .] $supply]
    lappend timing vground $ground

    # Hold SNM of one cell across the supply less VGNDV
    writeText standby_hold_dut.spice [carveCell $coreBody 0 0 standby_cell]
    runDeck standby_hold "* $core cell 0,0 on the settled VGNDV" [list $header] [list vground $ground]
    if {[catch {exec tclsh $benchDir/butterfly.tcl hold [pwd] > butterfly.log 2>@1}]} {
        error "the hold butterfly on the settled VGNDV fails: [string trim [readText butterfly.log]]"
    }

    # Core behind the footer from the settled VGNDV
    setProbes [coreProbes]
    writeText standby_dut.spice [coreText $corePorts $footerPorts $ground $coreBody $footerBody]
    runDeck standby "* $core behind $footer in standby" [list $header $cells] $timing

    # Operating points behind the footer, every supply counted, and with
    # VGNDV tied to ground
    runPoint standby_point "* $core behind $footer, operating point in standby" \
        [coreText $corePorts $footerPorts $ground $coreBody $footerBody .nodeset 0] [pointProbes] [list $header $cells]
    runPoint standby_tied "* $core with VGNDV on ground, operating point" \
        [coreText $corePorts "" 0 $coreBody {} .nodeset] [tiedProbes] [list $header $cells]

    printFigures . $supply [junctions $coreBody] [junctions $footerBody]
}

# Figures of the runs in folder, all found before any is printed
proc printFigures {folder supply coreJunctions footerJunctions} {
    global benchDir plan gminLimit
    set ground [settledGround [sweepCurve $folder] $supply]
    readLog $folder/standby_hold.log
    set margin [holdMargin $folder/butterfly.log]
    set figures [coreFigures [readCurve $folder/standby.dat [coreProbes] transient] $ground $supply]

    set lost [dict get $figures lost]
    set pointTraces [operatingPoint $folder/standby_point.dat [pointProbes]]
    set pointGround [valueAt [trace $pointTraces time] [trace $pointTraces v(vgndv)] 0]
    foreach cell [lostCells $pointTraces 0 $pointGround $supply] {
        lappend lost "at the operating point behind the footer $cell"
    }
    set standby [supplyCurrent $pointTraces 0 [concat [arraySupplies] [footerSupplies]]]
    set driver [supplyCurrent $pointTraces 0 [footerSupplies]]

    set tiedTraces [operatingPoint $folder/standby_tied.dat [tiedProbes]]
    set tied [supplyCurrent $tiedTraces 0 [arraySupplies]]
    foreach cell [lostCells $tiedTraces 0 0 $supply] {
        lappend lost "with VGNDV on ground $cell"
    }

    set gmin [deckGmin [readText $benchDir/standby.sp]]
    if {[deckGmin [readText $benchDir/standby_point.sp]] != $gmin} {
        error "standby_point.sp and standby.sp set different gmin"
    }
    set share [gminShare $gmin $supply [expr {$coreJunctions + $footerJunctions}] [list $standby $tied]]

    foreach cell $lost {
        puts "note: $cell"
    }
    puts "errors = [llength $lost]"
    puts [format "vgnd_mv = %.2f" [expr {1e3 * [dict get $figures settled]}]]
    puts [format "leakage_ratio = %.3f" [expr {$tied / $standby}]]
    puts [format "wakeup_ps = %.2f" [expr {1e12 * [dict get $figures wakeup]}]]
    puts "hold_snm_standby_mv = $margin"
    puts [format "bounce_mv = %.2f" [expr {1e3 * [dict get $figures bounce]}]]
    puts [format "vgnd_point_mv = %.2f" [expr {1e3 * $pointGround}]]
    puts [format "standby_pa = %.4g" [expr {1e12 * $standby}]]
    puts [format "driver_pa = %.4g" [expr {1e12 * $driver}]]
    puts [format "tied_pa = %.4g" [expr {1e12 * $tied}]]
    puts [format "drift_mv = %.4f" [expr {1e3 * [dict get $figures drift]}]]
    puts [format "gmin_share_pct = %.4f" [expr {100 * $share}]]
}

# An operating point, written as a sweep of a source that nothing loads,
# as traces over time. Every point of the sweep is the same point, so the
# first is read and the others must hold the same data.
proc operatingPoint {path probes} {
    set traces [readCurve $path $probes sweep]
    set sweep [trace $traces v-sweep]
    if {[lindex $sweep 0] != 0} {
        error "$path does not start at the operating point"
    }
    dict set traces time $sweep
    foreach name [cellProbes] {
        set values [trace $traces $name]
        foreach value $values {
            if {abs($value - [lindex $values 0]) > 1e-3} {
                error "$name moves by [millivolts [expr {$value - [lindex $values 0]}]] mV over the points of $path, so its operating point is not unique"
            }
        }
    }
    return $traces
}

# The sweep's pieces in the order that it ran them, joined
proc sweepCurve {folder} {
    set count [lindex [logRecord $folder/standby_sweep.log chunks 1] 0]
    if {$count != int($count) || $count < 1} {
        error "$folder/standby_sweep.log gives $count chunks"
    }
    set curve {}
    for {set chunk 0} {$chunk < $count} {incr chunk} {
        set piece [readCurve $folder/standby_sweep_$chunk [sweepProbes] sweep]
        foreach name [sweepProbes] {
            dict lappend curve $name {*}[trace $piece $name]
        }
    }
    return $curve
}

proc sweepProbes {} {
    set probes {v(vg)}
    foreach cell [sampleCells] {
        lassign $cell row column
        lappend probes v(q$row$column) v(qb$row$column) i(vc$row$column)
    }
    return [concat $probes i(vfoot)]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv]} {
        fail $usage
    }
    if {[catch main message]} {
        fail $message
    }
}
