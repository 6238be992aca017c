# Tests of the spur bench measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. bench lib]
package require measure
package require spur
namespace import ::spur::*

set cases [file join $here cases]
set pi [expr {acos(-1)}]
set fref 312.5e6
set period [expr {1.0 / $fref}]

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return 1
    }
    return "$actual, expected $expected within $tolerance"
}

# Samples on an uneven grid, as ngspice writes them: steps from 1 to 7 ps in a fixed pattern
proc uneven {stop function} {
    set times {}
    set values {}
    set t 0.0
    set index 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [apply $function $t]
        set t [expr {$t + (1 + ($index * 3) % 7) * 1e-12}]
        incr index
    }
    return [list $times $values]
}

# Rectangular pulse of height and width at the start of every period, edges of 1 fs
proc pulse_train {height width cycles} {
    global period
    set times {}
    set values {}
    for {set k 0} {$k < $cycles} {incr k} {
        set start [expr {$k * $period}]
        lappend times $start [expr {$start + 1e-15}] [expr {$start + $width}] [expr {$start + $width + 1e-15}]
        lappend values 0.6 [expr {0.6 + $height}] [expr {0.6 + $height}] 0.6
    }
    lappend times [expr {$cycles * $period}]
    lappend values 0.6
    return [list $times $values]
}

# fundamental

test fundamental-1 {a sine at fref on an uneven grid gives its amplitude} -body {
    lassign [uneven 11e-9 [list t "expr {0.6 + 2e-3 * sin(2 * $pi * $fref * \$t + 0.7)}"]] times values
    close_to [fundamental $times $values $fref 0.5e-9 3] 2e-3 2e-7
} -result 1

test fundamental-2 {half the amplitude gives half the fundamental} -body {
    lassign [uneven 10e-9 [list t "expr {0.6 + 1e-3 * cos(2 * $pi * $fref * \$t)}"]] times values
    close_to [fundamental $times $values $fref 0.0 3] 1e-3 1e-7
} -result 1

test fundamental-3 {the second harmonic and the level are rejected} -body {
    lassign [uneven 10e-9 [list t "expr {0.55 + 1e-3 * sin(2 * $pi * $fref * \$t) + 5e-3 * sin(4 * $pi * $fref * \$t)}"]] times values
    close_to [fundamental $times $values $fref 0.2e-9 2] 1e-3 2e-7
} -result 1

test fundamental-4 {a pulse train gives 2 h / pi |sin(pi w fref)|} -body {
    lassign [pulse_train -20e-3 0.15e-9 4] times values
    set expected [expr {2 * 20e-3 / $pi * abs(sin($pi * 0.15e-9 * $fref))}]
    close_to [fundamental $times $values $fref 0.0 4] $expected 1e-8
} -result 1

test fundamental-5 {a pulse twice as wide is not taken for the narrow one} -body {
    lassign [pulse_train -20e-3 0.3e-9 4] times values
    set narrow [expr {2 * 20e-3 / $pi * abs(sin($pi * 0.15e-9 * $fref))}]
    expr {[fundamental $times $values $fref 0.0 4] > 1.8 * $narrow}
} -result 1

test fundamental-6 {a triangle wave read from a wrdata file gives 4 App / pi^2} -body {
    set waves [measure::read_waves [file join $cases spur_ripple.txt]]
    set amplitude [fundamental [dict get $waves time] [dict get $waves v(vctrl)] $fref 0.0 3]
    close_to $amplitude [expr {4 * 2e-3 / ($pi * $pi)}] 1e-9
} -result 1

test fundamental-7 {a window past the end of the waveform fails} -body {
    lassign [pulse_train -20e-3 0.15e-9 2] times values
    fundamental $times $values $fref 0.1e-9 2
} -returnCodes error -match glob -result {fundamental: the window * is not inside*}

test fundamental-8 {a part cycle fails} -body {
    lassign [pulse_train -20e-3 0.15e-9 2] times values
    fundamental $times $values $fref 0.0 1.5
} -returnCodes error -match glob -result {fundamental: cycles must be a whole number*}

test fundamental-9 {a value that is not a number fails} -body {
    fundamental {0 1e-9 2e-9 3e-9 4e-9} {0.6 0.61 nan 0.6 0.6} $fref 0.0 1
} -returnCodes error -match glob -result {*values element 2 is not a number*}

test fundamental-10 {times that go back fail} -body {
    fundamental {0 1e-9 0.5e-9 3e-9 4e-9} {0.6 0.61 0.6 0.6 0.6} $fref 0.0 1
} -returnCodes error -match glob -result {*times not increasing*}

test fundamental-11 {a garbled waveform file fails} -body {
    measure::read_waves [file join $cases spur_garbled.txt]
} -returnCodes error -match glob -result {read_waves: * line 4 *}

test fundamental-12 {a missing waveform file fails} -body {
    measure::read_waves [file join $cases spur_missing.txt]
} -returnCodes error -match glob -result {read_waves: cannot read*}

# sideband_dbc

test sideband-1 {1.9 mV at 500 MHz/V and 312.5 MHz is -56.4 dBc} -body {
    close_to [sideband_dbc 500e6 1.9e-3 $fref] [expr {20 * log10(500e6 * 1.9e-3 / 625e6)}] 1e-9
} -result 1

test sideband-2 {the known value, typed in} -body {
    format %.2f [sideband_dbc 500e6 1.9e-3 $fref]
} -result -56.36

test sideband-3 {twice the ripple is 6 dB more} -body {
    close_to [expr {[sideband_dbc 450e6 4e-3 $fref] - [sideband_dbc 450e6 2e-3 $fref]}] 6.0206 1e-4
} -result 1

test sideband-4 {no ripple fails} -body {
    sideband_dbc 500e6 0 $fref
} -returnCodes error -result {sideband_dbc: amplitude must be positive, got 0}

test sideband-5 {a garbled gain fails} -body {
    sideband_dbc 5e8x 1e-3 $fref
} -returnCodes error -match glob -result {sideband_dbc: kvp is not a number*}

# worst

test worst-1 {the higher spur is picked, lower first} -body {
    worst {{-10e-12 -52.1} {10e-12 -47.3}}
} -result {10e-12 -47.3}

test worst-2 {the higher spur is picked, higher first} -body {
    worst {{10e-12 -47.3} {-10e-12 -52.1}}
} -result {10e-12 -47.3}

test worst-3 {the middle of a sweep can be the worst} -body {
    worst {{-5 -60} {0 -44.5} {5 -58}}
} -result {0 -44.5}

test worst-4 {an empty sweep fails} -body {
    worst {}
} -returnCodes error -result {worst: no cases}

test worst-5 {a figure that is not a number fails} -body {
    worst {{-10 -52.1} {10 failed}}
} -returnCodes error -match glob -result {worst: figure of 10 is not a number*}

test worst-6 {a case without its figure fails} -body {
    worst {{-10 -52.1} {10}}
} -returnCodes error -match glob -result {worst: "10" is not a label and a figure}

# reset_pulses

test reset-1 {overlap from the later rise to the earlier fall} -body {
    lmap pulse [reset_pulses {1e-9 4.2e-9} {1.43e-9 4.61e-9} {1.01e-9 4.2e-9} {1.42e-9 4.6e-9}] {
        format %.3f [expr {$pulse * 1e9}]
    }
} -result {0.410 0.400}

test reset-2 {the same with up and dn swapped} -body {
    lmap pulse [reset_pulses {1.01e-9 4.2e-9} {1.42e-9 4.6e-9} {1e-9 4.2e-9} {1.43e-9 4.61e-9}] {
        format %.3f [expr {$pulse * 1e9}]
    }
} -result {0.410 0.400}

test reset-3 {up and dn never together fails} -body {
    reset_pulses {1e-9} {1.4e-9} {5e-9} {5.4e-9}
} -returnCodes error -result {reset_pulses: up and dn never were high together}

test reset-4 {a missing edge list fails} -body {
    reset_pulses {1e-9} {} {1e-9} {1.4e-9}
} -returnCodes error -match glob -result {reset_pulses: upFall has 0 values*}

# mismatch_pct

test mismatch-1 {up 2 % above down} -body {
    format %.3f [mismatch_pct 0.909e-3 0.891e-3]
} -result 2.000

test mismatch-2 {down above up gives the opposite sign} -body {
    format %.3f [mismatch_pct 0.891e-3 0.909e-3]
} -result -2.000

test mismatch-3 {a dead side fails} -body {
    mismatch_pct 0.9e-3 0
} -returnCodes error -result {mismatch_pct: down current must be positive, got 0}

# trap_frequency

test trap-1 {10 GHz counted at a 2 ps step was 10.01318 GHz} -body {
    format %.5f [expr {[trap_frequency 10e9 2e-12] / 1e9}]
} -result 10.01318

test trap-2 {twice the step needs four times the correction} -body {
    set ratio [expr {([trap_frequency 10e9 2e-12] - 10e9) / ([trap_frequency 10e9 1e-12] - 10e9)}]
    close_to $ratio 4.0 0.01
} -result 1

test trap-3 {the corrected frequency is above the counted one} -body {
    expr {[trap_frequency 9.75e9 2e-12] > 9.75e9}
} -result 1

test trap-4 {a step of zero fails} -body {
    trap_frequency 10e9 0
} -returnCodes error -result {trap_frequency: step must be positive, got 0}

test trap-5 {a garbled frequency fails} -body {
    trap_frequency 10.2e9GHz 2e-12
} -returnCodes error -match glob -result {trap_frequency: frequency is not a number*}

test trap-6 {fewer than four steps a cycle fails} -body {
    trap_frequency 10e9 30e-12
} -returnCodes error -match glob -result {trap_frequency: * under 4 steps a cycle}

# coarse_for: a bank with 1/f^2 = a + b code

proc bank {code} {
    expr {1.0 / sqrt(1.0 / 11e9 ** 2 + $code * 1.9e-23)}
}

test coarse-1 {the code of a frequency on a straight 1/f^2} -body {
    close_to [coarse_for 32 [bank 32] 96 [bank 96] [bank 41]] 41.0 1e-6
} -result 1

test coarse-2 {the same with the two codes swapped} -body {
    close_to [coarse_for 96 [bank 96] 32 [bank 32] [bank 41]] 41.0 1e-6
} -result 1

test coarse-3 {a frequency above both codes lies below the lower code} -body {
    close_to [coarse_for 32 [bank 32] 96 [bank 96] [bank 12.5]] 12.5 1e-6
} -result 1

test coarse-4 {two codes at one frequency fail} -body {
    coarse_for 32 10e9 96 10e9 10.25e9
} -returnCodes error -match glob -result {coarse_for: codes 32 and 96 give no slope*}

test coarse-5 {a missing frequency fails} -body {
    coarse_for 32 {} 96 9.3e9 10.25e9
} -returnCodes error -match glob -result {coarse_for: frequencyA is not a number*}

# fine_for

test fine-1 {above the target, cells are switched on} -body {
    fine_for {{40 10.256e9}} 10.25e9 1.5e6
} -result 44

test fine-2 {below the target, cells are switched off} -body {
    fine_for {{40 10.244e9}} 10.25e9 1.5e6
} -result 36

test fine-3 {half the step moves twice as far} -body {
    fine_for {{40 10.256e9}} 10.25e9 0.75e6
} -result 48

test fine-4 {with two tries their own slope is used, not the step given} -body {
    fine_for {{40 10.262e9} {44 10.256e9}} 10.25e9 3e6
} -result 48

test fine-5 {the same two tries in the other order} -body {
    fine_for {{44 10.256e9} {40 10.262e9}} 10.25e9 3e6
} -result 48

test fine-6 {a frequency that rises with the fine code fails} -body {
    fine_for {{40 10.25e9} {44 10.26e9}} 10.25e9 1.5e6
} -returnCodes error -match glob -result {fine_for: the frequency does not fall*}

test fine-7 {no tries fail} -body {
    fine_for {} 10.25e9 1.5e6
} -returnCodes error -result {fine_for: no tries}

test fine-8 {a try without its frequency fails} -body {
    fine_for {{40}} 10.25e9 1.5e6
} -returnCodes error -result {fine_for: "40" is not a fine code and a frequency}

# mean_drift

test drift-1 {the largest move between cycle means} -body {
    close_to [mean_drift {0.6050 0.6052 0.60515 0.6049}] 0.25e-3 1e-12
} -result 1

test drift-2 {a fall counts as much as a rise, in either order} -body {
    list [close_to [mean_drift {0.6 0.6003}] 0.3e-3 1e-12] [close_to [mean_drift {0.6003 0.6}] 0.3e-3 1e-12]
} -result {1 1}

test drift-3 {a steady level gives no drift} -body {
    mean_drift {0.6 0.6 0.6}
} -result 0.0

test drift-4 {one mean fails} -body {
    mean_drift {0.6}
} -returnCodes error -result {mean_drift: 1 cycle means, at least 2 needed}

test drift-5 {a garbled mean fails} -body {
    mean_drift {0.6 0.6o1 0.6}
} -returnCodes error -match glob -result {mean_drift: means element 1 is not a number*}

# spread_pct

test spread-1 {2.5 and 2.6 mV are 4 % apart} -body {
    format %.3f [spread_pct 2.5e-3 2.6e-3]
} -result 4.000

test spread-2 {the same in the other order} -body {
    format %.3f [spread_pct 2.6e-3 2.5e-3]
} -result 4.000

test spread-3 {twice the figure is 100 % apart} -body {
    format %.1f [spread_pct 1e-3 2e-3]
} -result 100.0

test spread-4 {a window without ripple fails} -body {
    spread_pct 2.5e-3 0
} -returnCodes error -result {spread_pct: second window must be positive, got 0}

source [file join $here .. bench spur.tcl]

test skew-missed-1 {a skew within half a picosecond short of its target is kept} -body {
    list [bench::skew_missed -10e-12 -9.6e-12] [bench::skew_missed 10e-12 10.14e-12]
} -result {0 0}

test skew-missed-2 {a skew short by more, far past, or of the other sign is a miss} -body {
    list [bench::skew_missed -10e-12 -9.43e-12] [bench::skew_missed 10e-12 11.6e-12] \
        [bench::skew_missed 10e-12 -10e-12]
} -result {1 1 1}

# The ripple of a settled run: two windows, the cycle means, the skew and the reset pulse

# A run folder with six reference cycles from bench::first on: vctrl a sine at fref of early
# amplitude in cycles 2 and 3 and late in cycles 4 and 5, the feedback clock skew after the
# reference, up and dn 10 ps apart and high together for 0.41 ns
proc settled_run {name early late skew} {
    global fref period
    set folder [tcltest::makeDirectory $name]
    set first $bench::first
    set pi [expr {acos(-1)}]
    set rows [list " time v(vctrl) v(clk_ref) v(clk_fb) v(up) v(dn)"]
    set t 0.0
    set index 0
    set stop [expr {$first + 6 * $period}]
    while {$t <= $stop} {
        set cycle [expr {int(floor(($t - $first) / $period))}]
        set amplitude [expr {$cycle >= 4 ? $late : ($cycle >= 2 ? $early : 0.5 * $early)}]
        set vctrl [expr {0.605 + $amplitude * sin(2 * $pi * $fref * ($t - $first))}]
        set phase [expr {fmod($t - $first + 10 * $period, $period)}]
        lappend rows [format "%.12e %.12e %.12e %.12e %.12e %.12e" $t $vctrl \
            [square $phase 0.26e-9 0.5e-9] [square $phase [expr {0.26e-9 + $skew}] 0.5e-9] \
            [square $phase 0.48e-9 0.42e-9] [square $phase 0.49e-9 0.41e-9]]
        set t [expr {min($t + (1 + ($index * 3) % 7) * 1e-12, $t < $stop ? $stop : 2 * $stop)}]
        incr index
    }
    tcltest::makeFile [join $rows \n] waves.txt $folder
    return $folder
}

# 0 to 1.2 V with 30 ps edges, rising at start and falling width later
proc square {phase start width} {
    set rise [expr {($phase - $start) / 30e-12}]
    set fall [expr {($phase - $start - $width) / 30e-12}]
    expr {1.2 * (min(max($rise, 0.0), 1.0) - min(max($fall, 0.0), 1.0))}
}

set settledLog "mean1 = 0.6051\nmean2 = 0.60505\nmean3 = 0.60502\nmean4 = 0.60500\nmean5 = 0.60501\n"
set bench::vdd 1.2

test ripple-1 {the larger window is the ripple, the later one here} -body {
    set result [bench::ripple_of [settled_run later 2.0e-3 2.1e-3 10e-12] $settledLog 6]
    list [close_to [dict get $result amplitude] 2.1e-3 1e-7] [format %.2f [dict get $result spread]] \
        [close_to [dict get $result drift] 0.05e-3 1e-9] [dict get $result settle] \
        [format %.2f [expr {[dict get $result skew] * 1e12}]] [format %.3f [expr {[dict get $result reset] * 1e9}]]
} -result {1 5.00 1 2 10.00 0.410}

test ripple-2 {the larger window is the ripple, the earlier one here} -body {
    set result [bench::ripple_of [settled_run earlier 2.1e-3 2.0e-3 10e-12] $settledLog 6]
    close_to [dict get $result amplitude] 2.1e-3 1e-7
} -result 1

test ripple-3 {a feedback edge ahead of the reference gives a negative skew} -body {
    set result [bench::ripple_of [settled_run ahead 2.0e-3 2.0e-3 -10e-12] $settledLog 6]
    format %.2f [expr {[dict get $result skew] * 1e12}]
} -result -10.00

test ripple-4 {a cycle mean that ngspice failed fails} -body {
    bench::ripple_of [settled_run failed 2.0e-3 2.0e-3 10e-12] [string map {"mean4 = 0.60500" "mean4 = failed"} $settledLog] 6
} -returnCodes error -result {measure mean4 failed or is missing}

test ripple-5 {a missing cycle mean fails} -body {
    bench::ripple_of [settled_run nomean 2.0e-3 2.0e-3 10e-12] [string map {"mean3 = 0.60502" ""} $settledLog] 6
} -returnCodes error -result {measure mean3 failed or is missing}

test ripple-6 {a missing waveform file fails} -body {
    set folder [tcltest::makeDirectory empty]
    bench::ripple_of $folder $settledLog 6
} -returnCodes error -match glob -result {read_waves: cannot read*}

test ripple-7 {a run too short for its windows fails} -body {
    bench::ripple_of [settled_run short 2.0e-3 2.0e-3 10e-12] $settledLog 4
} -returnCodes error -match glob -result {*holds no two windows*}

# The oscillator runs' counted frequency, with the step's slowing undone

test checkpoint-1 {the cycle at which a run stopped} -body {
    list [bench::checkpoint_of "checkpoint = 2.000000000000e+01\ndrift = 9.1e-05\n" 20 40] \
        [bench::checkpoint_of "checkpoint = 3.300000000000e+01\n" 20 40]
} -result {20 33}

test checkpoint-2 {a stop before the first check or after the last fails} -body {
    list [catch {bench::checkpoint_of "checkpoint = 19\n" 20 40}] [catch {bench::checkpoint_of "checkpoint = 41\n" 20 40}]
} -result {1 1}

test checkpoint-3 {a part cycle, a garbled or a missing stop fails} -body {
    list [catch {bench::checkpoint_of "checkpoint = 20.5\n" 20 40} message] $message \
        [catch {bench::checkpoint_of "checkpoint = failed\n" 20 40}] [catch {bench::checkpoint_of "drift = 1e-5\n" 20 40}]
} -result {1 {spur.tcl: the run stopped at "20.5", not a whole cycle from 20 to 40} 1 1}

test control-1 {a long run stops at each cycle from the first check and ends at the last} -body {
    set text [bench::ripple_control 20 22]
    list [regexp -all {stop when time > } $text] [regexp -all {\nresume\n} $text] [regexp -all {\n *quit\n} $text] \
        [regexp -all {meas tran mean} $text] [regexp {meas tran mean15 avg v\(vctrl\) from=5\.000000e-08 to=5\.320000e-08} $text]
} -result {2 2 3 15 1}

test control-2 {a short run goes to its end} -body {
    set text [bench::ripple_control]
    list [regexp -all {stop when} $text] [regexp -all {\nrun\n} $text] [regexp -all {wrdata waves.txt} $text]
} -result {0 1 1}

test counted-1 {a count at 2 ps steps is corrected} -body {
    format %.5f [expr {[bench::counted_frequency "fosc = 1.0e10\nAccepted timepoints = 870\n" 4] / 1e9}]
} -result 10.01318

test counted-2 {a run with steps below the maximum fails} -body {
    bench::counted_frequency "fosc = 1.0e10\nAccepted timepoints = 1000\n" 4
} -returnCodes error -match glob -result {*took 1000 time points*}

test counted-3 {a failed count fails} -body {
    bench::counted_frequency "fosc = failed\nAccepted timepoints = 870\n" 4
} -returnCodes error -result {measure fosc failed or is missing}

test counted-4 {a log without its time points fails} -body {
    bench::counted_frequency "fosc = 1.0e10\n" 4
} -returnCodes error -match glob -result {*gives no time points}

cleanupTests
