# ==============================================================================
# common.tcl
# Helpers shared by the bench scripts
# ==============================================================================

set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Files and numbers
# ------------------------------------------------------------------------------

proc readText {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc writeText {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc sameNumber {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

proc finiteNumber {value} {
    global number
    return [expr {[regexp $number $value] && abs($value) < 1e30}]
}

proc listText {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# ------------------------------------------------------------------------------
# Sign-off configurations
# ------------------------------------------------------------------------------

# Corners, benches and rows of a sign-off configuration and the files it
# includes, each a list of entries. The files are read line by line, which is
# enough for their flat tables. Inline tables and lists are kept as text, a
# list that runs over several lines is joined first, and a line of any other
# form stops the reader.
proc readConfig {path} {
    set config [dict create corner {} bench {} spec {}]
    set table ""
    set entry {}
    set open ""
    foreach line [concat [split [readText $path] \n] {{[end]}}] {
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$open ne ""} {
            if {$line eq "\[end\]"} {
                error "$path ends inside the list '$open'"
            }
            set line "$open $line"
            set open ""
        }
        if {$line eq ""} continue
        if {[regexp {^\w+\s*=\s*\[} $line] && [regexp -all {\[} $line] > [regexp -all {\]} $line]} {
            set open $line
            continue
        }

        if {[regexp {^\[\[?\s*([^]\s]+)\s*\]\]?$} $line -> next]} {
            if {$table in {corner bench spec}} {
                dict lappend config $table $entry
            }
            set table $next
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "$path holds '$line', which the reader cannot parse"
        }
        if {$table eq "" && $key eq "include"} {
            foreach {- included} [regexp -all -inline {"([^"]*)"} $value] {
                set inner [readConfig $included]
                foreach name {corner bench spec} {
                    dict set config $name [concat [dict get $config $name] [dict get $inner $name]]
                }
            }
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set entry $key $value
    }
    return $config
}

# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

# options maps each option to the global it sets and the least whole number
# it takes, or "" for a value taken as text. Returns the names given, each a
# key of known, or every key of known when none is given.
proc parseArguments {arguments options known noun} {
    global usage
    set chosen {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {[dict exists $options $argument]} {
            if {![llength $arguments]} {
                fail "$argument needs a value\n$usage"
            }
            set arguments [lassign $arguments value]
            lassign [dict get $options $argument] variable least
            if {$least ne "" && (![regexp {^(0|[1-9][0-9]*)$} $value] || $value < $least)} {
                fail "$argument takes a whole number of at least $least, not '$value'\n$usage"
            }
            upvar #0 $variable target
            set target $value
        } elseif {[string index $argument 0] eq "-"} {
            fail "unknown option $argument\n$usage"
        } elseif {![dict exists $known $argument]} {
            fail "no $noun $argument among [join [dict keys $known] {, }]"
        } elseif {$argument in $chosen} {
            fail "$noun $argument is named twice"
        } else {
            lappend chosen $argument
        }
    }
    if {![llength $chosen]} {
        set chosen [dict keys $known]
    }
    return $chosen
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The commit is marked when the tree holds changes. git is asked without
# optional locks, so that it never takes the index lock from another job.
proc commitOf {{dirtyMark -dirty}} {
    if {[catch {exec git rev-parse --short HEAD} commit]
            || [catch {exec git --no-optional-locks status --porcelain} changes]} {
        fail "git cannot name the commit: $commit"
    }
    if {$changes ne ""} {
        append commit $dirtyMark
    }
    return $commit
}

# A figure that a run printed exactly once as "name = value", which must be
# a positive number
proc readFigure {path name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\$" [readText $path]]
    if {[llength $values] != 2} {
        error "$path prints $name [expr {[llength $values] / 2}] times, where once was expected"
    }
    set value [lindex $values 1]
    if {![finiteNumber $value] || $value <= 0} {
        error "$path prints $name = '$value', which is not a positive number"
    }
    return $value
}

# Runs a command, echoing its output. Returns its exit status and lines.
proc runEchoed {command} {
    puts [join $command]
    if {[catch {open |[concat $command [list 2>@1]] r} pipe]} {
        fail "[lindex $command 0] cannot be started: $pipe"
    }
    set lines {}
    while {[gets $pipe line] >= 0} {
        puts $line
        lappend lines $line
    }
    set status [catch {close $pipe}]
    return [list $status $lines]
}

# ------------------------------------------------------------------------------
# Documents
# ------------------------------------------------------------------------------

proc documentBanner {document script invocation} {
    set rule [string repeat = 78]
    return "<!--\n$rule\n[file tail $document]\nGenerated by $script from: $invocation\n$rule\n-->\n\n"
}

# A numbered section that gives its rows in a table, or the sentence none
# when there are no rows. A | inside a cell is escaped to keep the table whole.
proc rowSection {section title rows none intro columns} {
    set text "\n## $section. $title\n\n"
    if {![llength $rows]} {
        return "$text$none\n"
    }
    append text "$intro\n\n"
    append text "| [join $columns { | }] |\n|[string repeat ---| [llength $columns]]\n"
    foreach row $rows {
        set cells [lmap cell $row {string map {| \\|} $cell}]
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

# The gmin of a deck's .options, which must set it exactly once
proc deckGmin {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.options?\s} $line]} continue
        foreach {- value} [regexp -all -inline -nocase {\mgmin\s*=\s*(\S+)} $line] {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "the deck sets gmin [llength $found] times, where once was expected"
    }
    set value [lindex $found 0]
    if {![finiteNumber $value] || $value <= 0} {
        error "the deck sets gmin to '$value'"
    }
    return $value
}

# Checkerboard: the cell of row r, column c holds 1 when r + c is even
proc cellData {row column} {
    return [expr {($row + $column) % 2 == 0}]
}

# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

# .spiceinit of the decks that the command benches write
set spiceInit {
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
}

# A log counts only when ngspice printed no error and reached the deck's
# last line, because a failed measure leaves the control block running.
proc readLog {path} {
    set text [readText $path]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|\merror:} $line]} {
            error "$path holds '[string trim $line]'"
        }
    }
    if {![regexp -line {^done\s*$} $text]} {
        error "$path ends before the deck's last line"
    }
    return $text
}

# Log lines are split at white space, never read as Tcl lists, because
# ngspice prints quotes and braces of its own
proc words {line} {
    return [regexp -all -inline {\S+} $line]
}

proc numbers {path line count} {
    set fields [lrange [words $line] 1 end]
    if {[llength $fields] != $count} {
        error "$path holds '$line', where $count numbers were expected"
    }
    foreach field $fields {
        if {![finiteNumber $field]} {
            error "$path holds '$line', in which '$field' is not a finite number"
        }
    }
    return $fields
}

# "KIND VALUE..." records of a log, each given once
proc logRecord {path kind count} {
    set found {}
    foreach line [split [readLog $path] \n] {
        if {[lindex [words $line] 0] ne $kind} continue
        if {[llength $found]} {
            error "$path gives its $kind twice"
        }
        set found [numbers $path $line $count]
    }
    if {![llength $found]} {
        error "$path gives no $kind"
    }
    return $found
}

# The template's title line gives way to the run's own title, includes and
# parameters
proc composeDeck {template title includes parameters} {
    set text [readText $template]
    if {![regexp {^\*[^\n]*\n(.*)$} $text -> body]} {
        error "$template does not start with a title line"
    }
    set deck "$title\n"
    foreach path $includes {
        append deck ".include \"$path\"\n"
    }
    foreach {name value} $parameters {
        append deck ".param $name=$value\n"
    }
    return "$deck$body"
}

proc runSpice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            error "ngspice exited [lindex $code 2] on $deck (see $log)"
        }
        error "ngspice cannot run $deck: $message"
    }
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set, so this script does not run under signoff"
    }
    return $env($name)
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# Ports of a subcircuit, from its .subckt line and continuations
proc subcircuitPorts {text cell} {
    set lines [split $text \n]
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {![regexp -nocase "^\\.subckt\\s+$cell\\s" [lindex $lines $index]]} continue
        if {$found ne ""} {
            error "the netlist defines $cell twice"
        }
        set header [lindex $lines $index]
        while {[regexp {^\+(.*)$} [lindex $lines [expr {$index + 1}]] -> more]} {
            append header " $more"
            incr index
        }
        set found [lrange [words $header] 2 end]
    }
    if {$found eq ""} {
        error "the netlist holds no .subckt $cell"
    }
    return $found
}

# Lines of a subcircuit's body, continuations joined
proc subcircuitBody {text cell} {
    set body {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
                if {[info exists seen]} {
                    error "the netlist defines $cell twice"
                }
                set seen 1
                set inside 1
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {[regexp {^\+(.*)$} $line -> more] && [llength $body]} {
            lset body end "[lindex $body end] [string trim $more]"
            continue
        }
        lappend body $line
    }
    if {![info exists seen]} {
        error "the netlist holds no .subckt $cell"
    }
    if {$inside} {
        error "the netlist's .subckt $cell has no .ends"
    }
    return $body
}

# Inner nets of a cell, named as in its schematic, added to the ports of its
# subcircuit so that a deck can drive them
proc exposeNets {text cell nets} {
    set lines [split $text \n]
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" [lindex $lines $index]]} {
            if {$start >= 0} {
                error "the netlist defines $cell twice"
            }
            set start $index
        }
    }
    if {$start < 0} {
        error "the netlist holds no .subckt $cell"
    }

    set header [lindex $lines $start]
    set last $start
    while {[regexp {^\+(.*)$} [lindex $lines [expr {$last + 1}]] -> more]} {
        append header " [string trim $more]"
        incr last
    }
    set ports [lrange [words $header] 2 end]

    set found {}
    for {set index [expr {$last + 1}]} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp {^[*.]} $line]} continue
        foreach token [lrange [words [regsub -all {[()]} $line " "]] 1 end] {
            lappend found [string toupper $token]
        }
    }
    foreach net $nets {
        if {[lsearch -exact [lmap port $ports {string toupper $port}] $net] >= 0} {
            error "$cell already has a port $net"
        }
        if {[lsearch -exact $found $net] < 0} {
            error "$cell holds no net $net"
        }
    }

    set joined [concat [lrange $lines 0 [expr {$start - 1}]] [list "$header [join $nets]"] \
        [lrange $lines [expr {$last + 1}] end]]
    return [join $joined \n]
}
