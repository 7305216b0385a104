# ==============================================================================
# sense.tcl
# Sense decisions and input offset of the amplifier
# ==============================================================================

source [file join [file dirname [info script]] common.tcl]

set benchDir [file dirname [file normalize [info script]]]

# Trials and search, in mV
set swing          150.0
set probeRounding  1e-3
set inputLimit     0.2
set inputFraction  0.01

# Levels, in V or as fractions of vdd
set prechargeLimit 10e-3
set latchSplit     0.5
set leaningLimit   10e-3
set outputMargin   0.1

# Data lines. Over 50 fF, some four 16-row bit lines, the line is the wrong
# net or has a bit line joined to it.
set currentLimit   1e-6
set capacitanceMax 50e-15

# ------------------------------------------------------------------------------
# Data-line capacitance
# ------------------------------------------------------------------------------

# The data lines are inner nets of wakel_periphery, named DL and DLB as in
# its schematic, and the capacitance deck drives them as two extra ports.
proc exposeDataLines {text} {
    return [exposeNets $text wakel_periphery {DL DLB}]
}

# Returns the capacitance of DL and DLB in farads, the periphery's less the
# amplifier's own, so that the amplifier's input is not counted twice
proc readCapacitance {path} {
    global currentLimit capacitanceMax
    set text [readLog $path]
    set found [dict create]
    foreach line [split $text \n] {
        set fields [words $line]
        if {[lindex $fields 0] ne "capacitance"} continue
        set source [lindex $fields 1]
        if {$source ni {vpdl vpdlb vsdl vsdlb}} {
            error "$path holds '$line', which names no source of the deck"
        }
        if {[dict exists $found $source]} {
            error "$path gives $source twice"
        }
        lassign [numbers $path [lrange $fields 1 end] 3] farads before after
        foreach current [list $before $after] {
            if {abs($current) > $currentLimit} {
                error "$source carries [format %.4g $current] A of DC current, over $currentLimit A, so a select, the write driver or a precharge conducts"
            }
        }
        dict set found $source $farads
    }

    set result {}
    foreach line {dl dlb} {
        foreach source [list vp$line vs$line] {
            if {![dict exists $found $source]} {
                error "$path gives no capacitance for $source"
            }
        }
        set farads [expr {[dict get $found vp$line] - [dict get $found vs$line]}]
        set name [string toupper $line]
        if {$farads <= 0} {
            error "$name of wakel_periphery carries [format %.3f [expr {$farads * 1e15}]] fF beyond the amplifier's own input, which is not positive"
        }
        if {$farads > $capacitanceMax} {
            error "$name carries [format %.3f [expr {$farads * 1e15}]] fF, over the [format %.0f [expr {$capacitanceMax * 1e15}]] fF that any data line of the periphery may carry"
        }
        dict set result $line $farads
    }
    return $result
}

# ------------------------------------------------------------------------------
# Records of the sense deck
# ------------------------------------------------------------------------------

# Each record is probe (mV), DOUT, SA, SAB, the input at SAE (mV) and both
# data lines at the end of precharge (V). The search gives the span and the
# step count, and its bracket is rebuilt here as the deck builds it, because
# ngspice prints six digits.
proc readRecords {path} {
    set text [readLog $path]
    set result [dict create sense {} bisect {} ramp {}]
    foreach line [split $text \n] {
        set kind [lindex [words $line] 0]
        if {$kind eq "search"} {
            if {[dict exists $result search]} {
                error "$path gives the search twice"
            }
            lassign [numbers $path $line 5] span steps swing cycles supply
            set shift [expr {$span / 2.0 ** $steps}]
            dict set result search [dict create low [expr {$shift - $span}] high [expr {$shift + $span}] \
                steps $steps swing $swing cycles $cycles supply $supply]
        } elseif {$kind in {sense bisect ramp}} {
            dict lappend result $kind [numbers $path $line 7]
        }
    }
    if {![dict exists $result search]} {
        error "$path gives no search"
    }
    return $result
}

# 1 when SA is high, 0 when SAB is high. SA and SAB must be a half supply
# apart, and DOUT near the rail that the latch gives it.
proc decision {record supply} {
    global latchSplit outputMargin
    lassign $record probe dout sa sab
    set split [expr {$sa - $sab}]
    if {abs($split) < $latchSplit * $supply} {
        error [format "the latch is unresolved at %.4f mV, with SA - SAB = %.1f mV" $probe [expr {1e3 * $split}]]
    }
    set latch [expr {$split > 0}]
    set rail [expr {$latch ? $supply : 0.0}]
    if {abs($dout - $rail) > $outputMargin * $supply} {
        error [format "DOUT is at %.3f V at %.4f mV, not at the %s rail of the latch" $dout $probe \
            [expr {$latch ? "high" : "low"}]]
    }
    return $latch
}

# The side to which the latch leans at the read. Close to the offset it has
# not reached the rails yet, so the search reads only the sign. Probes within
# 1e-5 mV of the offset of one sample still left SA and SAB 0.24 V apart.
# A split under leaningLimit, far above the solver's tolerance, is taken as
# a latch that never left its balance point.
proc leaning {record} {
    global leaningLimit
    lassign $record probe dout sa sab
    set split [expr {$sa - $sab}]
    if {abs($split) < $leaningLimit} {
        error [format "the latch stays balanced at %.4f mV, with SA - SAB = %.3f mV" $probe [expr {1e3 * $split}]]
    }
    return [expr {$split > 0}]
}

# The latch draws charge from the floating inputs between the switches
# opening and SAE, which moved them by 0.36 % of the differential at fs,
# 125 C on the schematic, so the input may differ from the probe by
# inputFraction of it on top of inputLimit.
proc checkRecord {record supply {input 1}} {
    global inputLimit inputFraction prechargeLimit
    lassign $record probe dout sa sab measured dl dlb
    foreach name {DL DLB} level [list $dl $dlb] {
        if {abs($level - $supply) > $prechargeLimit} {
            error [format "%s is precharged to %.4f V, off vdd by more than %.0f mV, at %.4f mV" \
                $name $level [expr {1e3 * $prechargeLimit}] $probe]
        }
    }
    set allowed [expr {$inputLimit + $inputFraction * abs($probe)}]
    if {$input && abs($measured - $probe) > $allowed} {
        error [format "the input is %.4f mV at SAE where %.4f mV was applied, off by more than %.3f mV" \
            $measured $probe $allowed]
    }
}

# Wrong decisions at +swing and -swing
proc countErrors {records supply} {
    global swing probeRounding
    if {[llength $records] != 2} {
        error "[llength $records] sense trials, where 2 were expected"
    }
    set errors 0
    set seen {}
    foreach record $records {
        set probe [lindex $record 0]
        if {abs(abs($probe) - $swing) > $probeRounding} {
            error "a sense trial applies $probe mV, not $swing mV of either sign"
        }
        set sign [expr {$probe > 0}]
        if {$sign in $seen} {
            error "both sense trials apply [expr {$sign ? "+" : "-"}]$swing mV"
        }
        lappend seen $sign
        checkRecord $record $supply
        if {[decision $record $supply] != $sign} {
            incr errors
        }
    }
    return $errors
}

# A 1 means the offset lies below the probe
proc bisectUpdate {low high probe decision} {
    if {$probe <= $low || $probe >= $high} {
        error "the probe $probe mV lies outside the bracket $low to $high mV"
    }
    if {$decision} {
        return [list $low $probe]
    }
    return [list $probe $high]
}

# Replays the deck's bisection with decisions read here, and returns the
# offset, the final bracket and whether it reached an end of the span
proc bisectOffset {search records supply} {
    global probeRounding
    set low [dict get $search low]
    set high [dict get $search high]
    set steps [dict get $search steps]
    if {[llength $records] != $steps} {
        error "[llength $records] bisection steps, where $steps were expected"
    }
    foreach record $records {
        set probe [lindex $record 0]
        set expected [expr {($low + $high) / 2.0}]
        if {abs($probe - $expected) > $probeRounding} {
            error "the deck probes $probe mV where the bisection gives $expected mV"
        }
        checkRecord $record $supply
        lassign [bisectUpdate $low $high $expected [leaning $record]] low high
    }
    set edge [expr {[sameNumber $low [dict get $search low]] || [sameNumber $high [dict get $search high]]}]
    return [list [expr {($low + $high) / 2.0}] $low $high $edge]
}

# The ramp is read at the input measured at SAE, because the latch draws
# charge from the floating inputs after each precharge, which moved them by
# 0.7 % of the applied differential on the schematic. Exactly one change,
# from 0 to 1, must occur along the ramp.
proc rampOffset {search records supply} {
    set cycles [dict get $search cycles]
    if {[llength $records] != $cycles} {
        error "[llength $records] ramp cycles, where $cycles were expected"
    }
    set changes {}
    set previous {}
    foreach record $records {
        checkRecord $record $supply 0
        set input [lindex $record 4]
        set latch [leaning $record]
        if {$previous ne ""} {
            lassign $previous lastInput lastLatch
            if {$input <= $lastInput} {
                error "the ramp falls from $lastInput to $input mV"
            }
            if {$latch != $lastLatch} {
                lappend changes [list $lastInput $input $latch]
            }
        }
        set previous [list $input $latch]
    }
    if {[llength $changes] != 1} {
        error "the decision changes [llength $changes] times along the ramp, where once was expected"
    }
    lassign [lindex $changes 0] below above latch
    if {!$latch} {
        error "the decision falls from 1 to 0 as DL rises above DLB, between $below and $above mV"
    }
    return [expr {($below + $above) / 2.0}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc main {} {
    global env benchDir spiceInit

    set folder  [environment SIGNOFF_DIR]
    set header  [file normalize [environment SIGNOFF_HEADER]]
    set netlist [file normalize [environment SIGNOFF_NETLIST]]
    set ramp 0
    if {[info exists env(SIGNOFF_RAMP)]} {
        if {![string is double -strict $env(SIGNOFF_RAMP)]} {
            error "SIGNOFF_RAMP is '$env(SIGNOFF_RAMP)', not a number"
        }
        set ramp [expr {$env(SIGNOFF_RAMP) != 0}]
    }
    cd $folder
    writeText .spiceinit [string trimleft $spiceInit]

    # Data lines
    writeText sense_cap_cells.spice [exposeDataLines [readText $netlist]]
    writeText sense_cap.sp [composeDeck $benchDir/sense_cap.sp "* wakel_periphery data-line capacitance" \
        [list $header [file normalize sense_cap_cells.spice]] {}]
    runSpice sense_cap.sp sense_cap.log
    set capacitance [readCapacitance sense_cap.log]

    # Decisions, bisection and ramp
    set parameters [list cdl [dict get $capacitance dl] cdlb [dict get $capacitance dlb] ramp $ramp]
    writeText sense.sp [composeDeck $benchDir/sense.sp "* wakel_sense_amp sense decisions and input offset" \
        [list $header $netlist] $parameters]
    runSpice sense.sp sense.log
    set records [readRecords sense.log]
    set search [dict get $records search]
    set supply [dict get $search supply]

    # Every figure is found before any is printed, so that a run that fails
    # leaves no figure in its log
    set errors [countErrors [dict get $records sense] $supply]
    lassign [bisectOffset $search [dict get $records bisect] $supply] offset low high edge
    if {$ramp} {
        set fromRamp [rampOffset $search [dict get $records ramp] $supply]
    } elseif {[llength [dict get $records ramp]]} {
        error "sense.log holds ramp cycles that were not asked for"
    }

    if {$edge} {
        puts "note: the bisection ends at an end of its span, so the offset lies at or beyond [format %.3f $offset] mV"
    }
    puts "note: the offset is the DL minus DLB differential above which the latch sets SA high and DOUT to 1"
    puts [format "note: bracket %.4f to %.4f mV after %d steps" $low $high [dict get $search steps]]
    puts [format "dl_cap_ff = %.4f" [expr {1e15 * [dict get $capacitance dl]}]]
    puts [format "dlb_cap_ff = %.4f" [expr {1e15 * [dict get $capacitance dlb]}]]
    puts "errors = $errors"
    puts [format "offset_mv = %.4f" $offset]
    if {$ramp} {
        puts [format "ramp_offset_mv = %.4f" $fromRamp]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        fail $message
    }
}
