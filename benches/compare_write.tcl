# ==============================================================================
# compare_write.tcl
# Ramped write trip against the DC sweep and half the rate
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim, for
# example --schematic before the layout exists.

source [file join [file dirname [info script]] common.tcl]

set config    signoff/wakel_bitcell.toml
set dcLimit   2.0
set rateLimit 1.0
set trips     {trip_mv trip0_mv trip1_mv}
set figures   {trip_mv trip0_mv trip1_mv wl_margin_mv wl_margin0_mv wl_margin1_mv}

# Typical point, and the slowest cell for the ramp rate
set dcCondition    {tt 27 1.8}
set rateConditions {{tt 27 1.8} {ss 125 1.62}}

set failed 0

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The half-rate deck must be the write deck with points doubled, apart from
# its title and banner lines
set fast [split [readText benches/write.sp] \n]
set slow [split [readText benches/write_slow.sp] \n]
if {[llength $fast] != [llength $slow]} {
    fail "benches/write_slow.sp has [llength $slow] lines and benches/write.sp [llength $fast]"
}
set doubled 0
for {set index 5} {$index < [llength $fast]} {incr index} {
    set a [lindex $fast $index]
    set b [lindex $slow $index]
    if {$a eq $b} continue
    if {[regexp {^\.param points\s*=\s*(\d+)$} $a -> fastPoints]
            && [regexp {^\.param points\s*=\s*(\d+)$} $b -> slowPoints]
            && $slowPoints == 2 * $fastPoints} {
        incr doubled
        continue
    }
    fail "benches/write_slow.sp line [expr {$index + 1}] differs from benches/write.sp: '$b'"
}
if {$doubled != 1} {
    fail "benches/write_slow.sp does not double points of benches/write.sp"
}
puts "benches/write_slow.sp is benches/write.sp with points doubled ($fastPoints to $slowPoints)"

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# signoff sim prints one line per run: "BENCH CORNER temp=27.0 vdd=1.8: a=1, b=2".
# A spec row that fails also makes it exit non-zero, so its figures are
# still read, and a run that printed none fails the comparison below.
proc simulate {benches condition} {
    global config argv
    lassign $condition corner temp vdd
    set command [list signoff sim -j 2 $config {*}$benches \
        --corner $corner --at temp=$temp --at vdd=$vdd --samples 0 {*}$argv]
    puts [join $command]
    if {[catch {exec {*}$command 2>@1} output]} {
        set output [string map {"child process exited abnormally" ""} $output]
        puts "note: signoff sim exited non-zero"
    }
    puts [string trimright $output]

    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp "^(\\S+) $corner \[^:\]*: (.*)\$" $line -> bench rest]} continue
        if {$bench ni $benches} continue
        if {[dict exists $values $bench]} {
            fail "$bench printed more than one run at $corner"
        }
        dict set values $bench {}
        foreach item [split $rest ,] {
            if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]} {
                dict set values $bench $name $value
            }
        }
    }
    return $values
}

proc compare {values reference other figures limit where} {
    global failed
    foreach figure $figures {
        if {![dict exists $values $reference $figure] || ![dict exists $values $other $figure]} {
            puts "error: no $figure from $reference or $other at $where"
            set failed 1
            continue
        }
        set a [dict get $values $reference $figure]
        set b [dict get $values $other $figure]
        set difference [expr {abs($a - $b)}]
        puts [format "%-18s %-14s %10.2f %10.2f %10.2f" $where $figure $a $b $difference]
        if {$difference > $limit} {
            puts "error: $reference $figure differs from $other by more than $limit mV at $where"
            set failed 1
        }
    }
}

# ------------------------------------------------------------------------------
# DC sweep
# ------------------------------------------------------------------------------

set values [simulate {write write_dc} $dcCondition]
puts [format "%-18s %-14s %10s %10s %10s" condition figure write write_dc difference]
compare $values write write_dc $trips $dcLimit [join $dcCondition]

# ------------------------------------------------------------------------------
# Ramp rate
# ------------------------------------------------------------------------------

set rows {}
foreach condition $rateConditions {
    set benches [expr {$condition eq $dcCondition ? {write_slow} : {write write_slow}}]
    set more [simulate $benches $condition]
    if {$condition eq $dcCondition && [dict exists $values write]} {
        dict set more write [dict get $values write]
    }
    lappend rows $condition $more
}
puts [format "%-18s %-14s %10s %10s %10s" condition figure write write_slow difference]
foreach {condition more} $rows {
    compare $more write write_slow $figures $rateLimit [join $condition]
}

exit $failed
