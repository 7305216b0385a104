# ==============================================================================
# butterfly.tcl
# Static noise margins from the butterfly curves
# ==============================================================================

set usage "usage: tclsh benches/butterfly.tcl hold|read ?folder?"

# The benches sweep in 1 mV steps. Steps up to 10 mV are accepted so that
# the test curves stay small, and anything coarser is refused.
set sqrt2        [expr {sqrt(2.0)}]
set edgeLimit    0.5e-3
set stepLimit    10e-3
set riseLimit    0.1e-3
set supplyLimit  1e-6

# An N-curve with fewer than two crossings is accepted only while the smaller
# read lobe is at most 10 mV, which leaves room for a nearly closed lobe whose
# crossings the 1 mV sweep does not resolve.
set openLimit    10e-3

source [file join [file dirname [info script]] wrdata.tcl]

# ------------------------------------------------------------------------------
# Sweep checks
# ------------------------------------------------------------------------------

proc checkSweep {path forced name supply} {
    global edgeLimit stepLimit
    set first [lindex $forced 0]
    set last [lindex $forced end]
    if {abs($first) > $edgeLimit} {
        fail "$path: the sweep of $name starts at [millivolts $first] mV, not at 0"
    }
    if {$last < $supply - $edgeLimit} {
        fail "$path: the sweep of $name ends at [millivolts $last] mV, short of vdd ([millivolts $supply] mV)"
    }
    set previous $first
    foreach value [lrange $forced 1 end] {
        set step [expr {$value - $previous}]
        if {$step <= 0} {
            fail "$path: the sweep of $name does not rise at [millivolts $previous] mV"
        }
        if {$step > $stepLimit + 1e-9} {
            fail "$path: the sweep of $name steps by [millivolts $step] mV at [millivolts $previous] mV, coarser than [millivolts $stepLimit] mV"
        }
        set previous $value
    }
}

# The transfer curve of an inverter falls as its input rises. A rise larger
# than the solver noise means the forcing did not hold the input.
proc checkFalling {path forced forcedName output outputName} {
    global riseLimit
    foreach input [lrange $forced 1 end] a [lrange $output 0 end-1] b [lrange $output 1 end] {
        if {$b - $a > $riseLimit} {
            fail "$path: $outputName rises by [millivolts [expr {$b - $a}]] mV where $forcedName reaches [millivolts $input] mV, but the transfer curve must fall"
        }
    }
}

# ------------------------------------------------------------------------------
# Rotated axes
# ------------------------------------------------------------------------------

# u runs along the falling diagonal and v along the rising one, so that each
# transfer curve is a single-valued v(u) and the diagonal of every square
# between the curves lies along v.
proc rotate {path xs ys} {
    global sqrt2
    set us {}
    set vs {}
    foreach x $xs y $ys {
        lappend us [expr {($x - $y) / $sqrt2}]
        lappend vs [expr {($x + $y) / $sqrt2}]
    }
    if {[lindex $us 0] > [lindex $us end]} {
        set us [lreverse $us]
        set vs [lreverse $vs]
    }
    foreach a [lrange $us 0 end-1] b [lrange $us 1 end] {
        if {$b <= $a} {
            fail "$path: the curve folds back in rotated axes near u of [millivolts $a] mV"
        }
    }
    return [list $us $vs]
}

# Linear interpolation of v at increasing points, walking both lists once
proc sample {curveU curveV points} {
    set values {}
    set index 0
    set last [expr {[llength $curveU] - 2}]
    foreach u $points {
        while {$index < $last && [lindex $curveU [expr {$index + 1}]] < $u} {
            incr index
        }
        set u0 [lindex $curveU $index]
        set u1 [lindex $curveU [expr {$index + 1}]]
        set v0 [lindex $curveV $index]
        set v1 [lindex $curveV [expr {$index + 1}]]
        lappend values [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $values
}

# Both curves are piecewise linear in u, so the widest gap between them lies
# on a breakpoint of one of them. Positive gaps form the lobe of the Q-low
# state (upper left), negative gaps the lobe of the Q-high state.
proc lobes {forwardCurve reverseCurve} {
    global sqrt2
    lassign $forwardCurve forwardU forwardV
    lassign $reverseCurve reverseU reverseV
    set low [expr {max([lindex $forwardU 0], [lindex $reverseU 0])}]
    set high [expr {min([lindex $forwardU end], [lindex $reverseU end])}]
    if {$low >= $high} {
        fail "the forward and reverse curves share no span in rotated axes"
    }

    set points {}
    foreach u [concat $forwardU $reverseU] {
        if {$u >= $low && $u <= $high} {
            lappend points $u
        }
    }
    set points [lsort -real -unique $points]

    set largestLow 0.0
    set largestHigh 0.0
    foreach a [sample $forwardU $forwardV $points] b [sample $reverseU $reverseV $points] {
        set gap [expr {$a - $b}]
        set largestLow [expr {max($largestLow, $gap)}]
        set largestHigh [expr {max($largestHigh, -$gap)}]
    }
    return [list [expr {$largestHigh / $sqrt2}] [expr {$largestLow / $sqrt2}]]
}

# ------------------------------------------------------------------------------
# N-curve
# ------------------------------------------------------------------------------

# The current into Q is negative at Q = 0, where the access device pulls Q
# up. It turns positive at the read level and negative again at the trip
# point, and the peak between those two crossings is the current margin.
# A cell that flips when read has one stable state left, so its N-curve
# crosses once or not at all, and both margins are then 0.
proc ncurve {path voltages currents smallerLobe} {
    global openLimit
    if {[lindex $currents 0] >= 0} {
        fail "$path: the N-curve starts at [format %.3f [expr {[lindex $currents 0] * 1e6}]] uA, not below zero"
    }
    set crossings {}
    set peak 0.0
    set count [llength $voltages]
    for {set index 0} {$index < $count - 1 && [llength $crossings] < 2} {incr index} {
        set v0 [lindex $voltages $index]
        set v1 [lindex $voltages [expr {$index + 1}]]
        set i0 [lindex $currents $index]
        set i1 [lindex $currents [expr {$index + 1}]]
        if {($i0 < 0) != ($i1 < 0)} {
            lappend crossings [expr {$v0 - $i0 * ($v1 - $v0) / ($i1 - $i0)}]
        }
        if {[llength $crossings] == 1} {
            set peak [expr {max($peak, $i1)}]
        }
    }

    if {[llength $crossings] < 2} {
        if {[llength $crossings] == 0} {
            set shape "never crosses zero"
        } else {
            set shape "crosses zero only once, at [millivolts [lindex $crossings 0]] mV"
        }
        if {$smallerLobe > $openLimit} {
            fail "$path: the N-curve $shape, but the smaller butterfly lobe is [millivolts $smallerLobe] mV, over the [millivolts $openLimit] mV of a vanished lobe"
        }
        return {0.0 0.0}
    }
    lassign $crossings first second
    return [list [expr {$second - $first}] $peak]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

lassign $argv mode folder
if {[llength $argv] < 1 || [llength $argv] > 2 || $mode ni {hold read}} {
    fail $usage
}
if {$folder eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "no folder given and SIGNOFF_DIR is not set"
    }
    set folder $env(SIGNOFF_DIR)
}

set forwardPath [file join $folder forward.dat]
set reversePath [file join $folder reverse.dat]
set forwardNames {v(vpwr) v(q) v(qb)}
if {$mode eq "read"} {
    lappend forwardNames i(vq)
}
set forward [readCurve $forwardPath $forwardNames sweep]
set reverse [readCurve $reversePath {v(vpwr) v(q) v(qb)} sweep]

set supply [supplyOf $forwardPath $forward sweep]
if {abs([supplyOf $reversePath $reverse sweep] - $supply) > $supplyLimit} {
    fail "forward.dat and reverse.dat were run at different supplies"
}

checkSweep $forwardPath [dict get $forward v(q)] v(q) $supply
checkSweep $reversePath [dict get $reverse v(qb)] v(qb) $supply
checkFalling $forwardPath [dict get $forward v(q)] v(q) [dict get $forward v(qb)] v(qb)
checkFalling $reversePath [dict get $reverse v(qb)] v(qb) [dict get $reverse v(q)] v(q)

set forwardCurve [rotate $forwardPath [dict get $forward v(q)] [dict get $forward v(qb)]]
set reverseCurve [rotate $reversePath [dict get $reverse v(q)] [dict get $reverse v(qb)]]
lassign [lobes $forwardCurve $reverseCurve] snmHigh snmLow

if {$mode eq "read"} {
    set currents {}
    foreach current [dict get $forward i(vq)] {
        lappend currents [expr {-$current}]
    }
    lassign [ncurve $forwardPath [dict get $forward v(q)] $currents [expr {min($snmHigh, $snmLow)}]] svnm sinm
}

# Figures are printed only once every check has passed
puts "snm_mv = [millivolts [expr {min($snmHigh, $snmLow)}]]"
puts "snmh_mv = [millivolts $snmHigh]"
puts "snml_mv = [millivolts $snmLow]"
if {$mode eq "read"} {
    puts "svnm_mv = [millivolts $svnm]"
    puts "sinm_ua = [format %.3f [expr {$sinm * 1e6}]]"
}
