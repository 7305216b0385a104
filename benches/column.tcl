# ==============================================================================
# column.tcl
# Bit-line and write benches of the 16-row columns
# ==============================================================================

source [file join [file dirname [info script]] wrdata.tcl]

set usage "usage: tclsh benches/column.tcl bitline|colwrite 2|4"

set benchDir [file dirname [file normalize [info script]]]

# Array
set rows   16
set farRow 15

# Reads, in s and V. The swing is read 1.5 ns after the word line's 50 %
# point, and t150 is the time to 150 mV from the same point.
set senseDelay 1.5e-9
set threshold  0.150

# A cell holds data while |Q - QB| is at least this fraction of vdd
set holdFraction 0.5

# The supply may not move along the traces by more than this, in V
set supplyLimit 1e-6

# ngspice prints six digits, so a trial's width may differ from the
# bisection's by this, in s
set widthRounding 1e-14

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

# The cycles of each bench and the data of every cell, as the decks drive
# them. Cells are keyed row,column and hold 1 when Q is high. bitline reads
# column a after a write of 1 into column b and column b after a write of 0
# into column a. The other rows of each read column hold the opposite of the
# far cell, so that their access devices leak against the read.
proc plan {bench mux} {
    global rows farRow
    if {$mux ni {2 4}} {
        error "the mux is '$mux', not 2 or 4"
    }
    set columns [expr {$mux}]
    set a 0
    set b [expr {$columns - 1}]
    set start [dict create]
    set halfSelected {}
    set written {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {$bench eq "bitline"} {
                if {$column == $a} {
                    set data [expr {$row != $farRow}]
                } elseif {$column == $b} {
                    set data 0
                } else {
                    set data [expr {($row + $column) % 2}]
                }
            } elseif {$column == $a && $row == $farRow} {
                set data init
            } else {
                set data [expr {($row + $column) % 2}]
            }
            dict set start $row,$column $data
        }
    }

    switch $bench {
        bitline {
            set cycles [list \
                [dict create kind write column $b data 1] \
                [dict create kind read  column $a data 0] \
                [dict create kind write column $a data 0] \
                [dict create kind read  column $b data 1]]
            set final [dict replace $start $farRow,$b 1]
            set checks [dict create start $start final $final]
        }
        colwrite {
            set cycles [list \
                [dict create kind write column $a data 1] \
                [dict create kind write column $a data 0]]
            set checks [dict create \
                start  [dict replace $start $farRow,$a 0] \
                middle [dict replace $start $farRow,$a 1] \
                final  [dict replace $start $farRow,$a 0]]
            for {set column 0} {$column < $columns} {incr column} {
                if {$column != $a} { lappend halfSelected $farRow,$column }
            }
            set written [list $farRow,$a]
        }
        default {
            error "the bench is '$bench', not bitline or colwrite"
        }
    }
    return [dict create bench $bench columns $columns a $a b $b start $start cycles $cycles checks $checks \
        halfSelected $halfSelected written $written]
}

proc storage {row column} {
    return [list q${row}_$column qb${row}_$column]
}

# ------------------------------------------------------------------------------
# Column instance
# ------------------------------------------------------------------------------

# The bench net of each port. Only the far row's word line and the selects
# of columns a and b are driven, and every other word line and select is
# held low.
proc portNet {plan port} {
    global farRow
    set name [string toupper $port]
    if {[regexp {^WL(\d+)$} $name -> row]} {
        return [expr {$row == $farRow ? "wl" : "0"}]
    }
    if {[regexp {^SEL(\d+)$} $name -> column]} {
        if {$column == [dict get $plan a]} { return sela }
        if {$column == [dict get $plan b] && [dict get $plan bench] eq "bitline"} { return selb }
        return 0
    }
    switch $name {
        PCHB  { return pchb }
        SAE   { return sae }
        WE    { return we }
        DIN   { return din }
        DOUT  { return dout }
        VPWR  { return vpwr }
        VPB   { return vpwr }
        VGND  { return 0 }
        VGNDV { return 0 }
        VNB   { return 0 }
    }
    error "the column has a port $port that the bench does not drive"
}

# The instance and the .ic lines of every cell. The written cell of colwrite
# starts at init, a parameter of its deck. extra nets follow the ports, for
# inner nets that a deck adds to them.
proc instanceText {plan cell ports {extra {}}} {
    set nets [concat [lmap port $ports {portNet $plan $port}] $extra]
    foreach required {wl pchb sae we din vpwr} {
        if {$required ni $nets} {
            error "$cell has no port that the bench drives as $required"
        }
    }
    set text "xdut [join $nets] $cell\n"
    dict for {key data} [dict get $plan start] {
        lassign [split $key ,] row column
        lassign [storage $row $column] q qb
        if {$data eq "init"} {
            set high "{init*vdd}"
            set low "{(1-init)*vdd}"
        } else {
            set high [expr {$data ? "{vdd}" : "0"}]
            set low [expr {$data ? "0" : "{vdd}"}]
        }
        append text ".ic v(xdut.$q)=$high v(xdut.$qb)=$low\n"
    }
    return $text
}

# Traces written by the deck, and the storage nodes whose states it prints
proc probeNames {plan} {
    global farRow
    set probes {v(vpwr) v(wl) v(pchb) v(we) v(din) v(sela)}
    if {[dict get $plan bench] eq "bitline"} {
        lappend probes v(selb)
    }
    lappend probes v(xdut.dl) v(xdut.dlb)
    for {set column 0} {$column < [dict get $plan columns]} {incr column} {
        lappend probes v(xdut.bl$column) v(xdut.blb$column)
        foreach node [storage $farRow $column] {
            lappend probes v(xdut.$node)
        }
    }
    return $probes
}

proc stateNames {plan} {
    set names {}
    dict for {key data} [dict get $plan start] {
        foreach node [storage {*}[split $key ,]] {
            lappend names v(xdut.$node)
        }
    }
    return $names
}

# ------------------------------------------------------------------------------
# Log records
# ------------------------------------------------------------------------------

# States printed as "start|middle|final v(xdut.NODE) LEVEL", timing as
# "cycles A0 A1 ...", and the search as "search TWL STEPS" and
# "trial DATA WIDTH_PS Q QB"
proc readRecords {path} {
    set text [readLog $path]
    set result [dict create states {} trials {}]
    foreach line [split $text \n] {
        set fields [words $line]
        set kind [lindex $fields 0]
        if {$kind in {start middle final}} {
            if {[llength $fields] != 3 || ![regexp {^v\(xdut\.(\w+)\)$} [lindex $fields 1] -> node]} {
                error "$path holds '$line', which is no state record"
            }
            set level [lindex $fields 2]
            if {![finiteNumber $level]} {
                error "$path holds '$line', in which '$level' is not a finite number"
            }
            set node [string tolower $node]
            if {[dict exists $result states $kind $node]} {
                error "$path gives the $kind state of $node twice"
            }
            dict set result states $kind $node $level
        } elseif {$kind in {cycles search}} {
            if {[dict exists $result $kind]} {
                error "$path gives its $kind twice"
            }
            set count [expr {$kind eq "search" ? 2 : [llength $fields] - 1}]
            dict set result $kind [numbers $path $line $count]
        } elseif {$kind eq "trial"} {
            dict lappend result trials [numbers $path $line 4]
        }
    }
    if {![dict exists $result cycles]} {
        error "$path gives no cycle times"
    }
    return $result
}

# Every cell must hold the data of the plan at each check. After the start,
# a half-selected cell that lost its data is counted by halfSelectErrors,
# and the written cell of colwrite is judged by writeTimes.
proc checkStates {plan states supply} {
    global holdFraction
    dict for {check expected} [dict get $plan checks] {
        if {![dict exists $states $check]} {
            error "the log holds no $check states"
        }
        set levels [dict get $states $check]
        dict for {key data} $expected {
            lassign [split $key ,] row column
            lassign [storage $row $column] q qb
            foreach node [list $q $qb] {
                if {![dict exists $levels $node]} {
                    error "the log gives no $check state of $node"
                }
            }
            set split [expr {[dict get $levels $q] - [dict get $levels $qb]}]
            if {abs($split) < $holdFraction * $supply} {
                error [format "the cell of row %d, column %d is unresolved at the %s check, with Q - QB = %.1f mV" \
                    $row $column $check [expr {1e3 * $split}]]
            }
            if {$check ne "start" && $key in [concat [dict get $plan halfSelected] [dict get $plan written]]} continue
            if {($split > 0) != $data} {
                error "the cell of row $row, column $column holds [expr {$split > 0}] at the $check check, where the plan gives $data"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

# The word line's 50 % point in the cycle that starts at start
proc wordLineRise {columns start end supply} {
    set time [crossing [trace $columns time] [trace $columns v(wl)] [expr {$supply / 2}] 1 $start]
    if {$time eq "" || $time >= $end} {
        error [format "the word line does not rise in the cycle that starts at %.1f ps" [expr {$start * 1e12}]]
    }
    return $time
}

# Differential of a pair in the direction of the data read: the line on the
# side of the low node falls
proc differential {columns true complement data} {
    set high [trace $columns $true]
    set low [trace $columns $complement]
    if {!$data} {
        lassign [list $low $high] high low
    }
    return [lmap h $high l $low {expr {$h - $l}}]
}

# Column, data, start and end of each access of a kind, from the cycle times
proc accesses {plan cycles kind} {
    set result {}
    foreach cycle [dict get $plan cycles] start [lrange $cycles 0 end-1] end [lrange $cycles 1 end] {
        if {[dict get $cycle kind] eq $kind} {
            lappend result [dict get $cycle column] [dict get $cycle data] $start $end
        }
    }
    return $result
}

# Swing of the bit lines and the data lines at senseDelay after the word
# line's 50 % point, and the time to threshold on the bit lines, for each
# read of the plan
proc readFigures {plan columns cycles supply} {
    global senseDelay threshold
    set times [trace $columns time]
    set result {}
    foreach {column data start end} [accesses $plan $cycles read] {
        set rise [wordLineRise $columns $start $end $supply]
        set at [expr {$rise + $senseDelay}]
        if {$at >= $end} {
            error "the read of column $column ends before the sense delay"
        }
        set bitLines [differential $columns v(xdut.bl$column) v(xdut.blb$column) $data]
        set dataLines [differential $columns v(xdut.dl) v(xdut.dlb) $data]
        set reached [crossing $times $bitLines $threshold 1 $rise]
        set t150 [expr {$reached eq "" || $reached > $at ? "" : ($reached - $rise)}]
        lappend result [dict create column $column data $data \
            swing [valueAt $times $bitLines $at] sense [valueAt $times $dataLines $at] t150 $t150]
    }
    return $result
}

# Shortfall from the supply of every bit line and data line at the end of
# each precharge, the start of the next access
proc recovery {plan columns cycles supply} {
    set times [trace $columns time]
    set names {v(xdut.dl) v(xdut.dlb)}
    for {set column 0} {$column < [dict get $plan columns]} {incr column} {
        lappend names v(xdut.bl$column) v(xdut.blb$column)
    }
    set worst 0
    foreach at [lrange $cycles 1 end-1] {
        foreach name $names {
            set short [expr {$supply - [valueAt $times [trace $columns $name] $at]}]
            set worst [expr {max($worst, $short)}]
        }
    }
    return $worst
}

# Time from the word line's 50 % point to Q crossing QB in the direction of
# the data, for each write of the plan, or "" for a write that does not flip
# the cell within its cycle
proc writeTimes {plan columns cycles supply} {
    global farRow
    set times [trace $columns time]
    set result {}
    foreach {column data start end} [accesses $plan $cycles write] {
        set rise [wordLineRise $columns $start $end $supply]
        set we [crossing $times [trace $columns v(we)] [expr {$supply / 2}] 1 $start]
        if {$we eq "" || abs($we - $rise) > 1e-12} {
            error "write enable and the word line do not rise together in the write of column $column"
        }
        lassign [storage $farRow $column] q qb
        set split [lmap high [trace $columns v(xdut.$q)] low [trace $columns v(xdut.$qb)] {expr {$high - $low}}]
        set flip [crossing $times $split 0 [expr {$data ? 1 : -1}] $rise]
        set time [expr {$flip eq "" || $flip >= $end ? "" : $flip - $rise}]
        lappend result [dict create column $column data $data time $time]
    }
    return $result
}

# Half-selected cells, those of the far row in the columns not written, that
# hold other data after a write than at the start. A cell of any other row
# that changes voids the run in checkStates, because it breaks the bench's
# premise.
proc halfSelectErrors {plan states} {
    set errors 0
    set start [dict get $plan checks start]
    foreach check {middle final} {
        set levels [dict get $states $check]
        foreach key [dict get $plan halfSelected] {
            set data [dict get $start $key]
            lassign [storage {*}[split $key ,]] q qb
            if {([dict get $levels $q] > [dict get $levels $qb]) != $data} {
                incr errors
            }
        }
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Search of the shortest pulse
# ------------------------------------------------------------------------------

# Replays the deck's bisection of each polarity and returns the shortest
# word-line pulse known to write, in s, for data 1 and data 0. A trial counts
# as written only when Q - QB has reached half the supply in the written
# direction, as the deck decides.
proc shortestPulses {search trials supply} {
    global holdFraction widthRounding
    lassign $search longest steps
    if {$longest <= 0 || $steps < 1 || $steps != int($steps)} {
        error "the search gives a pulse of $longest s and $steps steps"
    }
    set steps [expr {int($steps)}]
    if {[llength $trials] != 2 * $steps} {
        error "[llength $trials] trials, where [expr {2 * $steps}] were expected"
    }
    set result {}
    foreach data {1 0} {
        set low 0.0
        set high $longest
        for {set step 0} {$step < $steps} {incr step} {
            set trials [lassign $trials trial]
            lassign $trial written width q qb
            set expected [expr {($low + $high) / 2}]
            if {$written != $data} {
                error "trial $step of the search for data $data writes $written"
            }
            if {abs($width * 1e-12 - $expected) > $widthRounding} {
                error [format "the deck tries %.3f ps where the bisection gives %.3f ps" $width [expr {$expected * 1e12}]]
            }
            if {($q - $qb) * (2 * $data - 1) >= $holdFraction * $supply} {
                set high $expected
            } else {
                set low $expected
            }
        }
        lappend result $high
    }
    return $result
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {bench mux} {
    global benchDir spiceInit farRow
    set plan [plan $bench $mux]
    set cell [expr {$mux == 2 ? "wakel_column16" : "wakel_column16_mux4"}]

    set folder  [environment SIGNOFF_DIR]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set ports [subcircuitPorts [readText $netlist] $cell]
    cd $folder

    # Deck
    set init [string trimleft $spiceInit]
    append init "set probes = ( [join [probeNames $plan]] )\n"
    append init "set states = ( [join [stateNames $plan]] )\n"
    lassign [storage $farRow [dict get $plan a]] q qb
    append init "set farq = v(xdut.$q)\nset farqb = v(xdut.$qb)\n"
    writeText .spiceinit $init
    writeText column_dut.spice [instanceText $plan $cell $ports]
    writeText $bench.sp [composeDeck $benchDir/$bench.sp "* $cell $bench" [list $header $netlist] {}]
    runSpice $bench.sp $bench.log
    printFigures $plan
}

# Figures of a finished run in the current folder, all found before any is
# printed
proc printFigures {plan} {
    set bench [dict get $plan bench]
    set records [readRecords $bench.log]
    set columns [readCurve $bench.dat [probeNames $plan] "transient"]
    set supply [supplyOf $bench.dat $columns "transient"]
    set cycles [dict get $records cycles]
    if {[llength $cycles] != [llength [dict get $plan cycles]] + 1} {
        error "the log gives [llength $cycles] cycle times for [llength [dict get $plan cycles]] cycles"
    }
    checkStates $plan [dict get $records states] $supply

    if {$bench eq "bitline"} {
        set reads [readFigures $plan $columns $cycles $supply]
        set worst [recovery $plan $columns $cycles $supply]
        foreach read $reads {
            puts [format "note: column %d reads %d after a write of %d in the other column" \
                [dict get $read column] [dict get $read data] [expr {1 - [dict get $read data]}]]
            puts [format "swing_mv = %.3f" [expr {1e3 * [dict get $read swing]}]]
            puts [format "sa_swing_mv = %.3f" [expr {1e3 * [dict get $read sense]}]]
            if {[dict get $read t150] eq ""} {
                puts "note: the bit lines do not reach 150 mV within the sense delay"
            } else {
                puts [format "t150_ps = %.2f" [expr {1e12 * [dict get $read t150]}]]
            }
        }
        puts [format "recovery_mv = %.3f" [expr {1e3 * $worst}]]
    } else {
        set writes [writeTimes $plan $columns $cycles $supply]
        set errors [halfSelectErrors $plan [dict get $records states]]
        if {![dict exists $records search]} {
            error "$bench.log gives no search"
        }
        set search [dict get $records search]
        set longest [expr {1e12 * [lindex $search 0]}]
        set pulses [shortestPulses $search [dict get $records trials] $supply]
        foreach write $writes {
            set column [dict get $write column]
            set data [dict get $write data]
            if {[dict get $write time] eq ""} {
                puts [format "note: column %d is not written to %d within its %.0f ps word-line pulse, so write_ps is a lower bound" \
                    $column $data $longest]
                puts [format "write_ps = %.2f" $longest]
            } else {
                puts [format "note: column %d written to %d" $column $data]
                puts [format "write_ps = %.2f" [expr {1e12 * [dict get $write time]}]]
            }
        }
        # The search starts from the full pulse, which the writes above try
        foreach pulse $pulses data {1 0} {
            foreach write $writes {
                if {[dict get $write data] == $data} { set full [dict get $write time] }
            }
            if {$full eq ""} {
                puts [format "note: no pulse up to %.0f ps writes %d, so min_pulse_ps is a lower bound" $longest $data]
            }
            puts [format "min_pulse_ps = %.2f" [expr {1e12 * $pulse}]]
        }
        puts "half_select_errors = $errors"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        fail $usage
    }
    if {[catch {main {*}$argv} message]} {
        fail $message
    }
}
