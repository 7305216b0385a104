# ==============================================================================
# test_drv.tcl
# Unit tests of the DRV search, gmin check and hold transient
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source tests/common.tcl

source benches/compare_drv.tcl

set cases tests/cases/drv
set work  build/tests/drv
set failed 0

file delete -force $work
file mkdir $work

# The search's supplies are sums of binary fractions of 25 mV, so a printed
# figure carries rounding far below 1e-6 mV. One bisection step is 25 mV / 64.
set bracket  [expr {25.0 / 64}]
set rounding 1e-6

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A case's deck is a title, the header, the stand-in and the bench. The
# header's parameters are repeated ahead of .end, because the last .param of
# a name wins and drv_hold.sp sets its own interval. An empty stand-in
# leaves the cell out.
proc compose {bench standin parameters} {
    set handle [open $bench]
    set body [read $handle]
    close $handle
    if {![regexp {^[^\n]*\n(.*)\n\.end\n*$} $body -> body]} {
        error "$bench does not end with .end"
    }
    set header ".temp 27\n"
    foreach {name value} $parameters {
        append header ".param $name=$value\n"
    }
    set text "* [file rootname [file tail $bench]] unit test\n$header"
    if {$standin ne ""} {
        append text ".include [file normalize $standin]\n"
    }
    append text $body \n $header .end \n
    return $text
}

# Runs one case in its own folder. Returns the exit code and the output.
proc simulateCase {name bench standin parameters} {
    global root work
    set folder [file join $root $work $name]
    writeFile $folder/.spiceinit "set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n"
    writeFile $folder/run.sp [compose $bench $standin $parameters]
    cd $folder
    lassign [runCommand {ngspice -b run.sp}] exitCode output
    cd $root
    writeFile $folder/run.log $output
    return [list $exitCode $output]
}

proc standin {case} {
    global cases
    return [file join $cases $case.sp]
}

# The DRV must lie in low to high mV. notes must each match a line of the
# output, and absent must match none.
proc expectDrv {name case low high {notes {}} {absent {}}} {
    lassign [simulateCase $name benches/drv.sp [standin $case] {vdd 1.8}] exitCode output
    if {$exitCode != 0} {
        report $name "exit code $exitCode: [flat $output]"
        return
    }
    if {[regexp -line {^Error: .*$} $output line]} {
        report $name "ngspice printed '$line'"
        return
    }
    if {[regexp -line {^error: .*$} $output line]} {
        report $name "exited 0 after '$line'"
        return
    }
    set values [figures $output]
    if {![dict exists $values drv_mv]} {
        report $name "no drv_mv was printed"
        return
    }
    set drv [dict get $values drv_mv]
    if {![string is double -strict $drv] || $drv < $low || $drv > $high} {
        report $name "drv_mv is $drv, expected $low to $high"
        return
    }
    set missing [missingPattern $output $notes]
    if {$missing ne ""} {
        report $name "no line matches '$missing'"
        return
    }
    foreach pattern $absent {
        if {[regexp -line -- $pattern $output line]} {
            report $name "printed '$line'"
            return
        }
    }
    report $name ""
}

# A failed run exits non-zero, prints no figure, and says why
proc expectFailure {name bench standin parameters pattern} {
    lassign [simulateCase $name $bench $standin $parameters] exitCode output
    if {$exitCode == 0} {
        report $name "exited 0 and printed: [flat $output]"
    } elseif {[dict size [figures $output]] > 0} {
        report $name "printed [dict keys [figures $output]] before failing"
    } elseif {![regexp -line -- $pattern $output]} {
        report $name "no line matches '$pattern': [flat $output]"
    } else {
        report $name ""
    }
}

proc holdCase {name case supply interval} {
    lassign [simulateCase $name benches/drv_hold.sp [standin $case] \
        [list vdd $supply interval $interval]] exitCode output
    if {$exitCode != 0} {
        return [list "exit code $exitCode: [flat $output]" {} $output]
    }
    if {[regexp -line {^error: .*$} $output line]} {
        return [list "exited 0 after '$line'" {} $output]
    }
    set values [figures $output]
    foreach {figure value} $values {
        if {![string is double -strict $value]} {
            return [list "$figure = '$value', which is not a number" {} $output]
        }
    }
    if {![dict exists $values final_mv]} {
        return [list "no final_mv was printed" {} $output]
    }
    if {![regexp -line {^note: 4000 steps over } $output]} {
        return [list "no note of 4000 steps" {} $output]
    }
    return [list "" $values $output]
}

proc expectChange {name reference lowered want} {
    expectReturn $name {deckChange $reference $lowered} $want
}

proc expectDeckError {name case pattern} {
    global cases
    set decks $cases/decks
    if {![catch {deckChange $decks/reference.sp $decks/$case.sp} result]} {
        report $name "returned '$result'"
    } elseif {![regexp -- $pattern $result]} {
        report $name "message does not say '$pattern': $result"
    } else {
        report $name ""
    }
}

# drv_gmin runs at 27 C carry each case, against runs of drv at all three
proc gminCase {lines} {
    set text "drv tt temp=-40.0: drv_mv=80.5\ndrv tt temp=27.0: drv_mv=80.5\ndrv tt temp=125.0: drv_mv=160.5\n"
    append text "drv_gmin tt temp=-40.0: drv_mv=80.5\ndrv_gmin tt temp=125.0: drv_mv=160.5\n"
    append text [join $lines \n] \n
    return [gminRows [parseRuns $text {drv drv_gmin}] {-40 27 125}]
}

proc expectGmin {name lines pattern} {
    if {[catch {gminCase $lines} result]} {
        set errors [list $result]
    } else {
        lassign $result rows errors
    }
    if {$pattern eq ""} {
        report $name [expr {[llength $errors] ? "errors: [join $errors {; }]" : ""}]
    } elseif {[llength $errors] != 1} {
        report $name "[llength $errors] errors where one was expected: [join $errors {; }]"
    } elseif {![regexp -- $pattern [lindex $errors 0]]} {
        report $name "error does not say '$pattern': [lindex $errors 0]"
    } else {
        report $name ""
    }
}

proc expectVerdict {name state line pattern} {
    set runs [parseRuns $line drv_hold]
    set reason [holdVerdict $state [figuresAt $runs drv_hold vdd 0.095781]]
    if {$pattern eq ""} {
        report $name [expr {$reason eq "" ? "" : "judged $state to fail: $reason"}]
    } elseif {$reason eq ""} {
        report $name "judged $state to pass"
    } elseif {![regexp -- $pattern $reason]} {
        report $name "reason does not say '$pattern': $reason"
    } else {
        report $name ""
    }
}

# ------------------------------------------------------------------------------
# Stand-in figures
# ------------------------------------------------------------------------------

# Stored level of the stand-in, x * v0 with x = (S/v0) * tanh(x), in mV
proc heldLevel {supply v0} {
    set gain [expr {$supply / $v0}]
    set x $gain
    for {set iteration 0} {$iteration < 500} {incr iteration} {
        set x [expr {$gain * tanh($x)}]
    }
    return [expr {1e3 * $x * $v0}]
}

# Time for Q - QB of the stand-in to fall under 1 mV from the full supply.
# By symmetry u = Q - S/2 = S/2 - QB, and tau du/dt = S/2 tanh(2u/v0) - u
# with tau = 1 Mohm * 1 fF. Fourth-order Runge-Kutta, tau/200 a step.
proc fallTime {supply v0 interval} {
    set tau 1e-9
    set step [expr {$tau / 200}]
    set slope {{u supply v0 tau} {expr {($supply / 2 * tanh(2 * $u / $v0) - $u) / $tau}}}
    set u [expr {$supply / 2}]
    set count [expr {int($interval / $step)}]
    for {set index 0} {$index < $count} {incr index} {
        set k1 [apply $slope $u $supply $v0 $tau]
        set k2 [apply $slope [expr {$u + $step / 2 * $k1}] $supply $v0 $tau]
        set k3 [apply $slope [expr {$u + $step / 2 * $k2}] $supply $v0 $tau]
        set k4 [apply $slope [expr {$u + $step * $k3}] $supply $v0 $tau]
        set next [expr {$u + $step / 6 * ($k1 + 2 * $k2 + 2 * $k3 + $k4)}]
        if {2 * $next < 1e-3} {
            return [expr {$step * ($index + (2 * $u - 1e-3) / (2 * $u - 2 * $next))}]
        }
        set u $next
    }
    return {}
}

# With an offset the cell meets itself at Q = QB = m, where
# m = S/2 * (1 - tanh(p)) + offset and p = 2 * (m - S/2) / v0, and it is
# bistable exactly while the gain there, S/v0 * sech(p)^2, is above 1. Both
# equations are solved by bisection, in which p rises with m and the gain
# with S.
proc offsetThreshold {v0 offset} {
    set low $v0
    set high 0.7
    for {set iteration 0} {$iteration < 60} {incr iteration} {
        set supply [expr {($low + $high) / 2}]
        set pLow -50.0
        set pHigh 50.0
        for {set inner 0} {$inner < 100} {incr inner} {
            set p [expr {($pLow + $pHigh) / 2}]
            if {$p * $v0 / 2 + $supply / 2 * tanh($p) - $offset > 0} {
                set pHigh $p
            } else {
                set pLow $p
            }
        }
        if {$supply / $v0 / cosh($p) ** 2 > 1} {
            set high $supply
        } else {
            set low $supply
        }
    }
    return [expr {1e3 * $supply}]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

expectDrv v0_300 v0_300 [expr {300 - $rounding}] [expr {300 + $bracket + $rounding}]

# The limit of 450 mV lies on the step grid, so the grid point itself
# decides the side
expectDrv below_450 v0_449p9 449.9 [expr {450 + $rounding}]
expectDrv above_450 v0_450p1 450.1 [expr {450.1 + $bracket + $rounding}]
expectDrv just_below_450 v0_449p99 449.99 [expr {450 + $rounding}]
expectDrv just_above_450 v0_450p01 450.01 [expr {450.01 + $bracket + $rounding}]

# ------------------------------------------------------------------------------
# Ends of the search
# ------------------------------------------------------------------------------

expectDrv top_inside top_inside 699.9 [expr {700 + $rounding}] {} {{^note: no second state}}
expectDrv top_past top_past [expr {700 - $rounding}] [expr {700 + $rounding}] \
    {{^note: no second state at 0\.7 V, so the DRV is at least that$}}

expectDrv floor_inside floor_inside 25.1 [expr {25.1 + $bracket + $rounding}] {} {{^note: a second state holds down}}
expectDrv floor_past floor_past [expr {25 - $rounding}] [expr {25 + $rounding}] \
    {{^note: a second state holds down to 0\.025 V, so the DRV is at most that$}}
expectDrv floor_far floor_far [expr {25 - $rounding}] [expr {25 + $rounding}] \
    {{^note: a second state holds down to 0\.025 V}}

# ------------------------------------------------------------------------------
# Broken cells
# ------------------------------------------------------------------------------

# Rising output, which counts as a lost second state
expectDrv ripple_inside ripple_inside [expr {100 - $rounding}] [expr {100 + $bracket + $rounding}] \
    {} {{^note: .* did not converge}}
expectDrv ripple_past ripple_past [expr {700 - $rounding}] [expr {700 + $rounding}] \
    {{^note: QB rises at .* points along the sweep at 0\.7 V in sweep 3} {^note: sweep 3 at 0\.7 V did not converge} {^note: no sweep converged at 0\.7 V} {^note: 3 sweeps did not converge, and 1 supplies counted as lost}}

# Even count of crossings, which counts as a lost second state
set threshold [offsetThreshold 0.100 -0.019]
expectDrv offset_inside offset_inside $threshold [expr {$threshold + $bracket + $rounding}] \
    {} {{^note: .* an even count}}
expectDrv offset_past offset_past [expr {700 - $rounding}] [expr {700 + $rounding}] \
    {{^note: the N-curve crosses zero 2 times at 0\.7 V, an even count}}

# Starting state at vdd
expectDrv weak_inside weak_inside [expr {700 - $rounding}] [expr {700 + $rounding}] {{^note: no second state}}
expectFailure weak_past benches/drv.sp [standin weak_past] {vdd 1.8} \
    {^error: the cell holds no logic level with Q set to 1 at vdd$}
expectFailure no_state benches/drv.sp [standin no_state] {vdd 1.8} \
    {^error: the cell holds no logic level with Q set to 1 at vdd$}

# Broken inputs
expectFailure no_subcircuit benches/drv.sp "" {vdd 1.8} {^Error: unknown subckt: xdut }
expectFailure missing_file benches/drv.sp [standin absent] {vdd 1.8} {Could not find include file}
expectFailure garbled_file benches/drv.sp [standin garbled] {vdd 1.8} {syntax error}
expectFailure truncated_file benches/drv.sp [standin truncated] {vdd 1.8} {Mismatch of \.subckt}

# ------------------------------------------------------------------------------
# Hold transient
# ------------------------------------------------------------------------------

# The operating point and the transient solve to reltol 1e-3 of the supply
set supply 0.32
set interval 1e-6
set tolerance [expr {1e3 * 1e-3 * $supply}]
set expected [heldLevel $supply 0.300]
lassign [holdCase hold_above v0_300 $supply $interval] reason values output
if {$reason eq ""} {
    if {![dict exists $values held_mv]} {
        set reason "no held_mv was printed"
    } elseif {abs([dict get $values held_mv] - $expected) > $tolerance} {
        set reason "held_mv is [dict get $values held_mv], expected $expected within $tolerance"
    } elseif {abs([dict get $values final_mv] - $expected) > $tolerance} {
        set reason "final_mv is [dict get $values final_mv], expected $expected within $tolerance"
    } elseif {[dict exists $values fall_ms]} {
        set reason "fall_ms = [dict get $values fall_ms] was printed"
    } elseif {![regexp -line {^note: Q minus QB stays above 1 mV} $output]} {
        set reason "no note that Q minus QB stays above 1 mV"
    }
}
report hold_above $reason

# The fall time is judged to 1% and one step of the deck's 4000
set supply 0.28
set expected [fallTime $supply 0.300 $interval]
set tolerance [expr {0.01 * $expected + $interval / 4000}]
lassign [holdCase hold_below v0_300 $supply $interval] reason values output
if {$reason eq ""} {
    if {[dict exists $values held_mv]} {
        set reason "held_mv = [dict get $values held_mv] was printed below v0"
    } elseif {![regexp -line {^note: the operating point holds no stored state at 0\.28 V$} $output]} {
        set reason "no note that the operating point holds no stored state"
    } elseif {[dict get $values final_mv] >= 1.0} {
        set reason "final_mv is [dict get $values final_mv], not under 1 mV"
    } elseif {![dict exists $values fall_ms]} {
        set reason "no fall_ms was printed"
    } elseif {abs([dict get $values fall_ms] / 1e3 - $expected) > $tolerance} {
        set reason "fall_ms is [dict get $values fall_ms], expected [expr {1e3 * $expected}] within [expr {1e3 * $tolerance}]"
    }
}
report hold_below $reason

# One time constant is too short for the fall
set supply 0.28
set interval 1e-9
lassign [holdCase hold_short v0_300 $supply $interval] reason values output
if {$reason eq ""} {
    if {[dict exists $values fall_ms]} {
        set reason "fall_ms = [dict get $values fall_ms] was printed"
    } elseif {[dict get $values final_mv] < 1.0} {
        set reason "final_mv is [dict get $values final_mv], under 1 mV"
    } elseif {![regexp -line {^note: Q minus QB stays above 1 mV} $output]} {
        set reason "no note that Q minus QB stays above 1 mV"
    }
}
report hold_short $reason

expectFailure hold_no_subcircuit benches/drv_hold.sp "" {vdd 0.32 interval 1e-6} {^Error: unknown subckt: xdut }
expectFailure hold_missing_file benches/drv_hold.sp [standin absent] {vdd 0.32 interval 1e-6} {Could not find include file}

# ------------------------------------------------------------------------------
# gmin deck check
# ------------------------------------------------------------------------------

set decks $cases/decks
expectChange decks_committed benches/drv.sp benches/drv_gmin.sp {1e-18 1e-21}
expectChange decks_lowered $decks/reference.sp $decks/lowered.sp {1e-18 1e-21}
expectDeckError decks_gmin_equal     gmin_equal     {does not set gmin=1e-21 on the \.options line}
expectDeckError decks_gmin_other     gmin_other     {line 12 differs}
expectDeckError decks_gmin_garbled   gmin_garbled   {line 12 differs}
expectDeckError decks_reltol_changed reltol_changed {line 12 differs}
expectDeckError decks_search_changed search_changed {line 21 differs .*halvings = 7}
expectDeckError decks_line_added     line_added     {has \d+ lines and}
expectDeckError decks_missing        absent         {absent\.sp is missing}

# ------------------------------------------------------------------------------
# gmin limit
# ------------------------------------------------------------------------------

expectGmin gmin_unmoved   {{drv_gmin tt temp=27.0: drv_mv=80.5}} ""
expectGmin gmin_inside    {{drv_gmin tt temp=27.0: drv_mv=75.501}} ""
expectGmin gmin_inside_up {{drv_gmin tt temp=27.0: drv_mv=85.499}} ""
expectGmin gmin_at_limit  {{drv_gmin tt temp=27.0: drv_mv=75.5}} {moves by 5\.0 mV .* at 27 C}
expectGmin gmin_past      {{drv_gmin tt temp=27.0: drv_mv=75.499}} {moves by 5\.00\d* mV .* at 27 C}
expectGmin gmin_past_up   {{drv_gmin tt temp=27.0: drv_mv=85.501}} {moves by 5\.00\d* mV .* at 27 C}
expectGmin gmin_no_run    {} {no drv_mv from drv or drv_gmin at 27 C}
expectGmin gmin_failed_run {{drv_gmin tt temp=27.0: ngspice: Error: no such vector drv_mv}} \
    {no drv_mv from drv or drv_gmin at 27 C}
expectGmin gmin_garbled   {{drv_gmin tt temp=27.0: drv_mv=8O.5}} {no drv_mv from drv or drv_gmin at 27 C}
expectGmin gmin_twice     {{drv_gmin tt temp=27.0: drv_mv=80.5} {drv_gmin tt temp=27.0: drv_mv=80.5}} \
    {printed more than one run at temp=27}

# ------------------------------------------------------------------------------
# Held and lost
# ------------------------------------------------------------------------------

set prefix "drv_hold tt interval=34.17 temp=27.0 vdd=0.095781:"
expectVerdict held_settled     held "$prefix held_mv=74.797, final_mv=74.789" ""
expectVerdict held_above_half  held "$prefix held_mv=60, final_mv=30.001, fall_ms=12" ""
expectVerdict held_at_half     held "$prefix held_mv=60, final_mv=30" {ends at 30 mV, not above 0\.5 of its settled 60 mV}
expectVerdict held_no_state    held "$prefix final_mv=74.789" {holds no stored state}
expectVerdict held_no_final    held "$prefix held_mv=74.797" {printed no final_mv}
expectVerdict held_failed_run  held "$prefix ngspice: Error: timestep too small" {printed no final_mv}
expectVerdict lost_settled     lost "$prefix final_mv=-0.00013997, fall_ms=10.665" ""
expectVerdict lost_under       lost "$prefix final_mv=0.999, fall_ms=10.665" ""
expectVerdict lost_at_bound    lost "$prefix final_mv=1.0" {not under 1\.0 mV}
expectVerdict lost_flipped     lost "$prefix final_mv=-74.789, fall_ms=3.2" ""
expectVerdict lost_held        lost "$prefix held_mv=74.797, final_mv=74.789" {not under 1\.0 mV}
expectVerdict lost_garbled     lost "$prefix final_mv=O.5" {printed no final_mv}
expectVerdict lost_other_run   lost "drv_hold tt interval=34.17 temp=27.0 vdd=0.055781: final_mv=0.0" {printed no final_mv}

exit [expr {$failed > 0}]
