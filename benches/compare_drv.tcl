# ==============================================================================
# compare_drv.tcl
# DRV search against lower gmin and a hold transient
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim, for
# example --schematic before the layout exists.

source [file join [file dirname [info script]] common.tcl]

set config       signoff/wakel_bitcell.toml
set temperatures {-40 27 125}
set gminLimit    5.0
set gminLow      1e-21

# Hold transient, with the supply offset in volts and levels in mV
set offset       0.020
set decayTemp    -40
set holdTemp     27
set lostLevel    1.0
set heldFraction 0.5

# The decay interval starts at 1 us and grows tenfold for at most 12 runs.
# The run that first sees the fall is ten times longer than one that did
# not, so the fall lies at least a tenth of the way into it and is resolved
# by at least a tenth of the deck's step count.
set firstInterval 1e-6
set tries         12
set intervalScale 4

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The gmin deck must be the DRV deck with gmin lowered to gminLow on its
# .options line, apart from the title and banner lines. Returns both gmin values.
proc deckChange {referencePath loweredPath} {
    global gminLow
    set reference [split [readText $referencePath] \n]
    set lowered   [split [readText $loweredPath] \n]
    if {[llength $reference] != [llength $lowered]} {
        error "$loweredPath has [llength $lowered] lines and $referencePath [llength $reference]"
    }
    set pattern {^\.options gmin=(\S+)( .*)?$}
    set changed 0
    for {set index 5} {$index < [llength $reference]} {incr index} {
        set a [lindex $reference $index]
        set b [lindex $lowered $index]
        if {$a eq $b} continue
        if {[regexp $pattern $a -> gminReference restA]
                && [regexp $pattern $b -> gminLowered restB]
                && $restA eq $restB
                && [string is double -strict $gminReference]
                && [string is double -strict $gminLowered]
                && $gminLowered == $gminLow
                && $gminReference != $gminLowered} {
            incr changed
            continue
        }
        error "$loweredPath line [expr {$index + 1}] differs from $referencePath: '$b'"
    }
    if {$changed != 1} {
        error "$loweredPath does not set gmin=$gminLow on the .options line of $referencePath"
    }
    return [list $gminReference $gminLowered]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# signoff sim prints one line per run: "BENCH tt temp=27.0 vdd=1.8: a=1, b=2".
# Each run becomes a list of its bench, its conditions and its figures. A run
# that failed prints no figure, and the checks below find none.
proc parseRuns {output benches} {
    set runs {}
    foreach line [split $output \n] {
        if {![regexp {^(\S+) tt ([^:]*): (.*)$} $line -> bench where rest]} continue
        if {$bench ni $benches} continue
        set at [dict create]
        foreach item [split $where] {
            if {[regexp {^(\w+)=([-+0-9.eE]+)$} $item -> name value]} {
                dict set at $name $value
            }
        }
        set figures [dict create]
        foreach item [split $rest ,] {
            if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]
                    && [string is double -strict $value]} {
                dict set figures $name $value
            }
        }
        lappend runs [list $bench $at $figures]
    }
    return $runs
}

# Figures of the one run of bench whose condition name equals value, or
# none if there is no such run
proc figuresAt {runs bench name value} {
    set found {}
    foreach run $runs {
        lassign $run runBench at figures
        if {$runBench ne $bench || ![dict exists $at $name]} continue
        if {![string is double -strict [dict get $at $name]]} continue
        if {abs([dict get $at $name] - $value) > 1e-9} continue
        if {$found ne {}} {
            error "$bench printed more than one run at $name=$value"
        }
        set found [list $figures]
    }
    if {$found eq {}} {
        return [dict create]
    }
    return [lindex $found 0]
}

# A spec row that fails also makes signoff sim exit non-zero, so its figures
# are still read
proc simulate {benches conditions} {
    global config argv
    set command [list signoff sim -j 2 $config {*}$benches --corner tt --samples 0]
    foreach {name value} $conditions {
        lappend command --at $name=$value
    }
    lappend command {*}$argv
    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output]} {
        set output [string map {"child process exited abnormally" ""} $output]
        puts "note: signoff sim exited non-zero"
    }
    puts [string trimright $output]
    return [parseRuns $output $benches]
}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

# Rows of temperature, both DRVs and their difference, and the errors found
proc gminRows {runs temperatures} {
    global gminLimit gminLow
    set rows {}
    set errors {}
    foreach temperature $temperatures {
        set a [figuresAt $runs drv temp $temperature]
        set b [figuresAt $runs drv_gmin temp $temperature]
        if {![dict exists $a drv_mv] || ![dict exists $b drv_mv]} {
            lappend errors "no drv_mv from drv or drv_gmin at $temperature C"
            continue
        }
        set difference [expr {abs([dict get $a drv_mv] - [dict get $b drv_mv])}]
        lappend rows [list $temperature [dict get $a drv_mv] [dict get $b drv_mv] $difference]
        if {$difference >= $gminLimit} {
            lappend errors "drv_mv moves by $difference mV with gmin=$gminLow at $temperature C, not less than $gminLimit mV"
        }
    }
    return [list $rows $errors]
}

# state is held or lost. Returns the reason that the run fails, or nothing.
proc holdVerdict {state figures} {
    global lostLevel heldFraction
    if {![dict exists $figures final_mv]} {
        return "drv_hold printed no final_mv"
    }
    set final [dict get $figures final_mv]
    if {$state eq "lost"} {
        if {$final >= $lostLevel} {
            return "Q minus QB ends at $final mV, not under $lostLevel mV"
        }
        return ""
    }
    if {![dict exists $figures held_mv]} {
        return "the operating point holds no stored state"
    }
    set held [dict get $figures held_mv]
    if {$final <= $heldFraction * $held} {
        return "Q minus QB ends at $final mV, not above $heldFraction of its settled $held mV"
    }
    return ""
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {} {
    global temperatures gminLow offset decayTemp holdTemp lostLevel
    global firstInterval tries intervalScale
    set failed 0

    # Decks
    if {[catch {deckChange benches/drv.sp benches/drv_gmin.sp} pair]} {
        fail $pair
    }
    puts "benches/drv_gmin.sp is benches/drv.sp with gmin [lindex $pair 0] lowered to [lindex $pair 1]"

    # gmin
    set runs [simulate {drv drv_gmin} [list temp [join $temperatures ,]]]
    if {[catch {gminRows $runs $temperatures} result]} {
        fail $result
    }
    lassign $result rows errors
    array set drv {}
    puts [format "%-8s %10s %10s %10s" temp drv drv_gmin difference]
    foreach row $rows {
        lassign $row temperature a b difference
        set drv($temperature) $a
        puts [format "%-8s %10.3f %10.3f %10.3f" $temperature $a $b $difference]
    }
    foreach message $errors {
        puts "error: $message"
        set failed 1
    }
    foreach temperature [list $decayTemp $holdTemp] {
        if {![info exists drv($temperature)]} {
            fail "no DRV at $temperature C for the hold transient"
        }
    }

    # Decay interval
    set supply [format %.6f [expr {$drv($decayTemp) / 1e3 - $offset}]]
    set interval $firstInterval
    set fall {}
    for {set try 0} {$try < $tries} {incr try} {
        set runs [simulate drv_hold [list temp $decayTemp vdd $supply interval $interval]]
        if {[catch {figuresAt $runs drv_hold vdd $supply} figures]} {
            fail $figures
        }
        if {![dict exists $figures final_mv]} {
            fail "drv_hold printed no final_mv at $supply V and $decayTemp C"
        }
        if {[dict exists $figures fall_ms]} {
            set fall [expr {[dict get $figures fall_ms] / 1e3}]
            break
        }
        set interval [format %.0e [expr {$interval * 10}]]
    }
    if {$fall eq {}} {
        fail "Q minus QB never falls under $lostLevel mV at $supply V and $decayTemp C within $tries runs"
    }
    if {$try == 0} {
        fail "Q minus QB falls under $lostLevel mV within the first interval of $firstInterval s, too soon to resolve"
    }
    set holdInterval [format %.4g [expr {$intervalScale * $fall}]]
    puts [format "decay at %.3f mV and %s C: %.4g s to fall under %s mV, interval %s s" \
        [expr {1e3 * $supply}] $decayTemp $fall $lostLevel $holdInterval]

    # Held and lost
    set above [format %.6f [expr {$drv($holdTemp) / 1e3 + $offset}]]
    set below [format %.6f [expr {$drv($holdTemp) / 1e3 - $offset}]]
    set runs [simulate drv_hold [list temp $holdTemp vdd $above,$below interval $holdInterval]]
    puts [format "%-8s %10s %10s %10s %10s" state supply_mv held_mv final_mv fall_ms]
    foreach {state supply} [list held $above lost $below] {
        if {[catch {figuresAt $runs drv_hold vdd $supply} figures]} {
            fail $figures
        }
        set row [list $state [format %.3f [expr {1e3 * $supply}]]]
        foreach figure {held_mv final_mv fall_ms} {
            lappend row [expr {[dict exists $figures $figure] ? [dict get $figures $figure] : "-"}]
        }
        puts [format "%-8s %10s %10s %10s %10s" {*}$row]
        set reason [holdVerdict $state $figures]
        if {$reason ne ""} {
            puts "error: $reason at $supply V, $offset V [expr {$state eq "held" ? "above" : "below"}] the DRV at $holdTemp C"
            set failed 1
        }
    }

    exit $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main
}
