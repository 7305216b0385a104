# ==============================================================================
# wakel_row.tcl
# Row decoder with word-line drivers beside the array
# ==============================================================================

source [file join [file dirname [info script]] wakel_cell.tcl]

namespace eval row {
    namespace path ::parts
    variable cells {wakel_row_decoder wakel_footer}
    variable rows 16
    variable width 5.80
    variable pitch
    variable frame
    variable lanes
    variable landings
}

# ------------------------------------------------------------------------------
# Footer sizes
# ------------------------------------------------------------------------------

namespace eval footer {
    namespace path {::parts ::tcl::mathfunc}
    variable rows 16
    variable plan
    variable stacks
}

# Device sizes of the gated-ground footer in um. The footer nfet's total
# width is split into equal fingers. The driver's pull-up is off through
# standby, so it is a high-threshold device, which leaks about a thousandth
# of a standard one of the same width, widened to keep the wake-up time.
array set footer::size {
    total    60.0
    fingers  48
    clamp    0.42
    pfet     4.9
    nfet     1.0
    length   0.15
}

# Rules the footer adds, in um. The core's n-well bands end at the shared
# edge, so the footer's own well keeps the full well spacing from it.
# tap_reach holds every diffusion point nearer a tap than the tap rule of
# checks/tap_distance.py (5.30 um).
array set footer::rule {
    nwell_space  1.27
    mcon_space   0.19
    met3_space   0.30
    tap_reach    5.00
}

# ------------------------------------------------------------------------------
# Word lines and sizes
# ------------------------------------------------------------------------------

# The two predecode lines that row r's NAND takes, first group then second
proc row::stage_lines {r} {
    return [list PA[expr {$r % 4}] PB[expr {$r / 4}]]
}

# Word-line driver size. A word line carries 32 access gates and about
# 45 um of met1, some 30 fF. The pull-up is the weaker side at ss, so the
# well steps down under the inverter to give each pfet finger 0.97 um, room
# for three cuts, against 0.49 um for the nfet. Six fingers (5.82 and
# 2.94 um) swing 30 fF from 10 to 90 % in 134 ps rising and 121 ps falling
# at ss in the schematic, and in about 175 and 160 ps once extracted. The
# stage's own NAND then limits the rise, and a seventh finger gains little.
namespace eval row {
    variable fingers 6
}

# Rows of each kind in um, from the row's rail edge. pad is the y of the
# gate contacts between the strips, and well the lower edge of the n-well.
# The stage's inverter has strips of its own under the lower well.
array set row::kinds {
    stage      {pad 1.15 well 1.215 ncuts 1 pcuts 2 inverter {well 1.065 bar 1.09 pcuts 3}}
    predecode  {height 2.235 pad 1.03 well 1.13 ncuts 1 pcuts 1}
}

# The predecoder, bottom row first. Each gate is {kind x inputs output}, x
# being its first contact. The lanes and tracks below were found for these
# places by a search outside the generator, and must be found again when a
# gate moves. The generator checks the lanes, and the sign-off's DRC the
# tracks.
set row::predecoder {
    {{nor 0.825 {ADDR4 ADDR3} PB0} {inv 2.205 ADDR3 ADDR3B}
     {nor 3.155 {ADDR3B ADDR4} PB1} {inv 4.535 ADDR4 ADDR4B}}
    {{nor 1.93 {ADDR3 ADDR4B} PB2} {nor 3.775 {ADDR3B ADDR4B} PB3}}
    {{and2 0.825 {WLEN S0} PA0} {nor 3.655 {ADDR2 ADDR1} S0} {inv 5.035 ADDR1 ADDR1B}}
    {{and2 0.825 {WLEN S1} PA1} {nor 3.655 {ADDR2 ADDR1B} S1} {inv 5.035 ADDR2 ADDR2B}}
    {{and2 0.825 {WLEN S2} PA2} {nor 3.655 {ADDR2B ADDR1} S2}}
    {{and2 0.825 {WLEN S3} PA3} {nor 3.655 {ADDR2B ADDR1B} S3}}
}

# The lane of every predecoder pin, in the order of the table above. Lane A
# runs next to the ground rail, C along the gate contacts, B next to VPWR.
set row::predecoder_lanes {
    {A B C C C C B A A B}
    {C A A C B C}
    {A B A C B C C A}
    {A B C A B C A A}
    {A B C A B C}
    {A B A A B C}
}

# Vertical met2 tracks in um
array set row::tracks {
    VPWR    0.2
    VGND    0.62
    PB0     1.095
    WLEN    1.455
    ADDR3   1.845
    PA3     1.925
    PB2     2.35
    ADDR4   2.51
    PA1     2.7
    PA2     3.11
    ADDR2   3.125
    ADDR3B  3.515
    PA0     3.545
    PB1     3.93
    ADDR1B  4.36
    ADDR4B  4.42
    ADDR1   4.785
    PB3     5.16
    ADDR2B  5.5
}

# ------------------------------------------------------------------------------
# Row frame
# ------------------------------------------------------------------------------

# Band of one row kind in um: strips, lanes and the stage inverter's own
proc row::band_of {kind height} {
    variable kinds
    set band [dict merge {height 0} $kinds($kind)]
    dict set band height $height
    set h [expr {[r licon] / 2}]
    set end [expr {[r poly_endcap] + [r poly_space] / 2}]
    set pad [dict get $band pad]
    dict set band n [list $end [expr {$pad - $h - [r pcon_ndiff]}]]
    dict set band p [list [expr {$pad + $h + [r pcon_pdiff]}] [expr {$height - $end}]]
    set lane [expr {[r rail] + [r met1_space] + [r via1] / 2}]
    dict set band lanes [list A $lane C $pad B [expr {$height - $lane}]]
    if {[dict exists $band inverter]} {
        set well [dict get $band inverter well]
        dict set band inverter n [list $end [expr {$well - [r nwell_ndiff]}]]
        dict set band inverter p [list [expr {$well + [r nwell_pdiff]}] [expr {$height - $end}]]
    }
    foreach side {n p} {
        lassign [dict get $band $side] low high
        if {$high - $low < [r gate_width]} { error "the $kind row leaves $side devices under the least width" }
    }
    return $band
}

# Device widths of a row kind: {nfet pfet}
proc row::widths {band {part ""}} {
    if {$part ne ""} { set band [dict merge $band [dict get $band $part]] }
    lassign [dict get $band n] n0 n1
    lassign [dict get $band p] p0 p1
    return [list [expr {$n1 - $n0}] [expr {$p1 - $p0}]]
}

# Opens a row at y0 in um. Odd rows and the predecoder rows that face them
# are flipped, so that neighbours share a rail.
proc row::open_row {y0 band flipped name} {
    variable frame
    set frame [dict create y0 $y0 height [dict get $band height] flipped $flipped name $name band $band]
}

# row y to cell y
proc row::Y {y} {
    variable frame
    set y0 [dict get $frame y0]
    if {[dict get $frame flipped]} { return [expr {$y0 + [dict get $frame height] - $y}] }
    return [expr {$y0 + $y}]
}

proc row::box {layer x1 y1 x2 y2} {
    rect $layer $x1 [Y $y1] $x2 [Y $y2]
}

proc row::li_column {x y1 y2} {
    set h [expr {[r licon] / 2}]
    box li [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# li over the cuts of one contact, with its end overlap along the column
proc row::contact {x rows} {
    set reach [expr {[r licon] / 2 + [r li_licon_end]}]
    li_column $x [expr {[lindex $rows 0] - $reach}] [expr {[lindex $rows end] + $reach}]
}

# A strip of devices between y1 and y2 with its contacts and li. Returns the
# cut rows, in row y.
proc row::strip_at {kind y1 y2 contacts gates cuts} {
    set low [expr {min([Y $y1], [Y $y2])}]
    set rows [strip $kind $low [expr {$y2 - $y1}] $contacts [lmap x $gates {list $x [r gate_length]}] $cuts]
    set rows [lsort -real [lmap y $rows {expr {[Y 0] < [Y 1] ? $y - [Y 0] : [Y 0] - $y}}]]
    foreach x $contacts { contact $x $rows }
    return $rows
}

# A gate line across both strips of a band
proc row::gate_line {x n p} {
    set half [expr {[r gate_length] / 2}]
    set cap [r poly_endcap]
    box poly [expr {$x - $half}] [expr {[lindex $n 0] - $cap}] [expr {$x + $half}] [expr {[lindex $p 1] + $cap}]
}

# A gate contact at row y, with an mcon when a lane takes it
proc row::pad {x y {mcon 1}} {
    gate_contact $x [Y $y] $mcon y y
}

# li from a contact at row y to an mcon on the rail at edge (0 or the top)
proc row::to_rail {x y edge} {
    variable frame
    set rail [expr {$edge == 0 ? [r rail_cut] : [dict get $frame height] - [r rail_cut]}]
    li_column $x [expr {min($y, $rail) - [r licon] / 2}] [expr {max($y, $rail) + [r licon] / 2}]
    via_m1 $x [Y $rail]
}

# Rails, wells and taps of one row. The rails stop a met1 space short of the
# right edge, but VPWR in a stage row runs on into the array's.
proc row::rails {} {
    variable frame
    variable width
    set band [dict get $frame band]
    set height [dict get $frame height]
    set rail [r rail]
    set stage [expr {[dict get $frame name] eq "stage"}]
    set ground_end [expr {$width - [r met1_space]}]
    set power_end [expr {$stage ? $width : $ground_end}]
    box m1 0 0 $ground_end $rail
    box m1 0 [expr {$height - $rail}] $power_end $height
    box nwell 0 [dict get $band well] $width $height

    # Taps at the left end, with the well's overlap of the n-tap from the edge
    set edge [expr {[r diff_space] / 2}]
    set x1 [r nwell_ntap]
    set x2 [expr {$x1 + [r licon] + 2 * [r diff_licon]}]
    set y_ptap [expr {$edge + [r licon] / 2 + [r tap_licon_end]}]
    tap p $x1 $x2 [Y $y_ptap] [Y [r rail_cut]]
    tap n $x1 $x2 [Y [expr {$height - $y_ptap}]] [Y [expr {$height - [r rail_cut]}]]
    return [expr {$x2 + [r diff_space]}]
}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

# Each gate returns its pins as {net in|out x}: an input is its gate contact
# at the pad row, an output a contact column that spans the lanes.

proc row::pitch_of {} { return [expr {[r licon] + 2 * [r licon_gate] + [r gate_length]}] }

# Source contacts run to the rails and drains stay between the strips
proc row::sources {contacts rows_n rows_p} {
    foreach x $contacts {
        to_rail $x [lindex $rows_n 0] 0
        to_rail $x [lindex $rows_p end] [dict get $row::frame height]
    }
}

# The pad of an input sits 0.2 um off its gate, over the free contact
# column, so that its li clears the output column and its mcon clears an
# output mcon on the pad row.
proc row::inv {c0 in out} {
    variable frame
    set band [dict get $frame band]
    set step [expr {[pitch_of] / 2}]
    set g [expr {$c0 + $step}]
    set c1 [expr {$c0 + 2 * $step}]
    set n [dict get $band n]
    set p [dict get $band p]
    set rn [strip_at n {*}$n [list $c0 $c1] [list $g] [dict get $band ncuts]]
    set rp [strip_at p {*}$p [list $c0 $c1] [list $g] [dict get $band pcuts]]
    gate_line $g $n $p
    sources [list $c0] $rn $rp
    li_column $c1 [lindex $rn 0] [lindex $rp end]
    set x_pad [expr {$g - 0.2}]
    pad $x_pad [dict get $band pad]
    return [list [list $in in $x_pad] [list $out out $c1]]
}

# NOR2: nfets in parallel from Y at the middle contact, pfets in series from
# VPWR at the first contact to Y at the last. Y runs from the middle nfet
# contact over the pfets' series node to li along the VPWR rail.
proc row::nor {c0 a b out} {
    variable frame
    set band [dict get $frame band]
    set height [dict get $frame height]
    set step [expr {[pitch_of] / 2}]
    set ga [expr {$c0 + $step}]
    set c1 [expr {$c0 + 2 * $step}]
    set gb [expr {$c1 + $step}]
    set c2 [expr {$c1 + 2 * $step}]
    set n [dict get $band n]
    set p [dict get $band p]
    set rn [strip_at n {*}$n [list $c0 $c1 $c2] [list $ga $gb] [dict get $band ncuts]]
    set rp [strip_at p {*}$p [list $c0 $c2] [list $ga $gb] [dict get $band pcuts]]
    gate_line $ga $n $p
    gate_line $gb $n $p
    to_rail $c0 [lindex $rn 0] 0
    to_rail $c2 [lindex $rn 0] 0
    to_rail $c0 [lindex $rp end] $height

    set h [expr {[r licon] / 2}]
    set run [expr {$height - [r li_space] / 2}]
    li_column $c1 [lindex $rn 0] $run
    li_column $c2 [lindex $rp 0] $run
    box li [expr {$c1 - $h}] [expr {$run - 2 * $h}] [expr {$c2 + $h}] $run
    set pad [dict get $band pad]
    pad [expr {$ga - 0.2}] $pad
    pad [expr {$gb + 0.2}] $pad
    return [list [list $a in [expr {$ga - 0.2}]] [list $out out $c1] [list $b in [expr {$gb + 0.2}]]]
}

# AND2: a NAND2 and an inverter of the given fingers. The NAND's nfets run
# in series from VGND at the first contact to its output at the last, and
# its pfets share the middle contact. The output passes under the nfets in
# li along the VGND rail and rises to the inverter's gate contact.
proc row::and2 {c0 a b out fingers} {
    variable frame
    set band [dict get $frame band]
    set height [dict get $frame height]
    set stage [dict exists $band inverter]
    set step [expr {[pitch_of] / 2}]
    set h [expr {[r licon] / 2}]
    set ga [expr {$c0 + $step}]
    set c1 [expr {$c0 + 2 * $step}]
    set gb [expr {$c1 + $step}]
    set c2 [expr {$c1 + 2 * $step}]
    set n [dict get $band n]
    set p [dict get $band p]
    set pad [dict get $band pad]

    # NAND2
    set rn [strip_at n {*}$n [list $c0 $c2] [list $ga $gb] [dict get $band ncuts]]
    set rp [strip_at p {*}$p [list $c0 $c1 $c2] [list $ga $gb] [dict get $band pcuts]]
    gate_line $ga $n $p
    gate_line $gb $n $p
    to_rail $c0 [lindex $rn 0] 0
    to_rail $c0 [lindex $rp end] $height
    to_rail $c2 [lindex $rp end] $height
    set x_a [expr {$ga - 0.125}]
    set x_b [expr {$gb + 0.125}]
    pad $x_a $pad
    pad $x_b $pad

    # Inverter. Under the stage's lower well its gate contact needs the pfet
    # spacing sideways, so it sits in the gap before the strips. In the
    # predecoder it sits over the first source, between the strips.
    if {$stage} {
        set inverter [dict merge $band [dict get $band inverter]]
        set x_pc [expr {$x_b + 2 * ($h + [r poly_licon]) + [r poly_space]}]
        set x_rise $x_pc
        set s0 [expr {$x_pc + $h + [r pcon_pdiff] + $h + [r diff_licon]}]
        set y_bar [dict get $band inverter bar]
    } else {
        set inverter $band
        set x_rise [expr {$x_b + 2 * $h + [r li_space]}]
        set x_pc [expr {$x_rise + 2 * $h + [r li_space]}]
        set s0 $x_pc
        set y_bar $pad
    }
    set contacts {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend contacts [expr {$s0 + 2 * $k * $step}]
        if {$k < $fingers} { lappend gates [expr {$s0 + (2 * $k + 1) * $step}] }
    }
    set ni [dict get $inverter n]
    set pi [dict get $inverter p]
    set rni [strip_at n {*}$ni $contacts $gates [dict get $inverter ncuts]]
    set rpi [strip_at p {*}$pi $contacts $gates [dict get $inverter pcuts]]
    foreach g $gates { gate_line $g $ni $pi }
    set half [expr {[r gate_length] / 2}]
    box poly [expr {$x_pc - $h - [r poly_licon]}] [expr {$y_bar - $half}] \
             [expr {[lindex $gates end] + $half}] [expr {$y_bar + $half}]
    pad $x_pc $pad 0

    # Over the first source the gate contact's pad comes within a poly space
    # of the first gate, so the two are joined across the pad's height.
    if {!$stage} {
        set tall [expr {$h + [r poly_licon_end]}]
        box poly $x_pc [expr {$pad - $tall}] [lindex $gates 0] [expr {$pad + $tall}]
    }
    set drains {}
    foreach x $contacts k [lsearch -all $contacts *] {
        if {$k % 2} {
            li_column $x [lindex $rni 0] [lindex $rpi end]
            lappend drains $x
        } else {
            sources [list $x] $rni $rpi
        }
    }

    # NAND output: both output contacts down to li along the VGND rail, then
    # up to the inverter's gate contact
    set run [expr {[r li_space] / 2}]
    set run_top [expr {$run + 2 * $h}]
    li_column $c1 $run [lindex $rp 0]
    li_column $c2 $run [lindex $rn 0]
    box li [expr {$c1 - $h}] $run [expr {$x_rise + $h}] $run_top
    li_column $x_rise $run $pad
    if {!$stage} {
        box li [expr {$c2 - $h}] $run [expr {$x_rise + $h}] [expr {[lindex $rn end] + $h + [r li_licon_end]}]
        box li [expr {$x_rise - $h}] [expr {$pad - $h}] [expr {$x_pc + $h}] [expr {$pad + $h}]
    }

    set pins [list [list $a in $x_a] [list $b in $x_b]]
    foreach x $drains { lappend pins [list $out out $x] }
    return [list $pins $contacts]
}

# ------------------------------------------------------------------------------
# Lanes and tracks
# ------------------------------------------------------------------------------

# met1 of one pin on lane at row y, kept for the overlap check
proc row::claim {lane net x1 x2} {
    variable frame
    variable lanes
    lappend lanes([dict get $frame y0],$lane) [list $x1 $x2 $net]
    set y [dict get $frame band lanes $lane]
    set e [expr {[r via1] / 2}]
    box m1 $x1 [expr {$y - $e}] $x2 [expr {$y + $e}]
}

# Joins one pin to its lane: an input drops from its gate contact, an output
# gets an mcon on its contact column
proc row::join_pin {pin lane} {
    variable frame
    lassign $pin net dir x
    set band [dict get $frame band]
    set y [dict get $band lanes $lane]
    set h [expr {[r licon] / 2}]
    if {$dir eq "in"} {
        set side [expr {$h + [r met1_mcon]}]
        set pad [dict get $band pad]
        box m1 [expr {$x - $side}] [expr {min($y, $pad)}] [expr {$x + $side}] [expr {max($y, $pad)}]
        return [list [expr {$x - $side}] [expr {$x + $side}]]
    }
    via_m1 $x [Y $y]
    set reach [expr {$h + [r met1_mcon_end]}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# via1 from a lane up to its met2 track
proc row::land {net x lane} {
    variable frame
    variable landings
    set y [Y [dict get $frame band lanes $lane]]
    wakel::cut via1 [u $x] [u $y]
    set v [expr {[r via1] / 2}]
    rect m2 [expr {$x - $v}] [expr {$y - $v - [r via1_end]}] [expr {$x + $v}] [expr {$y + $v + [r via1_end]}]
    lappend landings($net) $y
}

# Wires every pin of a row: a pin whose net has a track runs along its lane
# to a via on the track, and the pins of a net without one share a lane.
proc row::wire {pins lanes_of} {
    variable tracks
    set v [expr {[r via1] / 2 + [r via1_end]}]
    foreach pin $pins lane $lanes_of {
        lassign $pin net dir x
        lassign [join_pin $pin $lane] x1 x2
        if {[info exists tracks($net)]} {
            set t $tracks($net)
            claim $lane $net [expr {min($x1, $t - $v)}] [expr {max($x2, $t + $v)}]
            land $net $t $lane
        } else {
            lappend locals($net,$lane) $x1 $x2
        }
    }
    foreach key [array names locals] {
        lassign [split $key ,] net lane
        set xs [lsort -real $locals($key)]
        claim $lane $net [lindex $xs 0] [lindex $xs end]
    }
    set used [lsort -unique [lmap key [array names locals] {lindex [split $key ,] 0}]]
    foreach net $used {
        if {[llength [array names locals $net,*]] > 1} { error "$net takes more than one lane" }
    }
}

# Lane pieces of different nets, and the gate contacts on lane C, must keep
# the met1 spacing.
proc row::check_lanes {} {
    variable lanes
    variable width
    set edge [expr {$width - [r met1_space]}]
    foreach key [array names lanes] {
        foreach one $lanes($key) {
            if {[lindex $one 1] > $edge + 1e-9} { error "lane $key: [lindex $one 2] comes within a met1 space of the right edge" }
        }
        foreach one $lanes($key) {
            lassign $one left1 right1 net1
            foreach other $lanes($key) {
                lassign $other left2 right2 net2
                if {$net1 eq $net2 || $left2 < $left1} continue
                set gap [expr {$left2 - $right1}]
                if {$gap < [r met1_space] - 1e-9} {
                    error "lane $key: $net1 and $net2 are [format %.3f $gap] um apart"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Decoder
# ------------------------------------------------------------------------------

proc row::draw_decoder {} {
    variable rows
    variable width
    variable pitch
    variable fingers
    variable predecoder
    variable predecoder_lanes
    variable tracks
    variable landings
    variable lanes
    array unset lanes
    array unset landings
    set stage_band [band_of stage $pitch]
    set band [band_of predecode [dict get $row::kinds(predecode) height]]
    set low [dict get $band height]

    # Predecoder, flipped so that its top row meets row 0 on VGND
    set count [llength $predecoder]
    set base [expr {$count * $low}]
    set pads {}
    foreach gates $predecoder lanes_of $predecoder_lanes k [lsearch -all $predecoder *] {
        open_row [expr {$k * $low}] $band [expr {($count - $k) % 2}] predecode
        set first [rails]
        set pins {}
        foreach gate $gates {
            lassign $gate kind x inputs output
            if {$x < $first} { error "$output lies over the taps" }
            switch $kind {
                inv  { lappend pins {*}[inv $x $inputs $output] }
                nor  { lappend pins {*}[nor $x {*}$inputs $output] }
                and2 { lappend pins {*}[lindex [and2 $x {*}$inputs $output 2] 0] }
            }
        }
        if {[llength $pins] != [llength $lanes_of]} {
            error "predecoder row $k has [llength $pins] pins and [llength $lanes_of] lanes"
        }
        foreach pin $pins {
            lassign $pin net dir x
            if {$dir eq "in"} { claim_pad $net $x }
        }
        wire $pins $lanes_of
    }

    # Output stages, stacked like the array's rows
    for {set r 0} {$r < $rows} {incr r} {
        set y0 [expr {$base + $r * $pitch}]
        open_row $y0 $stage_band [expr {$r % 2}] stage
        set first [rails]
        lassign [stage_lines $r] line_a line_b
        lassign [and2 [expr {$first + [r licon] / 2 + [r diff_licon]}] $line_a $line_b WL$r $fingers] pins contacts
        wire [lrange $pins 0 1] {A B}
        stage_well $contacts
        word_line $r [lrange $pins 2 end]
    }
    check_lanes

    # tracks between their lowest and highest vias, ports from the lower edge
    set top [expr {$base + $rows * $pitch}]
    set e [expr {[r via1] / 2 + [r via1_end]}]
    foreach net [array names landings] {
        set ys [lsort -real $landings($net)]
        set y1 [expr {[regexp {^(ADDR\d|WLEN)$} $net] ? 0 : [lindex $ys 0] - $e}]
        set w [expr {[r met2_width] / 2}]
        rect m2 [expr {$tracks($net) - $w}] $y1 [expr {$tracks($net) + $w}] [expr {[lindex $ys end] + $e}]
    }
    power_straps $count $low $base $top
    return [list $base $top]
}

# Lane C carries the gate contacts' own met1
proc row::claim_pad {net x} {
    variable frame
    variable lanes
    set side [expr {[r licon] / 2 + [r met1_mcon]}]
    lappend lanes([dict get $frame y0],C) [list [expr {$x - $side}] [expr {$x + $side}] $net]
}

# The stage's well steps down under the inverter and back up before the
# right edge, where it meets the array's at the bitcell's band.
proc row::stage_well {contacts} {
    variable frame
    set band [dict get $frame band]
    set end [expr {[r licon] / 2 + [r diff_licon]}]
    set left [expr {[lindex $contacts 0] - $end - [r nwell_pdiff]}]
    set right [expr {[lindex $contacts end] + $end + [r nwell_pdiff]}]
    box nwell $left [dict get $band inverter well] $right [dict get $band well]
}

# The word line leaves every drain at the pad row and runs in met1 to the
# right edge, where it meets the bitcell's word line.
proc row::word_line {r pins} {
    variable frame
    variable width
    set pad [dict get $frame band pad]
    set h [expr {[r licon] / 2}]
    set side [expr {$h + [r met1_mcon]}]
    foreach pin $pins {
        lassign $pin net dir x
        via_m1 $x [Y $pad]
    }
    set x1 [expr {[lindex $pins 0 2] - $h - [r met1_mcon_end]}]
    box m1 $x1 [expr {$pad - $side}] $width [expr {$pad + $side}]
}

# Two met2 straps join every VGND and every VPWR rail
proc row::power_straps {count low base top} {
    variable tracks
    variable rows
    variable pitch
    set edges {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend edges [expr {$k * $low}] [expr {($count - $k) % 2 ? "VPWR" : "VGND"}]
    }
    for {set r 1} {$r <= $rows} {incr r} {
        lappend edges [expr {$base + $r * $pitch}] [expr {$r % 2 ? "VPWR" : "VGND"}]
    }
    set v [expr {[r via1] / 2}]
    set e [expr {$v + [r via1_end]}]
    foreach {y net} $edges {
        set y [expr {$y == 0 ? $e : ($y >= $top - 1e-9 ? $top - $e : $y)}]
        set x $tracks($net)
        wakel::cut via1 [u $x] [u $y]
        rect m2 [expr {$x - $v}] [expr {$y - $e}] [expr {$x + $v}] [expr {$y + $e}]
    }
    set w [expr {[r met2_width] / 2}]
    foreach net {VGND VPWR} {
        rect m2 [expr {$tracks($net) - $w}] 0 [expr {$tracks($net) + $w}] $top
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc row::ports {base top} {
    variable rows
    variable pitch
    variable tracks
    variable width
    set order {ADDR1 ADDR2 ADDR3 ADDR4 WLEN}
    for {set r 0} {$r < $rows} {incr r} { lappend order WL$r }
    lappend order VPWR VGND
    set stage [band_of stage $pitch]
    set pad [dict get $stage pad]
    foreach net {ADDR1 ADDR2 ADDR3 ADDR4 WLEN} {
        port $net m2 $tracks($net) 0.3 $order signal input
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r % 2 ? $base + ($r + 1) * $pitch - $pad : $base + $r * $pitch + $pad}]
        port WL$r m1 [expr {$width - 0.3}] $y $order signal output
    }
    set middle [expr {$top / 2}]
    port VPWR m2 $tracks(VPWR) $middle $order power
    port VGND m2 $tracks(VGND) $middle $order ground
}

# ------------------------------------------------------------------------------
# Footer plan
# ------------------------------------------------------------------------------

proc footer::pitch {} {
    variable size
    return [expr {[r licon] + 2 * [r licon_gate] + $size(length)}]
}

# Diffusion height of a strip of count horizontal fingers
proc footer::strip_height {count} {
    return [expr {$count * [pitch] + [r licon] + 2 * [r diff_licon_end]}]
}

# Splits total um into count equal fingers, in segments short enough that
# every point of a segment lies within tap reach of the tap rows at its
# ends. Returns the finger width, the count and the fingers of each segment.
proc footer::fingers {total count} {
    variable rule
    if {![string is double -strict $total] || $total <= 0} {
        error "the footer's total width is '$total', not a positive length in um"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "the footer's finger count is '$count', not a positive whole number"
    }
    set steps [expr {double($total) / $count / [r grid]}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$total um in $count fingers is [format %.4f [expr {double($total) / $count}]] um a finger, off the [r grid] um grid"
    }
    set width [um [expr {int(round($steps))}]]
    if {$width < [r gate_width] - 1e-9} {
        error "$total um in $count fingers is $width um a finger, under the least width of [r gate_width] um"
    }

    set most [expr {int(floor((2 * ($rule(tap_reach) - [r diff_space]) - [strip_height 0]) / [pitch] + 1e-9))}]
    if {$most < 1} { error "a tap reach of $rule(tap_reach) um leaves no room for a finger between tap rows" }
    set segments [expr {($count + $most - 1) / $most}]
    set split {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend split [expr {$count / $segments + ($k < $count % $segments)}]
    }
    return [dict create width $width count $count segments $split]
}

# Places every part in um, x from the edge shared with the core and y up
# from the bottom edge. Fails when the parts do not fit the height.
proc footer::plan_cell {height} {
    variable size
    variable rule
    if {![string is double -strict $height] || $height <= 0} {
        error "the footer's height is '$height', not a positive length in um"
    }
    foreach key {clamp pfet nfet} {
        wakel::units "the footer's $key width" $size($key)
        if {$size($key) < [r gate_width] - 1e-9} { error "the footer's $key is under the least width" }
    }
    wakel::units "the footer's gate length" $size(length)
    if {$size(length) < [r gate_length] - 1e-9} { error "the footer's gate length is under the least length" }
    set fingers [fingers $size(total) $size(fingers)]
    set h [expr {[r licon] / 2}]
    set end [expr {$h + [r diff_licon]}]

    # Columns. The n-diffusion keeps the n-well spacing from the core's
    # wells at the edge. The driver's drain and the gate spine share one
    # column, which carries GATE up the cell in li.
    set left [r nwell_ndiff]
    set right [expr {$left + [dict get $fingers width]}]
    set step [expr {$h + [r licon_gate] + $size(length) / 2}]
    set drain [max [expr {$rule(nwell_space) + [r nwell_pdiff] + $end + 2 * $step}] \
                   [expr {$right + [r pcon_ndiff] + $h}]]
    set gate [expr {$drain - $step}]
    set source [expr {$drain - 2 * $step}]
    set well_x [list [expr {$source - $end - [r nwell_pdiff]}] [expr {$drain + $end + [r nwell_pdiff]}]]
    set width [max [lindex $well_x 1] \
                   [expr {$drain + $h + [r poly_licon] + [r poly_space] / 2}] \
                   [expr {$drain + $h + [r li_space] / 2}]]
    set stby [expr {$source - $end - [r pcon_pdiff] - $h}]

    # met3: VGNDV from the shared edge, VGND to the right, split over the
    # middle of the fingers
    set half_space [expr {$rule(met3_space) / 2}]
    set middle [expr {($left + $right) / 2}]
    set vgndv [list 0 [expr {$middle - $half_space}]]
    set vgnd [list [expr {$middle + $half_space}] [expr {$width - $half_space}]]
    set x_vgndv [grid_floor [expr {[lindex $vgndv 1] / 2}]]
    set x_vgnd [grid_floor [expr {([lindex $vgnd 0] + [lindex $vgnd 1]) / 2}]]
    set pad [expr {[r via1] / 2 + [r via1_end]}]
    set landing [expr {[r via2] / 2 + [r via2_end]}]
    if {$x_vgndv - $pad < [r met1_space] || $x_vgndv - $landing < [r met2_space]} {
        error "the VGNDV vias come within a metal space of the shared edge"
    }
    foreach strip [list $vgndv $vgnd] x [list $x_vgndv $x_vgnd] {
        if {$x + $landing > [lindex $strip 1] || $x - $landing < [lindex $strip 0]} {
            error "a met3 strip of [format %.3f [expr {[lindex $strip 1] - [lindex $strip 0]}]] um is too narrow for its vias"
        }
    }

    # Rows, bottom up: a tap row, the driver's nfet, its pfet and n-tap in
    # the n-well, then the footer's segments between tap rows, and the clamp
    set tall [expr {[r licon] + 2 * [r tap_licon_end]}]
    set y [expr {[r diff_space] / 2}]
    set taps [list [expr {$y + $tall / 2}]]
    set n0 [expr {$y + $tall + [r diff_space]}]
    set n1 [expr {$n0 + $size(nfet)}]
    set y_stby [expr {$n1 + [r pcon_ndiff] + $h}]
    set p0 [max [expr {$n1 + [r nwell_ndiff] + [r nwell_pdiff]}] [expr {$y_stby + $h + [r pcon_pdiff]}]]
    set p1 [expr {$p0 + $size(pfet)}]
    set ntap [expr {$p1 + [r diff_space] + $tall / 2}]
    set well_y [list [expr {$p0 - [r nwell_pdiff]}] [expr {$ntap + $tall / 2 + [r nwell_ntap]}]]
    set tap [expr {[lindex $well_y 1] + [r ptap_nwell] + $tall / 2}]
    lappend taps $tap
    set y [max [expr {$tap + $tall / 2 + [r diff_space]}] [expr {[lindex $well_y 1] + [r nwell_ndiff]}]]
    set segments {}
    foreach count [dict get $fingers segments] {
        lappend segments [list $y $count]
        set tap [expr {$y + [strip_height $count] + [r diff_space] + $tall / 2}]
        lappend taps $tap
        set y [expr {$tap + $tall / 2 + [r diff_space]}]
    }
    set clamp $y
    set top [expr {$clamp + [strip_height 1] + [r diff_space] / 2}]
    if {$top > $height + 1e-9} {
        error "the footer needs [format %.3f $top] um of height and has [format %.3f $height] um"
    }

    return [dict create fingers $fingers height $height width $width left $left right $right \
        source $source gate $gate drain $drain stby $stby well_x $well_x well_y $well_y \
        vgndv $vgndv vgnd $vgnd via [dict create VGNDV $x_vgndv VGND $x_vgnd] \
        taps $taps tall $tall nfet [list $n0 $n1] pfet [list $p0 $p1] y_stby $y_stby ntap $ntap \
        segments $segments clamp $clamp]
}

proc footer::grid_floor {length} {
    return [um [expr {int(floor($length / [r grid] + 1e-6))}]]
}

# count centres at pitch, centred on centre and on the grid
proc footer::spread {centre count pitch} {
    set places {}
    for {set k 0} {$k < $count} {incr k} {
        lappend places [grid_floor [expr {$centre + ($k - ($count - 1) / 2.0) * $pitch}]]
    }
    return $places
}

# As many centres at pitch as fit between x1 and x2 for a cut of side
# licon, each end kept margin inside
proc footer::across {x1 x2 pitch margin} {
    set room [expr {$x2 - $x1 - 2 * $margin - [r licon]}]
    if {$room < -1e-9} { error "[format %.3f [expr {$x2 - $x1}]] um holds no cut" }
    set count [expr {int(floor($room / $pitch + 1e-9)) + 1}]
    return [spread [expr {($x1 + $x2) / 2}] $count $pitch]
}

# ------------------------------------------------------------------------------
# Footer parts
# ------------------------------------------------------------------------------

# Cuts across a horizontal contact row from x1 to x2 at y, with its li, its
# mcons and met1 out to the via stack of net
proc footer::contact_row {cut x1 x2 y net} {
    variable plan
    variable rule
    variable stacks
    set h [expr {[r licon] / 2}]
    set cuts [across $x1 $x2 [expr {[r licon] + [r licon_space]}] [r diff_licon_end]]
    foreach x $cuts { wakel::cut $cut [u $x] [u $y] }
    set a [expr {[lindex $cuts 0] - $h - [r li_licon_end]}]
    set b [expr {[lindex $cuts end] + $h + [r li_licon_end]}]
    rect li $a [expr {$y - $h}] $b [expr {$y + $h}]

    set mcons [across $a $b [expr {[r licon] + $rule(mcon_space)}] 0]
    foreach x $mcons { wakel::cut mcon [u $x] [u $y] }
    set x_via [dict get $plan via $net]
    set reach [expr {$h + [r met1_mcon_end]}]
    set pad [expr {[r via1] / 2 + [r via1_end]}]
    set half [expr {[r via1] / 2}]
    rect m1 [min [expr {[lindex $mcons 0] - $reach}] [expr {$x_via - $pad}]] [expr {$y - $half}] \
            [max [expr {[lindex $mcons end] + $reach}] [expr {$x_via + $pad}]] [expr {$y + $half}]
    lappend stacks [list $x_via $y]
}

# A substrate tap row across the fingers' columns, tied to VGND
proc footer::tap_row {y} {
    variable plan
    set half [expr {[dict get $plan tall] / 2}]
    set left [dict get $plan left]
    set right [dict get $plan right]
    rect psd $left [expr {$y - $half}] $right [expr {$y + $half}]
    contact_row psc $left $right $y VGND
}

# One segment of horizontal fingers from y0. Sources lie at both ends, and
# gates join a poly spine with a contact on each, under the GATE column.
proc footer::segment {y0 count} {
    variable plan
    variable size
    set h [expr {[r licon] / 2}]
    set left [dict get $plan left]
    set right [dict get $plan right]
    set spine [dict get $plan drain]
    set items c
    for {set k 0} {$k < $count} {incr k} { lappend items $size(length) c }
    lassign [walk [expr {$y0 + [r diff_licon_end] + $h}] $items] contacts gates
    rect ndiff $left $y0 $right [expr {$y0 + [strip_height $count]}]

    set side [expr {$h + [r poly_licon]}]
    foreach gate $gates {
        lassign $gate y length
        set low [expr {$y - $length / 2}]
        set high [expr {$y + $length / 2}]
        rect nmos $left $low $right $high
        rect poly [expr {$left - [r poly_endcap]}] $low $spine $high
        wakel::cut pc [u $spine] [u $y]
    }
    set reach [expr {$h + [r poly_licon_end]}]
    rect poly [expr {$spine - $side}] [expr {[lindex $gates 0 0] - $reach}] \
              [expr {$spine + $side}] [expr {[lindex $gates end 0] + $reach}]

    foreach y $contacts k [lsearch -all $contacts *] {
        contact_row ndc $left $right $y [expr {$k % 2 ? "VGNDV" : "VGND"}]
    }
    return [lindex $gates end 0]
}

# Inverter from STBY to GATE. The pfet sits in its own n-well with the
# n-tap above it, both on VPWR, which leaves on met2 through the bottom
# edge beside STBY.
proc footer::driver {} {
    variable plan
    variable size
    set h [expr {[r licon] / 2}]
    set reach [expr {$h + [r li_licon_end]}]
    set source [dict get $plan source]
    set gate [dict get $plan gate]
    set drain [dict get $plan drain]
    set gates [list [list $gate $size(length)]]
    lassign [dict get $plan nfet] n0 n1
    lassign [dict get $plan pfet] p0 p1
    set rows_n [strip n $n0 $size(nfet) [list $source $drain] $gates [cuts_along $size(nfet)]]
    set rows_p [strip phvt $p0 $size(pfet) [list $source $drain] $gates [cuts_along $size(pfet)]]
    set half [expr {$size(length) / 2}]
    rect poly [expr {$gate - $half}] [expr {$n0 - [r poly_endcap]}] [expr {$gate + $half}] [expr {$p1 + [r poly_endcap]}]

    # STBY contact left of the strips, and its met2 down to the bottom edge
    set x_stby [dict get $plan stby]
    set y_stby [dict get $plan y_stby]
    rect poly $x_stby [expr {$y_stby - $half}] $gate [expr {$y_stby + $half}]
    gate_contact $x_stby $y_stby 1 x y
    via_m2 $x_stby $y_stby
    set v [expr {[r via1] / 2}]
    rect m2 [expr {$x_stby - $v}] 0 [expr {$x_stby + $v}] $y_stby

    # sources: the nfet's down to the first tap row, the pfet's up to the n-tap
    set tap [lindex [dict get $plan taps] 0]
    rect li [expr {$source - $h}] [expr {$tap - $h}] [expr {$source + $h}] [expr {[lindex $rows_n end] + $reach}]
    rect li [dict get $plan left] [expr {$tap - $h}] [expr {$source + $h}] [expr {$tap + $h}]
    set ntap [dict get $plan ntap]
    set tall [expr {[dict get $plan tall] / 2}]
    set end [expr {$h + [r diff_licon]}]
    rect nsd [expr {$source - $end}] [expr {$ntap - $tall}] [expr {$source + $end}] [expr {$ntap + $tall}]
    wakel::cut nsc [u $source] [u $ntap]
    rect li [expr {$source - $h}] [expr {[lindex $rows_p 0] - $reach}] [expr {$source + $h}] [expr {$ntap + $reach}]
    lassign [dict get $plan well_x] x1 x2
    lassign [dict get $plan well_y] y1 y2
    rect nwell $x1 $y1 $x2 $y2

    # VPWR from the n-tap across to its met2, in the VGNDV via column,
    # which is free below the segments
    set x_vpwr [dict get $plan via VGNDV]
    via_m1 $source $ntap
    via_m2 $x_vpwr $ntap
    set side [expr {$h + [r met1_mcon]}]
    rect m1 $x_vpwr [expr {$ntap - $side}] $source [expr {$ntap + $side}]
    rect m2 [expr {$x_vpwr - $v}] 0 [expr {$x_vpwr + $v}] $ntap

    # GATE, probed on met1 beside the STBY contact. The mcon's own landing
    # is under the met1 area rule, so the probe gets a via1-sized patch.
    via_m1 $drain $y_stby
    set pad [expr {$v + [r via1_end]}]
    rect m1 [expr {$drain - $pad}] [expr {$y_stby - $pad}] [expr {$drain + $pad}] [expr {$y_stby + $pad}]
    return [list [lindex $rows_n 0] $x_stby $x_vpwr]
}

# cuts of a contact column across a device of width w
proc footer::cuts_along {w} {
    return [expr {int(floor(($w - 2 * [r diff_licon_end] - [r licon]) / ([r licon] + [r licon_space]) + 1e-9)) + 1}]
}

# The clamp: one horizontal finger with its gate and upper contact on
# VGNDV, and its lower contact on the tap row below
proc footer::clamp {} {
    variable plan
    variable size
    variable stacks
    set h [expr {[r licon] / 2}]
    set y0 [dict get $plan clamp]
    set left [dict get $plan left]
    set right [expr {$left + $size(clamp)}]
    lassign [walk [expr {$y0 + [r diff_licon_end] + $h}] [list c $size(length) c]] contacts gates
    lassign $contacts y_source y_drain
    lassign [lindex $gates 0] y_gate length
    rect ndiff $left $y0 $right [expr {$y0 + [strip_height 1]}]
    rect nmos $left [expr {$y_gate - $length / 2}] $right [expr {$y_gate + $length / 2}]

    set x [expr {($left + $right) / 2}]
    set x_pc [expr {$right + [r pcon_ndiff] + $h}]
    rect poly [expr {$left - [r poly_endcap]}] [expr {$y_gate - $length / 2}] $x_pc [expr {$y_gate + $length / 2}]
    gate_contact $x_pc $y_gate 0 y y
    foreach y $contacts { wakel::cut ndc [u $x] [u $y] }

    # drain and gate joined in li, and up to the VGNDV strip
    set reach [expr {$h + [r li_licon_end]}]
    rect li [expr {$x - $reach}] [expr {$y_drain - $h}] [expr {$x_pc + $h}] [expr {$y_drain + $h}]
    rect li [expr {$x_pc - $h}] [expr {$y_gate - $reach}] [expr {$x_pc + $h}] [expr {$y_drain + $h}]
    via_m1 $x $y_drain
    set x_via [dict get $plan via VGNDV]
    set pad [expr {[r via1] / 2 + [r via1_end]}]
    set half [expr {[r via1] / 2}]
    rect m1 [expr {$x_via - $pad}] [expr {$y_drain - $half}] [expr {$x + $h + [r met1_mcon_end]}] [expr {$y_drain + $half}]
    lappend stacks [list $x_via $y_drain]

    # source down to the last tap row
    set tap [lindex [dict get $plan taps] end]
    rect li [expr {$x - $h}] [expr {$tap - $h}] [expr {$x + $h}] [expr {$y_source + $reach}]
}

# ------------------------------------------------------------------------------
# Footer
# ------------------------------------------------------------------------------

# Draws the footer, height um tall, and returns its width
proc footer::draw {height} {
    variable plan
    variable rule
    variable stacks
    set plan [plan_cell $height]
    set stacks {}
    set h [expr {[r licon] / 2}]
    wakel::start

    foreach y [dict get $plan taps] { tap_row $y }
    foreach segment [dict get $plan segments] { set last [segment {*}$segment] }
    lassign [driver] y_low x_stby x_vpwr
    clamp

    # GATE column from the driver's drains to the last spine contact
    set drain [dict get $plan drain]
    set reach [expr {$h + [r li_licon_end]}]
    rect li [expr {$drain - $h}] [expr {$y_low - $reach}] [expr {$drain + $h}] [expr {$last + $reach}]

    # met3 strips: VGNDV over the whole height, as the core's strap, and
    # VGND kept half a space inside the other edges
    set width [dict get $plan width]
    set half_space [expr {$rule(met3_space) / 2}]
    rect m3 [lindex [dict get $plan vgndv] 0] 0 [lindex [dict get $plan vgndv] 1] $height
    rect m3 [lindex [dict get $plan vgnd] 0] $half_space [lindex [dict get $plan vgnd] 1] [expr {$height - $half_space}]
    wakel::commit

    foreach stack $stacks { parts::via_stack [u [lindex $stack 0]] [u [lindex $stack 1]] }

    set order {STBY VGNDV VGND VPWR}
    set bottom [r via1]
    port STBY m2 $x_stby $bottom $order signal input
    port VPWR m2 $x_vpwr $bottom $order power
    port VGNDV m3 [dict get $plan via VGNDV] [expr {$height / 2}] $order ground
    port VGND m3 [dict get $plan via VGND] [expr {$height / 2}] $order ground
    net_label GATE m1 $drain [dict get $plan y_stby]
    return $width
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

proc row::read_bitcell {} {
    variable pitch
    if {![file exists build/layout/wakel_bitcell.mag]} { error "build/layout/wakel_bitcell.mag is not built" }
    lassign [wakel::cell_width wakel_bitcell] width height
    if {$height != $wakel::at(H)} { error "the built bitcell is not one row high" }
    set pitch [um $height]
}

proc build_row {name} {
    if {$name ni $row::cells} {
        error "WAKEL_CELL is '$name', not one of: $row::cells"
    }
    wakel::load_units
    wakel::plan
    addpath build/layout
    row::read_bitcell
    wakel::open_cell $name
    if {$name eq "wakel_footer"} {
        set top [parts::um [expr {$footer::rows * $wakel::at(H)}]]
        set width [footer::draw $top]
        set note ""
    } else {
        wakel::start
        lassign [row::draw_decoder] base top
        wakel::commit
        row::ports $base $top
        set width $row::width
        set note [format ", rows from %.3f um" $base]
    }
    parts::frame $width $top
    select clear

    wakel::save_views $name layout/wakel_row.tcl
    puts [format "wakel_row: %s is %.3f by %.3f um%s" $name $width $top $note]
}
