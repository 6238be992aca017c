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

# The bench's own acceptance of a skew reached at the PFD
source [file join $here .. bench spur.tcl]

test skew-missed-1 {a skew within half a picosecond short of its target is kept} -body {
    list [bench::skew_missed -10e-12 -9.6e-12] [bench::skew_missed 10e-12 10.14e-12]
} -result {0 0}

test skew-missed-2 {a skew short by more, far past, or of the other sign is a miss} -body {
    list [bench::skew_missed -10e-12 -9.43e-12] [bench::skew_missed 10e-12 11.6e-12] \
        [bench::skew_missed 10e-12 -10e-12]
} -result {1 1 1}

cleanupTests
