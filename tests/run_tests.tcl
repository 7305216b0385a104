# ==============================================================================
# run_tests.tcl
# Runner of the project's own unit tests
# ==============================================================================

# Every tests/test_*.tcl runs under tclsh and every tests/test_*.py under
# $PYTHON_EXE, from the project's root. Each prints one line per case,
# "PASS name" or "FAIL name: reason", and exits non-zero on any failure.
# tests/misses lists cases that are known to fail, with a reason, so that
# they run and are printed without stopping CI.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

array set misses {}
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set misses([lindex $line 0]) [lrange $line 1 end]
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Test files
# ------------------------------------------------------------------------------

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set passed 0
set failed 0
set missed 0
set broken {}

foreach file [lsort [glob -nocomplain tests/test_*.tcl tests/test_*.py]] {
    set interpreter [expr {[file extension $file] eq ".py" ? $python : "tclsh"}]
    set code [catch {exec $interpreter $file 2>@1} output options]
    set cases 0
    set fileFailed 0
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) (\S+?):?(\s.*)?$} $line -> verdict name rest]} {
            incr cases
            set key "[file rootname [file tail $file]]/$name"
            if {$verdict eq "PASS"} {
                incr passed
                if {[info exists misses($key)]} { puts "note: listed miss $key now passes" }
            } elseif {[info exists misses($key)]} {
                incr missed
                incr fileFailed
                puts "MISS $key: [string trim $rest] (listed: $misses($key))"
                continue
            } else {
                incr failed
                incr fileFailed
            }
        }
        puts $line
    }

    # A file that crashed or printed no case counts as a failure of its own
    if {$cases == 0} {
        incr failed
        puts "FAIL $file: no case was reported"
    } elseif {$code && $fileFailed == 0} {
        incr failed
        puts "FAIL $file: exited non-zero after its cases"
    }
}

if {$missed} { puts "$missed listed misses failed as listed in tests/misses" }
puts "$passed passed, [expr {$failed + $missed}] failed"
exit [expr {$failed > 0}]
