# ==============================================================================
# margins.tcl
# Agreement of paired read and write margins
# ==============================================================================

set usage "usage: tclsh checks/margins.tcl ?--pair read|write|both? ?--rows N? SPECFOLDER"

# bench, first figure, second figure
set pairs {
    read  snm_mv  svnm_mv
    write trip_mv wl_margin_mv
}

set corners      {tt ss ff sf fs}
set temperatures {-40 27 125}
set supplies     {1.62 1.8 1.98}
set window       20.0
set rounding     1e-9
set rows         20

set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set problems {}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc problem {message} {
    lappend ::problems $message
}

proc finite {text} {
    return [expr {[regexp $::number $text] && abs(double($text)) < 1e30}]
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

set kinds {read write}
set spec ""
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        --pair {
            set arguments [lassign $arguments choice]
            switch -- $choice {
                read - write { set kinds [list $choice] }
                both         { set kinds {read write} }
                default      { fail "--pair takes read, write or both, not '$choice'" }
            }
        }
        --rows {
            set arguments [lassign $arguments rows]
            if {![string is digit -strict $rows]} {
                fail "--rows takes a count, not '$rows'"
            }
        }
        default {
            if {[string index $argument 0] eq "-" || $spec ne ""} {
                fail $usage
            }
            set spec $argument
        }
    }
}
if {$spec eq ""} {
    fail $usage
}
if {![file isdirectory $spec]} {
    fail "$spec is missing or is not a folder"
}

# ------------------------------------------------------------------------------
# Condition folders
# ------------------------------------------------------------------------------

set required [expr {[llength $corners] * [llength $temperatures] * [llength $supplies]}]

proc gridValue {text values} {
    if {![finite $text]} {
        return ""
    }
    foreach value $values {
        if {abs($text - $value) < 1e-9} {
            return $value
        }
    }
    return ""
}

# Returns a dictionary of "corner temperature supply" to folder
proc conditionFolders {folder} {
    global corners temperatures supplies required
    if {![file isdirectory $folder]} {
        problem "$folder is missing"
        return {}
    }

    set found [dict create]
    set count 0
    foreach path [lsort [glob -nocomplain -directory $folder -types d *]] {
        set name [file tail $path]
        if {[regexp {_sample_[0-9]+$} $name]} continue
        if {![regexp {^([a-z]+)_temp_([^_]+)_vdd_([^_]+)$} $name -> corner temperature supply]} {
            problem "$path is not a condition folder"
            continue
        }
        incr count
        set temperature [gridValue $temperature $temperatures]
        set supply [gridValue $supply $supplies]
        if {$corner ni $corners || $temperature eq "" || $supply eq ""} {
            problem "$path is not one of the $required conditions"
            continue
        }
        set key [list $corner $temperature $supply]
        if {[dict exists $found $key]} {
            problem "$path repeats the condition of [dict get $found $key]"
            continue
        }
        dict set found $key $path
    }

    if {$count != $required} {
        problem "$folder holds $count conditions where exactly $required are required"
    }
    foreach corner $corners {
        foreach temperature $temperatures {
            foreach supply $supplies {
                if {![dict exists $found [list $corner $temperature $supply]]} {
                    problem "$folder has no folder ${corner}_temp_${temperature}_vdd_$supply"
                }
            }
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# The write bench may print its figures from the deck or from its post
# reduction, so both logs are read and a figure may appear in either.
proc readFigures {path names} {
    set logs {}
    foreach log {post.log run.log} {
        if {[file isfile [file join $path $log]]} {
            lappend logs $log
        }
    }
    if {[llength $logs] == 0} {
        problem "$path holds neither post.log nor run.log"
        return {}
    }

    set values [dict create]
    set sources [dict create]
    set broken {}
    foreach log $logs {
        set handle [open [file join $path $log]]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {![regexp {^\s*(\w+)\s*=\s*(\S*)} $line -> name value]} continue
            set name [string tolower $name]
            if {$name ni $names} continue
            if {![finite $value]} {
                problem "$path/$log prints $name = '$value', which is not a finite number"
                lappend broken $name
                continue
            }
            if {![dict exists $values $name]} {
                dict set values $name $value
                dict set sources $name $log
            } elseif {$value != [dict get $values $name]} {
                problem "$path prints $name twice, as [dict get $values $name] in [dict get $sources $name] and $value in $log"
                lappend broken $name
            }
        }
    }

    foreach name $names {
        if {$name in $broken} {
            dict unset values $name
        } elseif {![dict exists $values $name]} {
            problem "$path prints no $name in [join $logs { or }]"
        }
    }
    return $values
}

# Returns a list of folder name, first and second figure per condition
proc readBench {bench first second} {
    global spec
    set conditions {}
    foreach path [dict values [conditionFolders [file join $spec $bench]]] {
        set values [readFigures $path [list $first $second]]
        if {[dict exists $values $first] && [dict exists $values $second]} {
            lappend conditions [list [file tail $path] [dict get $values $first] [dict get $values $second]]
        }
    }
    return $conditions
}

set benches [dict create]
foreach {kind first second} $pairs {
    if {$kind in $kinds} {
        dict set benches $kind [readBench $kind $first $second]
    }
}
if {[llength $problems]} {
    foreach message $problems {
        puts stderr "error: $message"
    }
    exit 1
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

# Each disagreement is a list of rule, severity and one or two conditions.
# In an order disagreement the first condition holds the larger first figure,
# and the severity is how far the second figure runs the wrong way.
proc compare {conditions} {
    global window rounding
    set signs {}
    set orders {}
    set compared 0

    foreach condition $conditions {
        lassign $condition name a b
        if {($a > 0) != ($b > 0)} {
            lappend signs [list sign 0 $condition]
        }
    }

    set count [llength $conditions]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set one [lindex $conditions $i]
            set other [lindex $conditions $j]
            if {[lindex $one 1] < [lindex $other 1]} {
                lassign [list $other $one] one other
            }

            # Allow 1e-9 mV of rounding so that a pair printed exactly 20 mV
            # apart stays inside the window, as binary fractions can put it
            # just outside (268.833 - 248.833 is 20.00000000000003).
            set firstDifference [expr {[lindex $one 1] - [lindex $other 1]}]
            if {$firstDifference - $window <= $rounding} continue
            incr compared
            set secondDifference [expr {[lindex $one 2] - [lindex $other 2]}]
            if {$secondDifference <= 0} {
                lappend orders [list order [expr {-$secondDifference}] $one $other]
            }
        }
    }

    set orders [lsort -real -decreasing -index 1 $orders]
    return [list $signs $orders $compared]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc cells {condition} {
    if {$condition eq ""} {
        return [format "%-22s %9s %12s" "" "" ""]
    }
    lassign $condition name a b
    return [format "%-22s %9.3f %12.3f" $name $a $b]
}

set summaries {}
set disagreements 0
foreach {kind first second} $pairs {
    if {$kind ni $kinds} continue
    set conditions [dict get $benches $kind]
    lassign [compare $conditions] signs orders compared
    set found [concat $signs $orders]
    incr disagreements [llength $found]

    lappend summaries [format "%s: %d of %d conditions disagree in sign, %d of %d pairs more than %g mV apart disagree in order" \
        $kind [llength $signs] [llength $conditions] [llength $orders] $compared $window]

    if {[llength $found] == 0} continue
    puts "$kind disagreements, worst first"
    puts [format "%-6s %-22s %9s %12s   %-22s %9s %12s" rule "condition A" $first $second "condition B" $first $second]
    foreach disagreement [lrange $found 0 [expr {$rows - 1}]] {
        lassign $disagreement rule severity one other
        puts [string trimright [format "%-6s %s   %s" $rule [cells $one] [cells $other]]]
    }
    if {[llength $found] > $rows} {
        puts "and [expr {[llength $found] - $rows}] more"
    }
    puts ""
}

puts [join $summaries \n]
exit [expr {$disagreements > 0}]
