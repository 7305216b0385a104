# ==============================================================================
# test_tapstrip_ports.tcl
# Cases of the tap-strip port check
# ==============================================================================

set cases   tests/cases/tapstrip
set netlist $cases/wakel_tapstrip.spice
set failed  0

# name, layout, expected exit code, text the output must hold
set table {
    good          good.mag          0 "none shorted"
    rails_shorted rails_shorted.mag 1 "are shorted"
    with_device   with_device.mag   1 "extracted devices"
    swapped_ports swapped.mag       1 "differ from the schematic"
    garbled_file  garbled.mag       1 "format error"
    missing_file  missing.mag       1 "missing or empty"
}

foreach {name layout code text} $table {
    set result [catch {exec tclsh checks/tapstrip_ports.tcl $cases/$layout $netlist 2>@1} output]
    if {$result != $code} {
        puts "FAIL $name: exit $result where $code was expected ([string trim $output])"
        incr failed
    } elseif {[string first $text $output] < 0} {
        puts "FAIL $name: the output lacks '$text' ([string trim $output])"
        incr failed
    } else {
        puts "PASS $name"
    }
}
exit [expr {$failed > 0}]
