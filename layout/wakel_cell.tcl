# ==============================================================================
# wakel_cell.tcl
# Builds one row cell: layout, GDS and LEF views
# ==============================================================================

proc build_cell {name} {
    set known {wakel_pair wakel_access wakel_bitcell wakel_tapstrip}
    if {$name ni $known} {
        error "WAKEL_CELL is '$name', not one of: $known"
    }
    wakel::load_units
    wakel::plan

    wakel::clear_views $name

    # fresh cell
    if {[cellname list exists $name]} { error "cell $name is already loaded" }
    load $name -silent
    snap internal
    wakel::start
    set width [wakel::draw_[string range $name 6 end]]
    select clear

    wakel::save_views $name layout/wakel_cell.tcl patch_hints
    set um $wakel::rule(grid)
    puts [format "wakel_cell: %s is %.3f by %.3f um" $name \
        [expr {$width * $um}] [expr {[wakel::row_height] * $um}]]
}

# Magic keeps mask hints set from Tcl but saves them without their
# rectangles, so they are written into the saved file here.
proc patch_hints {mag} {
    set channel [open $mag r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^magscale 1 2$} $text]} {
        error "$mag is not in internal units, so its mask hints can't be written"
    }
    foreach layer [array names wakel::hints] {
        set line "string MASKHINTS_$layer"
        set count [regsub -line "^$line *\$" $text "$line $wakel::hints($layer)" text]
        if {$count != 1} { error "$mag holds no $line line" }
    }
    set channel [open $mag w]
    puts -nonewline $channel $text
    close $channel
}

if {[catch {
    if {![info exists env(WAKEL_CELL)]} { error "WAKEL_CELL is not set" }
    source [file join [file dirname [info script]] wakel_draw.tcl]
    build_cell $env(WAKEL_CELL)
} problem]} {
    puts stderr "wakel_cell: $problem"
    exit 1
}
quit -noprompt
