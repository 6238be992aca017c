# Reference spur measurements: ripple fundamental, FM sideband, worst case, pump figures

package require Tcl 8.6
package require measure 1.0
package provide spur 1.0

namespace eval spur {
    namespace export fundamental sideband_dbc worst reset_pulses mismatch_pct trap_frequency \
        coarse_for fine_for mean_drift spread_pct
}

proc spur::positive {caller name value} {
    measure::check_number $caller $name $value
    if {$value <= 0} {
        error "$caller: $name must be positive, got $value"
    }
}

# Linear interpolation of a waveform at time, inside its span
proc spur::value_at {times values time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t1 [lindex $times $low]
    set t2 [lindex $times $high]
    set v1 [lindex $values $low]
    set v2 [lindex $values $high]
    return [expr {$v1 + ($v2 - $v1) * ($time - $t1) / ($t2 - $t1)}]
}

# Peak amplitude of the component at frequency over whole cycles from start. The waveform is
# taken as straight between its points, and each piece is integrated exactly against the sine
# and cosine, so ngspice's uneven steps need no resampling.
proc spur::fundamental {times values frequency start cycles} {
    positive fundamental frequency $frequency
    measure::check_number fundamental start $start
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "fundamental: cycles must be a whole number of at least 1, got \"$cycles\""
    }
    measure::check_series fundamental times $times 2
    measure::check_values fundamental values $values [llength $times]

    set period [expr {1.0 / $frequency}]
    set stop [expr {$start + $cycles * $period}]
    set slack [expr {1e-9 * $period}]
    if {$start < [lindex $times 0] - $slack || $stop > [lindex $times end] + $slack} {
        error "fundamental: the window [format %.4e $start] to [format %.4e $stop] s is not inside the waveform's [format %.4e [lindex $times 0]] to [format %.4e [lindex $times end]] s"
    }
    set start [expr {max($start, [lindex $times 0])}]
    set stop [expr {min($stop, [lindex $times end])}]

    # the window's points, times counted from its start
    set points [list [list 0.0 [value_at $times $values $start]]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend points [list [expr {$time - $start}] $value]
        }
    }
    lappend points [list [expr {$stop - $start}] [value_at $times $values $stop]]

    set omega [expr {2 * acos(-1) * $frequency}]
    set cosine 0.0
    set sine 0.0
    lassign [lindex $points 0] t1 v1
    foreach point [lrange $points 1 end] {
        lassign $point t2 v2
        if {$t2 > $t1} {
            set slope [expr {($v2 - $v1) / ($t2 - $t1)}]
            set c1 [expr {cos($omega * $t1)}]
            set s1 [expr {sin($omega * $t1)}]
            set c2 [expr {cos($omega * $t2)}]
            set s2 [expr {sin($omega * $t2)}]
            set cosine [expr {$cosine + ($v2 * $s2 - $v1 * $s1) / $omega + $slope * ($c2 - $c1) / ($omega * $omega)}]
            set sine [expr {$sine - ($v2 * $c2 - $v1 * $c1) / $omega + $slope * ($s2 - $s1) / ($omega * $omega)}]
        }
        set t1 $t2
        set v1 $v2
    }
    set span [expr {$cycles * $period}]
    return [expr {hypot(2 * $cosine / $span, 2 * $sine / $span)}]
}

# Narrowband FM: a ripple of amplitude A at fref moves the oscillator by Kvp A, so each
# sideband is Kvp A / (2 fref) of the carrier.
proc spur::sideband_dbc {kvp amplitude fref} {
    positive sideband_dbc kvp $kvp
    positive sideband_dbc amplitude $amplitude
    positive sideband_dbc fref $fref
    return [expr {20 * log10($kvp * $amplitude / (2 * $fref))}]
}

# The case with the highest spur, from a list of {label dBc} pairs
proc spur::worst {cases} {
    if {[catch {llength $cases} count] || $count == 0} {
        error "worst: no cases"
    }
    set found {}
    foreach case $cases {
        if {[catch {llength $case} size] || $size != 2} {
            error "worst: \"$case\" is not a label and a figure"
        }
        lassign $case label figure
        measure::check_number worst "figure of $label" $figure
        if {$found eq "" || $figure > [lindex $found 1]} {
            set found $case
        }
    }
    return $found
}

# Overlap of up and dn in each cycle, from their edge times at one level. Every cycle in
# which both rose gives one pulse, from the later rise to the earlier fall that follows.
proc spur::reset_pulses {upRise upFall dnRise dnFall} {
    foreach name {upRise upFall dnRise dnFall} {
        measure::check_series reset_pulses $name [set $name]
    }
    set pulses {}
    foreach rise $upRise {
        set partner {}
        foreach other $dnRise {
            if {abs($other - $rise) < 1e-9} {
                set partner $other
                break
            }
        }
        if {$partner eq ""} {
            continue
        }
        set begin [expr {max($rise, $partner)}]
        set ends {}
        foreach falls [list $upFall $dnFall] {
            foreach fall $falls {
                if {$fall > $begin} {
                    lappend ends $fall
                    break
                }
            }
        }
        if {[llength $ends] < 2} {
            continue
        }
        lappend pulses [expr {min(0.0 + [lindex $ends 0], [lindex $ends 1]) - $begin}]
    }
    if {[llength $pulses] == 0} {
        error "reset_pulses: up and dn never were high together"
    }
    return $pulses
}

# Up less down current over their mean, in percent
proc spur::mismatch_pct {up down} {
    positive mismatch_pct "up current" $up
    positive mismatch_pct "down current" $down
    return [expr {200.0 * ($up - $down) / ($up + $down)}]
}

# Oscillator code search

# Trapezoidal integration runs an LC tank slow: at a fixed step h it turns omega into
# (2/h) atan(omega h / 2). This undoes that for a frequency counted in a run whose steps were
# all h.
proc spur::trap_frequency {frequency step} {
    positive trap_frequency frequency $frequency
    positive trap_frequency step $step
    set pi [expr {acos(-1)}]
    if {$frequency * $step >= 0.25} {
        error "trap_frequency: [format %.4g $frequency] Hz at a [format %.4g $step] s step is under 4 steps a cycle"
    }
    return [expr {tan($pi * $frequency * $step) / ($pi * $step)}]
}

# Coarse code at which the frequency reaches target, from two codes' frequencies at the same
# fine code. The bank adds capacitance in proportion to the code, so 1/f^2 is straight in it.
proc spur::coarse_for {codeA frequencyA codeB frequencyB target} {
    foreach name {codeA codeB} {
        measure::check_number coarse_for $name [set $name]
    }
    foreach name {frequencyA frequencyB target} {
        positive coarse_for $name [set $name]
    }
    if {$codeA == $codeB || $frequencyA == $frequencyB} {
        error "coarse_for: codes $codeA and $codeB give no slope at [format %.6g $frequencyA] and [format %.6g $frequencyB] Hz"
    }
    set slope [expr {(1.0 / $frequencyB ** 2 - 1.0 / $frequencyA ** 2) / ($codeB - $codeA)}]
    return [expr {$codeA + (1.0 / $target ** 2 - 1.0 / $frequencyA ** 2) / $slope}]
}

# Fine code nearest target, from tries {fine frequency} at one coarse code. Each cell switched
# on lowers the frequency. The slope comes from the last two tries at different codes, or from
# step (Hz a cell) while there is only one.
proc spur::fine_for {tried target step} {
    positive fine_for target $target
    positive fine_for step $step
    if {[catch {llength $tried} count] || $count == 0} {
        error "fine_for: no tries"
    }
    foreach try $tried {
        if {[catch {llength $try} size] || $size != 2} {
            error "fine_for: \"$try\" is not a fine code and a frequency"
        }
        measure::check_number fine_for "fine code" [lindex $try 0]
        positive fine_for frequency [lindex $try 1]
    }
    lassign [lindex $tried end] fine frequency
    set slope [expr {-$step}]
    foreach try [lreverse [lrange $tried 0 end-1]] {
        lassign $try other otherFrequency
        if {$other != $fine} {
            set slope [expr {($frequency - $otherFrequency) / ($fine - $other)}]
            break
        }
    }
    if {$slope >= 0} {
        error "fine_for: the frequency does not fall as fine cells switch on ([format %.4g $slope] Hz a cell)"
    }
    return [expr {int(round($fine + ($target - $frequency) / $slope))}]
}

# Settling of the ripple

# Largest change between consecutive cycle means
proc spur::mean_drift {means} {
    if {[catch {llength $means} count]} {
        error "mean_drift: means is not a list"
    }
    measure::check_values mean_drift means $means $count
    if {$count < 2} {
        error "mean_drift: $count cycle means, at least 2 needed"
    }
    set largest 0.0
    foreach before [lrange $means 0 end-1] after [lrange $means 1 end] {
        set largest [expr {max($largest, abs($after - $before))}]
    }
    return $largest
}

# How far apart two window figures are, in percent of the smaller
proc spur::spread_pct {first second} {
    positive spread_pct "first window" $first
    positive spread_pct "second window" $second
    return [expr {100.0 * abs($first - $second) / min($first, $second)}]
}
