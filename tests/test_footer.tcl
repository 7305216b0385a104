# ==============================================================================
# test_footer.tcl
# Unit tests of the footer's finger and floor plans
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl
foreach file {wakel_draw.tcl wakel_parts.tcl wakel_row.tcl} {
    source [file join layout $file]
}
set failed 0

# ------------------------------------------------------------------------------
# Finger plan
# ------------------------------------------------------------------------------

proc plan_of {total count} {
    set plan [footer::fingers $total $count]
    return [list [dict get $plan width] [dict get $plan count] [dict get $plan segments]]
}

proc reached {total count} {
    set plan [footer::fingers $total $count]
    set fingers [tcl::mathop::+ {*}[dict get $plan segments]]
    return [format %.3f [expr {$fingers * [dict get $plan width]}]]
}

expectReturn fingers_table   {plan_of $footer::size(total) $footer::size(fingers)} {1.25 48 {16 16 16}}
expectReturn fingers_40      {plan_of 60 40} {1.5 40 {20 20}}
expectReturn fingers_uneven  {plan_of 60 50} {1.2 50 {17 17 16}}
expectReturn fingers_one     {plan_of 0.42 1} {0.42 1 1}
expectReturn total_reached   {reached 60 48} 60.000
expectReturn total_uneven    {reached 60 50} 60.000

expectRaise total_text       {footer::fingers sixty 48} {not a positive length}
expectRaise total_missing    {footer::fingers "" 48} {not a positive length}
expectRaise total_negative   {footer::fingers -60 48} {not a positive length}
expectRaise total_zero       {footer::fingers 0 48} {not a positive length}
expectRaise count_zero       {footer::fingers 60 0} {not a positive whole number}
expectRaise count_fraction   {footer::fingers 60 2.5} {not a positive whole number}
expectRaise count_missing    {footer::fingers 60 ""} {not a positive whole number}
expectRaise finger_off_grid  {footer::fingers 60 7} {off the 0.005 um grid}
expectRaise finger_too_short {footer::fingers 60 200} {under the least width}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

# The table's sizes in a plan, with total and count set for the one call
proc plan_with {total count height} {
    set saved [array get footer::size]
    set footer::size(total) $total
    set footer::size(fingers) $count
    set code [catch {footer::plan_cell $height} result]
    array set footer::size $saved
    return -code $code $result
}

set plan [footer::plan_cell 39.2]
expectReturn cell_width {format %.3f [dict get $plan width]} 2.310

# Every segment lies within tap reach of the tap rows on both sides
expectReturn segments_reach {
    set far 0
    foreach segment [dict get $plan segments] {
        lassign $segment y0 count
        set reach [expr {[footer::strip_height $count] / 2 + $wakel::rule(diff_space)}]
        if {$reach > $footer::rule(tap_reach)} { incr far }
    }
    set far
} 0
expectReturn segments_fingers {
    tcl::mathop::+ {*}[lmap segment [dict get $plan segments] {lindex $segment 1}]
} 48

# Keep-outs at the edge shared with the core: n-diffusion, n-well and met1
expectReturn edge_keepouts {
    set pad [expr {$wakel::rule(via1) / 2 + $wakel::rule(via1_end)}]
    list [expr {[dict get $plan left] >= $wakel::rule(nwell_ndiff)}] \
         [expr {[lindex [dict get $plan well_x] 0] >= $footer::rule(nwell_space) - 1e-9}] \
         [expr {[dict get $plan via VGNDV] - $pad >= $wakel::rule(met1_space) - 1e-9}]
} {1 1 1}

expectReturn plan_40_fits {lmap segment [dict get [plan_with 60 40 39.2] segments] {lindex $segment 1}} {20 20}
expectRaise  plan_too_tall {plan_with 120 100 39.2} {needs [0-9.]+ um of height and has 39.200 um}
expectRaise  plan_low_cell {plan_with 60 48 20} {needs [0-9.]+ um of height and has 20.000 um}
expectRaise  height_text   {footer::plan_cell tall} {not a positive length}
expectRaise  height_zero   {footer::plan_cell 0} {not a positive length}

# ------------------------------------------------------------------------------
# Device kinds
# ------------------------------------------------------------------------------

expectReturn kind_driver_pull_up {parts::kinds phvt} {pdiff pmoshvt pdc}
expectReturn kind_standard       {list [parts::kinds n] [parts::kinds p]} {{ndiff nmos ndc} {pdiff pmos pdc}}
expectRaise  kind_unknown        {parts::kinds hvt} {kind n, p or phvt, not 'hvt'}
expectRaise  kind_missing        {parts::kinds ""} {kind n, p or phvt, not ''}

exit [expr {$failed > 0}]
