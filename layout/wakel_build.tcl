# ==============================================================================
# wakel_build.tcl
# Builds the cell that WAKEL_CELL names
# ==============================================================================

# family of each cell, and so its generator layout/wakel_FAMILY.tcl
array set families {
    wakel_pair          cell
    wakel_access        cell
    wakel_bitcell       cell
    wakel_tapstrip      cell
    wakel_array4x4      tile
    wakel_precharge     column
    wakel_column_mux2   column
    wakel_column_mux4   column
    wakel_write_driver  column
    wakel_sense_amp     column
    wakel_periphery     column
    wakel_periphery4    column
    wakel_column16      tile
    wakel_column16_mux4 tile
    wakel_core16x16     tile
    wakel_row_decoder   row
    wakel_footer        row
}

# The family files are sourced at global level, because the tile family keeps
# its tables in global variables.
if {[catch {
    if {![info exists env(WAKEL_CELL)]} { error "WAKEL_CELL is not set" }
    set name $env(WAKEL_CELL)
    if {![info exists families($name)]} {
        error "WAKEL_CELL is '$name', not one of: [lsort [array names families]]"
    }
    set family $families($name)
    set folder [file dirname [info script]]
    set generator [file join $folder wakel_$family.tcl]
    if {![file isfile $generator]} {
        error "$name is a cell of the $family family, but its generator $generator is missing"
    }
    source [file join $folder wakel_draw.tcl]
    source [file join $folder wakel_parts.tcl]
    source $generator
    build_$family $name
} problem]} {
    puts stderr "wakel_build: $problem"
    exit 1
}
quit -noprompt
