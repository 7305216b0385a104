# ==============================================================================
# tapstrip_ports.tcl
# Port check of a device-free tap strip
# ==============================================================================

# usage: tclsh checks/tapstrip_ports.tcl LAYOUT.mag SCHEMATIC.spice
#
# The sign-off's LVS refuses a schematic without devices, so this check stands
# in for it on the tap strip. Magic extracts the layout, and the extracted
# subcircuit must have exactly the schematic's ports, in order, with no two of
# them shorted and no device.

proc fail {message} {
    puts "FAIL tapstrip_ports: $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh checks/tapstrip_ports.tcl LAYOUT.mag SCHEMATIC.spice"
}
lassign $argv layout schematic
foreach path [list $layout $schematic] {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path is missing or empty"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}

# ------------------------------------------------------------------------------
# Schematic ports
# ------------------------------------------------------------------------------

set cell [file rootname [file tail $layout]]
set handle [open $schematic]
set text [read $handle]
close $handle
if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> expected]} {
    fail "$schematic holds no .subckt $cell"
}
set expected [regexp -all -inline {\S+} $expected]

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

set folder [file normalize build/checks/$cell]
file delete -force $folder
file mkdir $folder
file copy $layout $folder/$cell.mag
set script [open $folder/extract.tcl w]
puts $script "if {\[catch {
    load $cell
    select top cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
}\]} { quit -noprompt 1 }
quit -noprompt"
close $script

set magicrc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set code [catch {exec sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' extract.tcl </dev/null" 2>@1} log]
set handle [open $folder/magic.out w]
puts $handle $log
close $handle
if {[regexp {Ports "(\S+)" and "(\S+)" are electrically shorted} $log -> first second]} {
    fail "ports $first and $second are shorted in $layout"
}
if {[regexp -line {^(Error|.*Cannot open|.*not found|.*format error).*$} $log line]} {
    fail "Magic: [string trim $line]"
}
if {![file isfile $folder/$cell.spice]} {
    fail "Magic wrote no netlist for $layout (see $folder/magic.out)"
}

# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

set handle [open $folder/$cell.spice]
set text [read $handle]
close $handle
if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s*(.*)\$" $text -> found]} {
    fail "the extracted netlist of $layout holds no .subckt $cell"
}
set found [regexp -all -inline {\S+} $found]
if {$found ne $expected} {
    fail "extracted ports '$found' differ from the schematic's '$expected'"
}
set devices [regexp -all -line -nocase {^[xmrcdq]\S*\s} $text]
if {$devices} {
    fail "$layout holds $devices extracted devices where the schematic has none"
}
puts "PASS tapstrip_ports: $cell has the ports $expected, none shorted and no device"
