# ==============================================================================
# common.tcl
# Helpers shared by the unit tests
# ==============================================================================

proc report {name reason} {
    global failed
    if {$reason eq ""} {
        puts "PASS $name"
    } else {
        incr failed
        puts "FAIL $name: $reason"
    }
}

# The script runs in the caller's scope and must return want
proc expectReturn {name script want} {
    if {[catch {uplevel 1 $script} got]} {
        report $name "failed: $got"
    } elseif {$got ne $want} {
        report $name "gave '$got', expected '$want'"
    } else {
        report $name ""
    }
}

# The script runs in the caller's scope and must fail with a message that
# matches pattern
proc expectRaise {name script pattern} {
    if {![catch {uplevel 1 $script} got]} {
        report $name "returned '$got'"
    } elseif {![regexp $pattern $got]} {
        report $name "message does not say '$pattern': $got"
    } else {
        report $name ""
    }
}

proc flat {output} {
    return [join [split [string trim $output] \n] { | }]
}

proc figures {output} {
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

proc writeFile {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Runs a command and returns its exit code and its output with stderr. A
# command that could not be started returns -1.
proc runCommand {command} {
    set status [catch {exec {*}$command 2>@1} output options]
    set exitCode 0
    if {$status} {
        set errorCode [dict get $options -errorcode]
        set exitCode [expr {[lindex $errorCode 0] eq "CHILDSTATUS" ? [lindex $errorCode 2] : -1}]
    }
    return [list $exitCode $output]
}
