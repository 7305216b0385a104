# ==============================================================================
# compare_seevinck.tcl
# Butterfly against rotated-source SNM at the typical point
# ==============================================================================

# Run from the repository root. Extra arguments go to signoff sim, for
# example --schematic before the layout exists.

set config signoff/wakel_bitcell.toml
set limit 2.0
set pairs {hold seevinck_hold read seevinck_read}
set figures {snm_mv snmh_mv snml_mv}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

set command [list signoff sim -j 2 $config {*}$pairs \
    --corner tt --at temp=27 --at vdd=1.8 --samples 0 {*}$argv]
puts [join $command]
# A spec row that fails also makes signoff sim exit non-zero, so its figures
# are still read. A run that printed none fails the comparison below.
if {[catch {exec {*}$command 2>@1} output]} {
    set output [string map {"child process exited abnormally" ""} $output]
    puts "note: signoff sim exited non-zero"
}
puts [string trimright $output]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# signoff sim prints one line per run: "BENCH tt temp=27.0 vdd=1.8: a=1, b=2"
set values [dict create]
foreach line [split $output \n] {
    if {![regexp {^(\S+) tt [^:]*: (.*)$} $line -> bench rest]} continue
    if {$bench ni $pairs} continue
    if {[dict exists $values $bench]} {
        puts "error: $bench printed more than one run"
        exit 1
    }
    dict set values $bench {}
    foreach item [split $rest ,] {
        if {[regexp {^\s*(\w+)=([-+0-9.eE]+)\s*$} $item -> name value]} {
            dict set values $bench $name $value
        }
    }
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set failed 0
puts [format "%-6s %-8s %10s %10s %10s" bench figure butterfly seevinck difference]
foreach {butterfly seevinck} $pairs {
    foreach figure $figures {
        if {![dict exists $values $butterfly $figure] || ![dict exists $values $seevinck $figure]} {
            puts "error: no $figure from $butterfly or $seevinck"
            set failed 1
            continue
        }
        set a [dict get $values $butterfly $figure]
        set b [dict get $values $seevinck $figure]
        set difference [expr {abs($a - $b)}]
        puts [format "%-6s %-8s %10.2f %10.2f %10.2f" $butterfly $figure $a $b $difference]
        if {$difference > $limit} {
            puts "error: $butterfly $figure differs from $seevinck by more than $limit mV"
            set failed 1
        }
    }
}
exit $failed
