# Waveform measurements for the loop bench

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    namespace export read_waves crossings frequency phase_errors cycle_counts \
        lock_verdict settle_time step_error_pct end_slope slope_gap_pct worst_of
}

# Input checks

# Tcl reads inf and nan as doubles, so letters other than the exponent are refused.
proc measure::is_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase {*[in]*} $value]}
}

proc measure::check_number {caller name value} {
    if {![is_number $value]} {
        error "$caller: $name is not a number: \"$value\""
    }
}

proc measure::check_series {caller name values {minimum 1}} {
    if {[catch {llength $values} count]} {
        error "$caller: $name is not a list"
    }
    if {$count < $minimum} {
        error "$caller: $name has $count values, at least $minimum needed"
    }
    set previous {}
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase {*[in]*} $value]} {
            check_number $caller "$name element $index" $value
        }
        if {$previous ne {} && $value <= $previous} {
            error "$caller: $name not increasing at index $index ($previous then $value)"
        }
        set previous $value
        incr index
    }
}

proc measure::check_values {caller name values count} {
    if {[catch {llength $values} length]} {
        error "$caller: $name is not a list"
    }
    if {$length != $count} {
        error "$caller: $name has $length values, expected $count"
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase {*[in]*} $value]} {
            check_number $caller "$name element $index" $value
        }
        incr index
    }
}

# wrdata files

proc measure::read_waves {file {names {}}} {
    if {![file isfile $file] || ![file readable $file]} {
        error "read_waves: cannot read waveform file $file"
    }
    set channel [open $file r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set lines [split [string trimright $text] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    if {$width == 0} {
        error "read_waves: $file has no header line"
    }
    foreach name $header {
        if {[string is double -strict $name]} {
            error "read_waves: $file header is numeric, write it with wr_vecnames set"
        }
        if {[info exists seen($name)]} {
            error "read_waves: $file has column $name twice"
        }
        set seen($name) 1
    }
    if {[llength $lines] < 2} {
        error "read_waves: $file has no data rows"
    }

    # rows to columns
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count]} {
            error "read_waves: $file line $number is not a row of numbers"
        }
        if {$count != $width} {
            error "read_waves: $file line $number has $count fields, expected $width"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase {*[in]*} $value]} {
                error "read_waves: $file line $number has a non-numeric value \"$value\""
            }
        }
        set index 0
        foreach value $line {
            lset columns $index end+1 $value
            incr index
        }
    }

    set waves [dict create]
    foreach name $header column $columns {
        dict set waves $name $column
    }
    if {[llength $names] == 0} {
        return $waves
    }
    set selected [dict create]
    foreach name $names {
        if {![dict exists $waves $name]} {
            error "read_waves: $file has no column $name (columns: $header)"
        }
        dict set selected $name [dict get $waves $name]
    }
    return $selected
}

# Edges

# A sample exactly at the level counts as high, so a waveform that touches the
# level gives one rise and one fall and never two crossings of the same kind.
proc measure::crossings {times values level edge} {
    if {$edge ni {rise fall}} {
        error "crossings: edge must be rise or fall, got \"$edge\""
    }
    check_number crossings level $level
    check_series crossings times $times 2
    check_values crossings values $values [llength $times]

    set result {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    set high [expr {$previousValue >= $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set nowHigh [expr {$value >= $level}]
        if {$nowHigh != $high} {
            if {($edge eq "rise") == $nowHigh} {
                lappend result [expr {$previousTime + ($level - $previousValue)
                    * ($time - $previousTime) / ($value - $previousValue)}]
            }
            set high $nowHigh
        }
        set previousTime $time
        set previousValue $value
    }

    if {[llength $result] == 0} {
        error "crossings: no $edge crossing of $level"
    }
    return $result
}

proc measure::frequency {edges} {
    check_series frequency edges $edges 2

    # centred sums keep precision at 500 ns absolute times
    set count [llength $edges]
    set first [lindex $edges 0]
    set meanIndex [expr {($count - 1) / 2.0}]
    set meanTime 0.0
    foreach time $edges {
        set meanTime [expr {$meanTime + ($time - $first)}]
    }
    set meanTime [expr {$meanTime / $count}]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach time $edges {
        set di [expr {$index - $meanIndex}]
        set numerator [expr {$numerator + $di * ($time - $first - $meanTime)}]
        set denominator [expr {$denominator + $di * $di}]
        incr index
    }
    return [expr {$denominator / $numerator}]
}

proc measure::phase_errors {refEdges fbEdges} {
    check_series phase_errors "reference edges" $refEdges 2
    check_series phase_errors "feedback edges" $fbEdges 1

    set halfPeriod [expr {([lindex $refEdges end] - [lindex $refEdges 0])
        / ([llength $refEdges] - 1) / 2.0}]
    set last [expr {[llength $fbEdges] - 1}]
    set index 0
    set result {}
    foreach tref $refEdges {
        while {$index < $last
               && abs([lindex $fbEdges $index+1] - $tref) <= abs([lindex $fbEdges $index] - $tref)} {
            incr index
        }
        set error [expr {[lindex $fbEdges $index] - $tref}]
        if {abs($error) > $halfPeriod} {
            error "phase_errors: no feedback edge within half a reference period of $tref"
        }
        lappend result [list $tref $error]
    }
    return $result
}

# Oscillator edges at exactly a reference edge belong to the cycle that starts there.
proc measure::cycle_counts {refEdges oscEdges} {
    check_series cycle_counts "reference edges" $refEdges 2
    check_series cycle_counts "oscillator edges" $oscEdges 2

    set total [llength $oscEdges]
    set index 0
    set result {}
    foreach start [lrange $refEdges 0 end-1] stop [lrange $refEdges 1 end] {
        while {$index < $total && [lindex $oscEdges $index] < $start} {
            incr index
        }
        set count 0
        while {$index < $total && [lindex $oscEdges $index] < $stop} {
            incr count
            incr index
        }
        lappend result $count
    }
    return $result
}

# Lock

# The oscillator's edges are counted over reference cycles moved by count_shift. A divided clock
# in lock has its edges on the reference edges, so it is counted over cycles centred on them
# (a shift of half a period back): counted between the reference edges, an error crossing zero
# reads 2 and 0.
proc measure::lock_verdict {inputs} {
    set settings [dict merge {N 32 window 64 count_shift 0} $inputs]
    foreach key {ref_edges phase_errors osc_edges fine_times fine_counts} {
        if {![dict exists $settings $key]} {
            error "lock_verdict: input $key missing"
        }
    }
    set ratio [dict get $settings N]
    set window [dict get $settings window]
    foreach name {N window} value [list $ratio $window] {
        if {![string is integer -strict $value] || $value < 1} {
            error "lock_verdict: $name must be a positive integer, got \"$value\""
        }
    }
    set refEdges [dict get $settings ref_edges]
    check_series lock_verdict "reference edges" $refEdges [expr {$window + 1}]
    set start [lindex $refEdges end-$window]
    set stop [lindex $refEdges end]

    # cycle count
    set shift [dict get $settings count_shift]
    check_number lock_verdict "count shift" $shift
    set windows [lmap edge $refEdges {expr {$edge + $shift}}]
    set counts [lrange [cycle_counts $windows [dict get $settings osc_edges]] end-[expr {$window - 1}] end]
    set countOk 1
    foreach count $counts {
        if {$count != $ratio} {
            set countOk 0
        }
    }

    # PFD phase error, one sample per reference edge that ends a window cycle
    set errors {}
    foreach pair [dict get $settings phase_errors] {
        if {[catch {llength $pair} length] || $length != 2} {
            error "lock_verdict: phase error entry \"$pair\" is not {tref error}"
        }
        lassign $pair tref error
        check_number lock_verdict "phase error time" $tref
        check_number lock_verdict "phase error" $error
        if {$tref > $start && $tref <= $stop} {
            lappend errors $error
        }
    }
    if {[llength $errors] != $window} {
        error "lock_verdict: [llength $errors] phase errors in the last $window reference cycles, expected $window"
    }
    set minimum [::tcl::mathfunc::min {*}$errors]
    set maximum [::tcl::mathfunc::max {*}$errors]
    set offset [expr {[::tcl::mathop::+ {*}$errors] / $window * 1e12}]
    set peakToPeak [expr {($maximum - $minimum) * 1e12}]

    # fine code
    set fineTimes [dict get $settings fine_times]
    check_series lock_verdict "fine-count times" $fineTimes 1
    set fineCounts [dict get $settings fine_counts]
    check_values lock_verdict "fine counts" $fineCounts [llength $fineTimes]
    set fine {}
    foreach time $fineTimes value $fineCounts {
        if {$time > $start && $time <= $stop} {
            lappend fine $value
        }
    }
    if {[llength $fine] == 0} {
        error "lock_verdict: no fine-count samples in the last $window reference cycles"
    }
    set fineSpan [expr {[::tcl::mathfunc::max {*}$fine] - [::tcl::mathfunc::min {*}$fine]}]

    set locked [expr {$countOk && $peakToPeak <= 5.0 && abs($offset) <= 15.0 && $fineSpan <= 1}]
    return [dict create locked $locked pfd_offset_ps $offset pfd_pp_ps $peakToPeak \
        count_ok $countOk fine_span $fineSpan \
        count_min [::tcl::mathfunc::min {*}$counts] count_max [::tcl::mathfunc::max {*}$counts]]
}

# Step response

# The settling instant is interpolated to the band edge between the last
# sample outside the band and the one after it.
proc measure::settle_time {times errors tStep band final} {
    foreach name {tStep band final} {
        check_number settle_time $name [set $name]
    }
    if {$band <= 0} {
        error "settle_time: band must be positive, got $band"
    }
    check_series settle_time times $times 2
    check_values settle_time errors $errors [llength $times]

    set outside -1
    set index 0
    set after 0
    foreach time $times error $errors {
        if {$time >= $tStep} {
            incr after
            if {abs($error - $final) > $band} {
                set outside $index
            }
        }
        incr index
    }
    if {$after == 0} {
        error "settle_time: no samples after the step at $tStep"
    }
    if {$outside < 0} {
        error "settle_time: response never leaves the band of $band around $final"
    }
    if {$outside == [llength $times] - 1} {
        error "settle_time: response never settles within $band of $final"
    }

    set t0 [lindex $times $outside]
    set t1 [lindex $times $outside+1]
    set e0 [lindex $errors $outside]
    set e1 [lindex $errors $outside+1]
    set edge [expr {$e0 > $final ? $final + $band : $final - $band}]
    set time [expr {$t0 + ($edge - $e0) * ($t1 - $t0) / ($e1 - $e0)}]
    return [expr {$time - $tStep}]
}

# Inputs are sampled once per reference edge, as phase_errors gives them, so
# the baseline is the mean of the last ten samples before the step.
# With baseline 0 the responses start at the step, as when the PFD is enabled with the step's
# phase error, and are compared as they are.
proc measure::step_error_pct {timesA errorsA timesB errorsB tStep step {baseline 10}} {
    if {![string is integer -strict $baseline] || $baseline < 0} {
        error "step_error_pct: baseline must be a count of samples, got \"$baseline\""
    }
    check_number step_error_pct "step time" $tStep
    check_number step_error_pct "step" $step
    if {$step == 0} {
        error "step_error_pct: step size is zero"
    }
    set responses {}
    foreach label {A B} times [list $timesA $timesB] errors [list $errorsA $errorsB] {
        check_series step_error_pct "times $label" $times 2
        check_values step_error_pct "errors $label" $errors [llength $times]
        set before {}
        set postTimes {}
        set postValues {}
        foreach time $times error $errors {
            if {$time < $tStep} {
                lappend before $error
            } else {
                lappend postTimes $time
                lappend postValues $error
            }
        }
        if {[llength $before] < $baseline} {
            error "step_error_pct: response $label has [llength $before] samples before the step, $baseline needed"
        }
        if {[llength $postTimes] == 0} {
            error "step_error_pct: response $label has no samples after the step"
        }
        set level 0.0
        if {$baseline > 0} {
            set level [expr {[::tcl::mathop::+ {*}[lrange $before end-[expr {$baseline - 1}] end]] / double($baseline)}]
        }
        lappend responses $postTimes [lmap value $postValues {expr {$value - $level}}]
    }
    lassign $responses postTimesA deltaA postTimesB deltaB

    set spanStart [expr {max([lindex $postTimesA 0], [lindex $postTimesB 0])}]
    set spanStop [expr {min([lindex $postTimesA end], [lindex $postTimesB end])}]
    set last [expr {[llength $postTimesB] - 1}]
    set index 0
    set worst {}
    foreach time $postTimesA value $deltaA {
        if {$time < $spanStart || $time > $spanStop} {
            continue
        }
        while {$index < $last - 1 && [lindex $postTimesB $index+1] < $time} {
            incr index
        }
        if {$last == 0} {
            set interpolated [lindex $deltaB 0]
        } else {
            set t0 [lindex $postTimesB $index]
            set t1 [lindex $postTimesB $index+1]
            set d0 [lindex $deltaB $index]
            set d1 [lindex $deltaB $index+1]
            set interpolated [expr {$d0 + ($d1 - $d0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set difference [expr {abs($value - $interpolated)}]
        if {$worst eq {} || $difference > $worst} {
            set worst $difference
        }
    }
    if {$worst eq {}} {
        error "step_error_pct: responses A and B do not overlap after the step"
    }
    return [expr {100.0 * $worst / abs($step)}]
}

# Least-squares slope of a response's last count samples, in error per unit time
proc measure::end_slope {times errors count} {
    if {![string is integer -strict $count] || $count < 2} {
        error "end_slope: count must be at least 2, got \"$count\""
    }
    check_series end_slope times $times $count
    check_values end_slope errors $errors [llength $times]
    set times [lrange $times end-[expr {$count - 1}] end]
    set errors [lrange $errors end-[expr {$count - 1}] end]
    set meanTime [expr {[::tcl::mathop::+ {*}$times] / double($count)}]
    set meanError [expr {[::tcl::mathop::+ {*}$errors] / double($count)}]
    set numerator 0.0
    set denominator 0.0
    foreach time $times error $errors {
        set numerator [expr {$numerator + ($time - $meanTime) * ($error - $meanError)}]
        set denominator [expr {$denominator + ($time - $meanTime) ** 2}]
    }
    return [expr {$numerator / $denominator}]
}

# The gap that two responses' end slopes, each over its last count samples after the step,
# open over a span as long as the one they share after it, as a share of the step
proc measure::slope_gap_pct {timesA errorsA timesB errorsB tStep step count} {
    check_number slope_gap_pct "step time" $tStep
    check_number slope_gap_pct "step" $step
    if {$step == 0} {
        error "slope_gap_pct: step size is zero"
    }
    set slopes {}
    set ends {}
    foreach label {A B} times [list $timesA $timesB] errors [list $errorsA $errorsB] {
        check_series slope_gap_pct "times $label" $times 2
        check_values slope_gap_pct "errors $label" $errors [llength $times]
        set after {}
        set values {}
        foreach time $times error $errors {
            if {$time >= $tStep} {
                lappend after $time
                lappend values $error
            }
        }
        if {[llength $after] < $count} {
            error "slope_gap_pct: response $label has [llength $after] samples after the step, $count needed"
        }
        lappend slopes [end_slope $after $values $count]
        lappend ends [lindex $after end]
    }
    set span [expr {[::tcl::mathfunc::min {*}$ends] - $tStep}]
    return [expr {100.0 * abs([lindex $slopes 0] - [lindex $slopes 1]) * $span / abs($step)}]
}

# Worst case

proc measure::worst_of {args} {
    set smallest 0
    if {[llength $args] == 2 && [lindex $args 0] eq "-min"} {
        set smallest 1
        set args [lrange $args 1 end]
    }
    if {[llength $args] != 1} {
        error "worst_of: usage is worst_of ?-min? LIST"
    }
    set values [lindex $args 0]
    check_values worst_of values $values [llength $values]
    if {[llength $values] == 0} {
        error "worst_of: empty list"
    }
    if {$smallest} {
        return [::tcl::mathfunc::min {*}$values]
    }
    return [::tcl::mathfunc::max {*}$values]
}
