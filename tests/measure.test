# Tests of the loop bench measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. bench lib]
package require measure
namespace import ::measure::*

set cases [file join $here cases]
set pi [expr {acos(-1)}]

# Helpers

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return 1
    }
    return "$actual, expected $expected within $tolerance"
}

proc sine {frequency phase step stop {offset 0.0} {amplitude 1.0}} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t + $phase)}]
    }
    return [list $times $values]
}

# Square wave from 0 to 1 with linear edges of 10 ps, rising at the start of each period.
proc square {frequency step stop} {
    set period [expr {1.0 / $frequency}]
    set edge 10e-12
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        set x [expr {fmod($t, $period)}]
        if {$x < $edge} {
            set v [expr {$x / $edge}]
        } elseif {$x < $period / 2} {
            set v 1.0
        } elseif {$x < $period / 2 + $edge} {
            set v [expr {1.0 - ($x - $period / 2) / $edge}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

# Lock inputs at 312.5 MHz reference and N = 32. The fine count is sampled
# every fourth reference edge, as the integral path runs at 78.125 MHz.
proc lock_inputs {args} {
    set options [dict merge {
        cycles 80 offset 2e-12 dither 1e-12 extra_cycle -1 missing_cycle -1
        spike_cycle -1 spike 0.0 fine {17 18}
    } $args]
    dict with options {}
    set period 3.2e-9
    set start 100e-9

    set ref {}
    set errors {}
    set osc {}
    set fineTimes {}
    set fineCounts {}
    for {set k 0} {$k <= $cycles} {incr k} {
        set tref [expr {$start + $k * $period}]
        lappend ref $tref
        set error [expr {$offset + ($k % 2 ? 0.5 : -0.5) * $dither}]
        if {$k == $spike_cycle} {
            set error [expr {$error + $spike}]
        }
        lappend errors [list $tref $error]
        if {$k % 4 == 0} {
            lappend fineTimes $tref
            lappend fineCounts [lindex $fine [expr {($k / 4) % [llength $fine]}]]
        }
        if {$k == $cycles} {
            break
        }
        set edges 32
        if {$k == $extra_cycle} {
            incr edges
        }
        if {$k == $missing_cycle} {
            incr edges -1
        }
        for {set j 0} {$j < $edges} {incr j} {
            lappend osc [expr {$tref + ($j + 0.5) * $period / $edges}]
        }
    }
    return [dict create ref_edges $ref phase_errors $errors osc_edges $osc \
        fine_times $fineTimes fine_counts $fineCounts N 32 window 64]
}

proc verdict {args} {
    set result [lock_verdict [lock_inputs {*}$args]]
    return [list [dict get $result locked] [dict get $result count_ok] \
        [format %.3f [dict get $result pfd_offset_ps]] [format %.3f [dict get $result pfd_pp_ps]] \
        [dict get $result fine_span]]
}

# read_waves

test read-1 {reads every column of an ngspice wrdata file} -body {
    set waves [read_waves [file join $cases waves_ok.txt]]
    list [dict keys $waves] [dict get $waves v(clk_fb)] [lindex [dict get $waves time] end]
} -result {{time v(clk_ref) v(clk_fb) v(fine)} {1.20000000e+00 -2.50000000e-03 -1.25000000e-01} 2.00000000e-12}

test read-2 {returns only the requested columns} -body {
    dict keys [read_waves [file join $cases waves_ok.txt] {time v(fine)}]
} -result {time v(fine)}

test read-3 {missing file fails} -body {
    read_waves [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {read_waves: cannot read*}

test read-4 {non-numeric value fails} -body {
    read_waves [file join $cases waves_garbled.txt]
} -returnCodes error -match glob -result {*line 3 has a non-numeric value "6.0000000x-01"}

test read-5 {short row fails} -body {
    read_waves [file join $cases waves_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, expected 3}

test read-6 {nan fails} -body {
    read_waves [file join $cases waves_nan.txt]
} -returnCodes error -match glob -result {*non-numeric value "nan"}

test read-7 {missing column fails} -body {
    read_waves [file join $cases waves_ok.txt] {time v(clk_div)}
} -returnCodes error -match glob -result {*has no column v(clk_div)*}

test read-8 {header without rows fails} -body {
    read_waves [file join $cases waves_header_only.txt]
} -returnCodes error -match glob -result {*no data rows}

test read-9 {file written without wr_vecnames fails} -body {
    read_waves [file join $cases waves_no_header.txt]
} -returnCodes error -match glob -result {*header is numeric*}

# crossings

test crossings-1 {rise and fall of a known trapezoid} -body {
    set times {0 1 2 3 4 5 6}
    set values {0 0 1 1 1 0 0}
    list [crossings $times $values 0.25 rise] [crossings $times $values 0.25 fall]
} -result {1.25 4.75}

test crossings-2 {samples exactly at the level give one crossing} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0 0.5 0.5 1 1 0.5 0.5 0}
    list [crossings $times $values 0.5 rise] [crossings $times $values 0.5 fall]
} -result {1.0 6.0}

test crossings-3 {rising edges of an offset sine} -body {
    lassign [sine 312.5e6 0.3 10e-12 10e-9 0.6 0.3] times values
    set edges [crossings $times $values 0.6 rise]
    list [llength $edges] [close_to [lindex $edges 1] [expr {6.4e-9 - 0.3 / (2 * $pi * 312.5e6)}] 1e-15]
} -result {3 1}

test crossings-4 {falling edges of a sine sit half a period after the rising ones} -body {
    lassign [sine 312.5e6 0.3 10e-12 10e-9] times values
    close_to [lindex [crossings $times $values 0.0 fall] 0] [expr {1.6e-9 - 0.3 / (2 * $pi * 312.5e6)}] 1e-15
} -result 1

test crossings-5 {signal that never crosses fails} -body {
    crossings {0 1 2} {0 0.1 0.2} 0.5 rise
} -returnCodes error -result {crossings: no rise crossing of 0.5}

test crossings-6 {times not increasing fail} -body {
    crossings {0 1 1 2} {0 1 0 1} 0.5 rise
} -returnCodes error -match glob -result {*times not increasing at index 2*}

test crossings-7 {unknown edge fails} -body {
    crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*edge must be rise or fall*}

test crossings-8 {values of a different length fail} -body {
    crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*values has 2 values, expected 3}

test crossings-9 {non-numeric value fails} -body {
    crossings {0 1 2} {0 x 1} 0.5 rise
} -returnCodes error -match glob -result {*values element 1 is not a number*}

# frequency

test frequency-1 {sine at 312.5 MHz} -body {
    lassign [sine 312.5e6 0.3 10e-12 100e-9] times values
    close_to [frequency [crossings $times $values 0.0 rise]] 312.5e6 1.0
} -result 1

test frequency-2 {square wave at 10 GHz from either edge} -body {
    lassign [square 10e9 1e-12 5e-9] times values
    list [close_to [frequency [crossings $times $values 0.5 rise]] 10e9 1e3] \
        [close_to [frequency [crossings $times $values 0.5 fall]] 10e9 1e3]
} -result {1 1}

test frequency-3 {edges at 500 ns keep their precision} -body {
    set edges {}
    for {set k 0} {$k < 64} {incr k} {
        lappend edges [expr {500e-9 + $k * 3.2e-9}]
    }
    close_to [frequency $edges] 312.5e6 1e-3
} -result 1

test frequency-4 {one edge fails} -body {
    frequency {1e-9}
} -returnCodes error -match glob -result {*edges has 1 values, at least 2 needed}

test frequency-5 {edges out of order fail} -body {
    frequency {1e-9 3e-9 2e-9}
} -returnCodes error -match glob -result {*not increasing*}

# phase_errors

proc edges {start period count {shift 0.0}} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$start + $k * $period + $shift}]
    }
    return $result
}

test phase-1 {late feedback gives a positive error} -body {
    set errors [phase_errors [edges 10e-9 3.2e-9 8] [edges 10e-9 3.2e-9 8 20e-12]]
    lassign [lindex $errors 3] tref error
    list [llength $errors] [close_to $tref 19.6e-9 1e-18] [close_to $error 20e-12 1e-18]
} -result {8 1 1}

test phase-2 {early feedback gives a negative error} -body {
    set errors [phase_errors [edges 10e-9 3.2e-9 8] [edges 10e-9 3.2e-9 8 -35e-12]]
    close_to [lindex $errors end 1] -35e-12 1e-18
} -result 1

test phase-3 {nearest feedback edge is taken} -body {
    set errors [phase_errors [edges 10e-9 3.2e-9 4] [edges 0 3.2e-9 12 -1.0e-9]]
    close_to [lindex $errors 0 1] -1.4e-9 1e-18
} -result 1

test phase-4 {reference edge without a feedback edge fails} -body {
    phase_errors [edges 10e-9 3.2e-9 8] [edges 10e-9 3.2e-9 4]
} -returnCodes error -match glob -result {*no feedback edge within half a reference period*}

test phase-5 {one reference edge fails} -body {
    phase_errors {10e-9} {10e-9}
} -returnCodes error -match glob -result {*at least 2 needed}

# cycle_counts

proc oscillator {ref perCycle {extra {}}} {
    set result {}
    foreach start [lrange $ref 0 end-1] stop [lrange $ref 1 end] {
        set count [expr {[dict exists $extra $start] ? $perCycle + [dict get $extra $start] : $perCycle}]
        for {set j 0} {$j < $count} {incr j} {
            lappend result [expr {$start + ($j + 0.25) * ($stop - $start) / $count}]
        }
    }
    return $result
}

test counts-1 {32 oscillator cycles per reference cycle} -body {
    set ref [edges 0 3.2e-9 6]
    cycle_counts $ref [oscillator $ref 32]
} -result {32 32 32 32 32}

test counts-2 {one short and one long cycle} -body {
    set ref [edges 0 3.2e-9 6]
    cycle_counts $ref [oscillator $ref 32 [list [lindex $ref 1] -1 [lindex $ref 3] 1]]
} -result {32 31 32 33 32}

test counts-3 {edge on a reference edge counts once} -body {
    cycle_counts {0 1 2} {0 0.5 1 1.5}
} -result {2 2}

test counts-4 {too few oscillator edges fail} -body {
    cycle_counts {0 1 2} {0.5}
} -returnCodes error -match glob -result {*oscillator edges has 1 values*}

# lock_verdict

test lock-1 {locked loop} -body {
    verdict
} -result {1 1 2.000 1.000 1}

test lock-2 {one cycle of 33 fails the count alone} -body {
    verdict extra_cycle 70
} -result {0 0 2.000 1.000 1}

test lock-3 {one cycle of 31 fails the count alone} -body {
    verdict missing_cycle 79
} -result {0 0 2.000 1.000 1}

test lock-4 {6 ps spike fails the peak-to-peak alone} -body {
    verdict spike_cycle 75 spike 6e-12
} -result {0 1 2.094 7.000 1}

test lock-5 {mean of +20 ps fails the offset alone} -body {
    verdict offset 20e-12
} -result {0 1 20.000 1.000 1}

test lock-6 {mean of -16 ps fails the offset alone} -body {
    verdict offset -16e-12
} -result {0 1 -16.000 1.000 1}

test lock-7 {fine code moving two steps fails alone} -body {
    verdict fine {17 18 19}
} -result {0 1 2.000 1.000 2}

test lock-8 {disturbances before the window are ignored} -body {
    verdict extra_cycle 10 spike_cycle 12 spike 30e-12
} -result {1 1 2.000 1.000 1}

test lock-9 {fewer than 65 reference edges fail} -body {
    verdict cycles 40
} -returnCodes error -match glob -result {*reference edges has 41 values, at least 65 needed}

test lock-10 {missing input fails} -body {
    lock_verdict [dict remove [lock_inputs] fine_counts]
} -returnCodes error -result {lock_verdict: input fine_counts missing}

test lock-11 {phase errors not covering the window fail} -body {
    set inputs [lock_inputs]
    dict set inputs phase_errors [lrange [dict get $inputs phase_errors] 0 end-1]
    lock_verdict $inputs
} -returnCodes error -match glob -result {*63 phase errors in the last 64 reference cycles*}

# A divided clock, one edge a cycle, on the reference edges within the error of each cycle
proc divided_inputs {errors} {
    set period 3.2e-9
    set ref {}
    set pairs {}
    set divided {}
    set k 0
    foreach error $errors {
        set tref [expr {100e-9 + $k * $period}]
        lappend ref $tref
        lappend pairs [list $tref $error]
        if {$error ne "none"} {
            lappend divided [expr {$tref + $error}]
        }
        incr k
    }
    set pairs [lmap pair $pairs {expr {[lindex $pair 1] eq "none" ? [list [lindex $pair 0] 0.0] : $pair}}]
    return [dict create ref_edges $ref phase_errors [lrange $pairs 1 end] osc_edges $divided \
        fine_times $ref fine_counts [lrepeat [llength $ref] 20] N 1 window 64]
}

proc crossing_errors {{missing -1}} {
    set errors {}
    for {set k 0} {$k < 70} {incr k} {
        lappend errors [expr {$k == $missing ? "none" : ($k / 10) % 2 ? -0.2e-12 : 0.3e-12}]
    }
    return $errors
}

test lock-12 {an error crossing zero reads 2 and 0 between the reference edges, and 1 centred on them} -body {
    set inputs [divided_inputs [crossing_errors]]
    set plain [lock_verdict $inputs]
    dict set inputs count_shift -1.6e-9
    set centred [lock_verdict $inputs]
    list [dict get $plain count_ok] [dict get $plain count_min] [dict get $plain count_max] \
        [dict get $centred count_ok] [dict get $centred count_min] [dict get $centred count_max] \
        [dict get $centred locked]
} -result {0 0 2 1 1 1 1}

test lock-13 {a missing divided edge still fails with the cycles centred} -body {
    set inputs [divided_inputs [crossing_errors 40]]
    dict set inputs count_shift -1.6e-9
    set result [lock_verdict $inputs]
    list [dict get $result count_ok] [dict get $result count_min] [dict get $result locked]
} -result {0 0 0}

test lock-14 {a garbled count shift fails} -body {
    set inputs [divided_inputs [crossing_errors]]
    dict set inputs count_shift -1.6e-9s
    lock_verdict $inputs
} -returnCodes error -match glob -result {lock_verdict: count shift is not a number*}

# settle_time

proc decay {amplitude tau tStep final} {
    set times {}
    set errors {}
    for {set k 0} {$k < 200} {incr k} {
        set t [expr {$k * 3.2e-9}]
        lappend times $t
        if {$t < $tStep} {
            lappend errors $final
        } else {
            lappend errors [expr {$final + $amplitude * exp(-($t - $tStep) / $tau)}]
        }
    }
    return [list $times $errors]
}

test settle-1 {exponential from +40 ps with tau 50 ns into 1 ps} -body {
    lassign [decay 40e-12 50e-9 32e-9 2e-12] times errors
    close_to [settle_time $times $errors 32e-9 1e-12 2e-12] [expr {50e-9 * log(40)}] 0.2e-9
} -result 1

test settle-2 {exponential from -40 ps settles in the same time} -body {
    lassign [decay -40e-12 50e-9 32e-9 2e-12] times errors
    close_to [settle_time $times $errors 32e-9 1e-12 2e-12] [expr {50e-9 * log(40)}] 0.2e-9
} -result 1

test settle-3 {response still outside the band at the end fails} -body {
    lassign [decay 40e-12 500e-9 32e-9 0] times errors
    settle_time $times $errors 32e-9 1e-12 0
} -returnCodes error -match glob -result {*never settles*}

test settle-4 {response that never leaves the band fails} -body {
    lassign [decay 0.5e-12 50e-9 32e-9 0] times errors
    settle_time $times $errors 32e-9 1e-12 0
} -returnCodes error -match glob -result {*never leaves the band*}

# step_error_pct

proc response {tau scale baseline shift} {
    set times {}
    set errors {}
    for {set k 0} {$k < 150} {incr k} {
        set t [expr {$k * 3.2e-9 + $shift}]
        lappend times $t
        if {$t < 64e-9} {
            lappend errors $baseline
        } else {
            lappend errors [expr {$baseline + $scale * 40e-12 * (1 - exp(-($t - 64e-9) / $tau))}]
        }
    }
    return [list $times $errors]
}

test step-1 {responses differing by 10% of the step} -body {
    lassign [response 50e-9 1.0 3e-12 0] timesA errorsA
    lassign [response 50e-9 0.9 -2e-12 1.6e-9] timesB errorsB
    set expected [expr {10.0 * (1 - exp(-(149 * 3.2e-9 - 64e-9) / 50e-9))}]
    list [close_to [step_error_pct $timesA $errorsA $timesB $errorsB 64e-9 40e-12] $expected 0.01] \
        [close_to [step_error_pct $timesB $errorsB $timesA $errorsA 64e-9 -40e-12] $expected 0.01]
} -result {1 1}

test step-2 {identical responses on shifted grids agree} -body {
    lassign [response 50e-9 1.0 0 0] timesA errorsA
    lassign [response 50e-9 1.0 5e-12 1.6e-9] timesB errorsB
    expr {[step_error_pct $timesA $errorsA $timesB $errorsB 64e-9 40e-12] < 0.5}
} -result 1

test step-3 {responses that do not overlap fail} -body {
    lassign [response 50e-9 1.0 0 0] timesA errorsA
    set timesB [concat [lrange $timesA 0 9] {500e-9 503.2e-9}]
    set errorsB [concat [lrange $errorsA 0 9] {40e-12 40e-12}]
    step_error_pct $timesA $errorsA $timesB $errorsB 64e-9 40e-12
} -returnCodes error -result {step_error_pct: responses A and B do not overlap after the step}

test step-4 {fewer than ten samples before the step fail} -body {
    lassign [response 50e-9 1.0 0 0] timesA errorsA
    step_error_pct $timesA $errorsA $timesA $errorsA 20e-9 40e-12
} -returnCodes error -match glob -result {*has 7 samples before the step, 10 needed}

test step-5 {response ending before the step fails} -body {
    lassign [response 50e-9 1.0 0 0] timesA errorsA
    set timesB [lrange $timesA 0 20]
    set errorsB [lrange $errorsA 0 20]
    step_error_pct [lrange $timesA 0 19] [lrange $errorsA 0 19] $timesB $errorsB 64e-9 40e-12
} -returnCodes error -match glob -result {*has no samples after the step}

test step-6 {responses starting at the step, compared without a baseline} -body {
    lassign [response 50e-9 1.0 0 0] timesA errorsA
    lassign [response 50e-9 0.8 0 1.6e-9] timesB errorsB
    set afterA [lrange $timesA 20 end]
    set afterB [lrange $timesB 20 end]
    set expected [expr {20.0 * (1 - exp(-(149 * 3.2e-9 - 64e-9) / 50e-9))}]
    list [close_to [step_error_pct $afterA [lrange $errorsA 20 end] $afterB [lrange $errorsB 20 end] 64e-9 40e-12 0] $expected 0.01] \
        [close_to [step_error_pct $afterB [lrange $errorsB 20 end] $afterA [lrange $errorsA 20 end] 64e-9 40e-12 0] $expected 0.01]
} -result {1 1}

test step-7 {a baseline that is no count fails} -body {
    lassign [response 50e-9 1.0 0 0] timesA errorsA
    step_error_pct $timesA $errorsA $timesA $errorsA 64e-9 40e-12 -1
} -returnCodes error -match glob -result {*baseline must be a count*}

test step-8 {each response from its own level before the step} -body {
    lassign [response 50e-9 1.0 3e-12 0] timesA errorsA
    lassign [response 50e-9 0.9 -5e-12 0] timesB errorsB
    set expected [expr {10.0 * (1 - exp(-(149 * 3.2e-9 - 64e-9) / 50e-9))}]
    list [close_to [step_error_pct $timesA $errorsA $timesB $errorsB 64e-9 40e-12 2] $expected 0.01] \
        [close_to [step_error_pct $timesA $errorsA $timesB $errorsB 64e-9 40e-12 0] [expr {$expected + 20.0}] 0.01]
} -result {1 1}

# end_slope and slope_gap_pct

# Ten cycles after a step at 0: flat at level, then from edge bend on falling by fall a cycle
proc ramp {level fall bend} {
    set times {}
    set errors {}
    for {set k -3} {$k <= 10} {incr k} {
        lappend times [expr {$k * 3.2e-9}]
        lappend errors [expr {$level - ($k > $bend ? ($k - $bend) * $fall : 0)}]
    }
    return [list $times $errors]
}

test slope-1 {a fall of 0.5 ps a cycle over the last five edges} -body {
    lassign [ramp 30e-12 0.5e-12 5] times errors
    close_to [end_slope $times $errors 5] [expr {-0.5e-12 / 3.2e-9}] 1e-9
} -result 1

test slope-2 {a bend before the last edges is not seen} -body {
    lassign [ramp 30e-12 0.5e-12 5] times errors
    lassign [ramp 30e-12 0.5e-12 7] bentTimes bentErrors
    list [close_to [end_slope $times $errors 6] [expr {-0.5e-12 / 3.2e-9}] 1e-9] \
        [close_to [end_slope $bentTimes $bentErrors 3] [expr {-0.5e-12 / 3.2e-9}] 1e-9]
} -result {1 1}

test slope-3 {a count below two fails} -body {
    lassign [ramp 30e-12 0.5e-12 5] times errors
    end_slope $times $errors 1
} -returnCodes error -match glob -result {end_slope: count must be at least 2*}

test slope-4 {a garbled error fails} -body {
    lassign [ramp 30e-12 0.5e-12 5] times errors
    end_slope $times [lreplace $errors end end 1.2e-12x] 5
} -returnCodes error -match glob -result {end_slope: errors element 13 is not a number*}

test slope-gap-1 {a flat end against 0.5 ps a cycle is 12.5 % of 40 ps over ten cycles, either way} -body {
    lassign [ramp 20e-12 0 0] timesA errorsA
    lassign [ramp 25e-12 0.5e-12 4] timesB errorsB
    list [close_to [slope_gap_pct $timesA $errorsA $timesB $errorsB 0 40e-12 5] 12.5 1e-6] \
        [close_to [slope_gap_pct $timesB $errorsB $timesA $errorsA 0 -40e-12 5] 12.5 1e-6]
} -result {1 1}

test slope-gap-2 {twice the fall is twice the gap, and equal falls agree} -body {
    lassign [ramp 20e-12 0 0] timesA errorsA
    lassign [ramp 25e-12 1e-12 4] timesB errorsB
    lassign [ramp 35e-12 1e-12 2] timesC errorsC
    list [close_to [slope_gap_pct $timesA $errorsA $timesB $errorsB 0 40e-12 5] 25.0 1e-6] \
        [close_to [slope_gap_pct $timesB $errorsB $timesC $errorsC 0 40e-12 5] 0.0 1e-6]
} -result {1 1}

test slope-gap-3 {samples before the step are not counted} -body {
    lassign [ramp 20e-12 0 0] timesA errorsA
    slope_gap_pct $timesA $errorsA $timesA $errorsA 28.8e-9 40e-12 5
} -returnCodes error -result {slope_gap_pct: response A has 2 samples after the step, 5 needed}

test slope-gap-4 {a missing error fails} -body {
    lassign [ramp 20e-12 0 0] timesA errorsA
    slope_gap_pct $timesA $errorsA $timesA [lrange $errorsA 0 end-1] 0 40e-12 5
} -returnCodes error -result {slope_gap_pct: errors B has 13 values, expected 14}

test slope-gap-5 {a zero step fails} -body {
    lassign [ramp 20e-12 0 0] timesA errorsA
    slope_gap_pct $timesA $errorsA $timesA $errorsA 0 0 5
} -returnCodes error -result {slope_gap_pct: step size is zero}

# worst_of

test worst-1 {largest value in either order} -body {
    list [worst_of {1.5 -7 4.25}] [worst_of {4.25 -7 1.5}]
} -result {4.25 4.25}

test worst-2 {smallest value in either order} -body {
    list [worst_of -min {1.5 -7 4.25}] [worst_of -min {4.25 1.5 -7}]
} -result {-7 -7}

test worst-3 {empty list fails} -body {
    worst_of {}
} -returnCodes error -result {worst_of: empty list}

test worst-4 {non-numeric value fails} -body {
    worst_of {1 two 3}
} -returnCodes error -match glob -result {*element 1 is not a number*}

cleanupTests
