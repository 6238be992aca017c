# Tests of the behavioural loop's measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. bench lib]
package require measure
package require loopmodel
namespace import ::loopmodel::*

set cases [file join $here cases]
set pi [expr {acos(-1)}]
set period 3.2e-9

proc rounded {values {digits 3}} {
    lmap value $values {string map {-0.000 0.000} [format %.${digits}f $value]}
}

proc mean_and_sigma {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}]]
}

# Deviations of a loop's output: each tone {frequency gain_db phase_deg amplitude} passed through
# with its gain and phase, plus a slope and an offset the fit must ignore.
proc loop_output {count tones {offset 3e-12} {slope 1e-15}} {
    global pi period
    set input {}
    set output {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k * $period}]
        set in 0.0
        set out [expr {$offset + $slope * $k}]
        foreach tone $tones {
            lassign $tone frequency gain phase amplitude
            set angle [expr {2 * $pi * $frequency * $t}]
            set in [expr {$in + $amplitude * sin($angle)}]
            set out [expr {$out + $amplitude * 10 ** ($gain / 20.0) * sin($angle + $phase * $pi / 180)}]
        }
        lappend input [list $k $in]
        lappend output [list $k $out]
    }
    return [list $input $output]
}

# gaussian

test gaussian-1 {seeded normal deviates have the asked sigma and no offset} -body {
    lassign [mean_and_sigma [gaussian 7 4000 0.5e-12]] mean sigma
    list [expr {abs($mean) < 0.03e-12}] [format %.2f [expr {$sigma / 0.5e-12}]]
} -result {1 1.00}

test gaussian-2 {the same seed gives the same series, another seed another} -body {
    set a [gaussian 11 5 1.0]
    set b [gaussian 11 5 1.0]
    set c [gaussian 12 5 1.0]
    list [expr {$a eq $b}] [expr {$a eq $c}] [llength $a]
} -result {1 0 5}

test gaussian-3 {garbled sigma fails} -body {
    gaussian 1 10 0.3ps
} -returnCodes error -match glob -result {gaussian: sigma is not a number*}

test gaussian-4 {negative count fails} -body {
    gaussian 1 -2 1.0
} -returnCodes error -match glob -result {gaussian: count must be an integer*}

# edges and deviations

test edges-1 {a tone moves the edge a quarter of its period in by its amplitude} -body {
    set edges [edges 1e-9 $period 3 {{78.125e6 2e-12}} {0 0 0}]
    rounded [lmap edge $edges {expr {$edge * 1e12}}]
} -result {1000.000 4202.000 7400.000}

test edges-2 {noise adds edge by edge, a late edge deviates positive} -body {
    set edges [edges 0 $period 3 {} {0 1e-12 -2e-12}]
    lmap pair [deviations $edges 0 $period] {list [lindex $pair 0] [format %.3f [expr {[lindex $pair 1] * 1e12}]]}
} -result {{0 0.000} {1 1.000} {2 -2.000}}

test edges-3 {noise of the wrong length fails} -body {
    edges 0 $period 3 {} {0 0}
} -returnCodes error -match glob -result {edges: noise has 2 values, expected 3}

test edges-4 {garbled tone fails} -body {
    edges 0 $period 2 {{1e6}} {0 0}
} -returnCodes error -match glob -result {edges: tone "1e6" is not*}

test pwl-1 {each edge crosses mid-rail at its own time} -body {
    pwl {1e-9 4.2e-9} 1.2 30e-12 1.6e-9
} -result {0 0 9.850000000e-10 0 1.000000000e-09 0.6 1.015000000e-09 1.2 2.585000000e-09 1.2 2.600000000e-09 0.6 2.615000000e-09 0 4.185000000e-09 0 4.200000000e-09 0.6 4.215000000e-09 1.2 5.785000000e-09 1.2 5.800000000e-09 0.6 5.815000000e-09 0}

test pwl-2 {an edge inside the pulse before it fails} -body {
    pwl {1e-9 2.5e-9} 1.2 30e-12 1.6e-9
} -returnCodes error -match glob -result {pwl: the edge at 2.500000e-09 s overlaps*}

test deviations-1 {an edge that skips a slot keeps its own slot} -body {
    lmap pair [deviations [list 0.0 [expr {2 * $period + 0.5e-12}]] 0 $period] {lindex $pair 0}
} -result {0 2}

test deviations-2 {unordered edges fail} -body {
    deviations {2e-9 1e-9} 0 $period
} -returnCodes error -match glob -result {deviations: edges not increasing*}

# tones

test tones-1 {phasors of two tones with an offset and a slope} -body {
    set times {}
    set values {}
    for {set k 0} {$k < 400} {incr k} {
        set t [expr {$k * 1e-8}]
        lappend times $t
        lappend values [expr {0.3 + 2.0 * $t / 4e-6 + 1.5 * cos(2 * $pi * 1e6 * $t)
                              - 0.5 * sin(2 * $pi * 3e6 * $t)}]
    }
    lmap phasor [tones $times $values {1e6 3e6}] {rounded $phasor}
} -result {{1.500 0.000} {0.000 0.500}}

test tones-2 {too few samples for the tones fails} -body {
    tones {0 1 2 3 4 5 6 7} {0 0 0 0 0 0 0 0} {0.1 0.2}
} -returnCodes error -match glob -result {tones: 8 samples for 6 unknowns}

test tones-3 {a garbled sample fails} -body {
    tones {0 1 2 3 4 5 6 7 8 9} {0 0 0 0 x 0 0 0 0 0} {0.1}
} -returnCodes error -match glob -result {tones: values element 4 is not a number*}

# transfer

test transfer-1 {gain and phase at each tone} -body {
    lassign [loop_output 1250 {{1e6 1.0 -20 1e-12} {4e6 -3.0 -60 1e-12} {8e6 -9.0 -100 1e-12}}] input output
    lmap row [transfer $input $output $period {1e6 4e6 8e6}] {rounded $row 2}
} -result {{1000000.00 1.00 -20.00} {4000000.00 -3.00 -60.00} {8000000.00 -9.00 -100.00}}

test transfer-2 {an inverted output shows as 180 degrees, a doubled one as +6 dB} -body {
    lassign [loop_output 1250 {{2e6 6.0206 180 1e-12}}] input output
    rounded [lrange [lindex [transfer $input $output $period {2e6}] 0] 1 2] 2
} -result {6.02 180.00}

test transfer-3 {slots missing from the output are left out of both} -body {
    lassign [loop_output 1250 {{2e6 -1.0 -30 1e-12}}] input output
    set output [lreplace $output 100 199]
    rounded [lrange [lindex [transfer $input $output $period {2e6}] 0] 1 2] 2
} -result {-1.00 -30.00}

test transfer-4 {an input with nothing at a tone fails} -body {
    lassign [loop_output 1250 {{2e6 0 0 1e-12}}] input output
    transfer $input $output $period {2e6 5e6}
} -returnCodes error -result {transfer: the input holds nothing at 5e+06 Hz}

test transfer-5 {a garbled entry fails} -body {
    transfer {{0 1e-12} {1 x}} {{0 1e-12} {1 0}} $period {2e6}
} -returnCodes error -match glob -result {transfer: input deviation is not a number*}

test cross-1 {runs add up weighted by their input's power, in either order} -body {
    lassign [loop_output 1250 {{2e6 0.0 0 2e-12}}] inputA outputA
    lassign [loop_output 1250 {{2e6 -6.0206 0 1e-12}}] inputB outputB
    set a [cross $inputA $outputA $period {2e6}]
    set b [cross $inputB $outputB $period {2e6}]
    list [rounded [lrange [lindex [averaged [concat $a $b]] 0] 1 2] 3] \
        [rounded [lrange [lindex [averaged [concat $b $a]] 0] 1 2] 3]
} -result {{-0.915 0.000} {-0.915 0.000}}

test cross-2 {terms at other frequencies stay apart, in order of frequency} -body {
    lassign [loop_output 1250 {{1e6 -1.0 -20 1e-12} {5e6 -4.0 -70 1e-12}}] input output
    set terms [cross $input $output $period {1e6 5e6}]
    lmap row [averaged [list [lindex $terms 1] [lindex $terms 0]]] {rounded $row 2}
} -result {{1000000.00 -1.00 -20.00} {5000000.00 -4.00 -70.00}}

test cross-3 {a garbled term fails} -body {
    averaged {{2e6 1.0 0.0 x}}
} -returnCodes error -match glob -result {averaged: cross term is not a number*}

test cross-4 {no terms fail} -body {
    averaged {}
} -returnCodes error -result {averaged: no cross terms}

# error at the sampler and spectral lines

proc sine_series {count amplitude frequency {offset 0.0}} {
    global pi period
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $k * $period)}]
    }
    return $values
}

test errors-1 {output less input in the slots of both} -body {
    set input {{0 1e-12} {1 2e-12} {2 -1e-12} {3 0}}
    set output {{1 5e-12} {2 1e-12} {3 -1e-12} {4 9e-12}}
    rounded [lmap value [errors $input $output] {expr {$value * 1e12}}]
} -result {3.000 2.000 -1.000}

test errors-2 {a sine on an offset has rms amplitude/sqrt(2)} -body {
    set input {}
    set output {}
    set k 0
    foreach value [sine_series 1250 1e-12 2e6 2e-12] {
        lappend input [list $k 0.0]
        lappend output [list $k $value]
        incr k
    }
    rounded [list [expr {[rms [errors $input $output]] * 1e12}]] 4
} -result 0.7071

test errors-3 {a garbled output fails} -body {
    errors {{0 0} {1 0}} {{0 1e-12} {1 x}}
} -returnCodes error -match glob -result {errors: output deviation is not a number*}

test errors-4 {inputs and outputs without two common slots fail} -body {
    errors {{0 0} {1 0}} {{2 1e-12} {3 0}}
} -returnCodes error -result {errors: fewer than two slots in both input and output}

test rms-1 {about the mean} -body {
    rms {1.0 3.0 1.0 3.0}
} -result 1.0

test rms-2 {a garbled value fails} -body {
    rms {1.0 y}
} -returnCodes error -match glob -result {rms: values element 1 is not a number*}

test line-1 {a sine's amplitude at its own frequency, nothing at another} -body {
    set values [sine_series 2500 0.3e-12 1.25e6 5e-12]
    rounded [list [expr {[line $values $period 1.25e6] * 1e12}] [expr {[line $values $period 2.5e6] * 1e12}]] 4
} -result {0.3000 0.0000}

test line-2 {an alternation is a line of its own size at half the rate} -body {
    set values {}
    for {set k 0} {$k < 1000} {incr k} {
        lappend values [expr {$k % 2 ? -0.2e-12 : 0.2e-12}]
    }
    rounded [list [expr {[line $values $period [expr {0.5 / $period}]] * 1e12}] \
        [expr {[line $values $period [expr {0.25 / $period}]] * 1e12}]] 4
} -result {0.2000 0.0000}

test line-3 {the largest of two lines, in either order} -body {
    set span [expr {2500 * $period}]
    set low [expr {5 / $span}]
    set high [expr {40 / $span}]
    set first [lmap a [sine_series 2500 0.5e-12 $low] b [sine_series 2500 0.2e-12 $high] {expr {$a + $b}}]
    set second [lmap a [sine_series 2500 0.2e-12 $low] b [sine_series 2500 0.5e-12 $high] {expr {$a + $b}}]
    lmap pair [list [largest_line $first $period 0.1e6 10e6] [largest_line $second $period 0.1e6 10e6]] {
        rounded [list [expr {[lindex $pair 0] / 1e6}] [expr {[lindex $pair 1] * 1e12}]]
    }
} -result {{0.625 0.500} {5.000 0.500}}

test line-4 {a garbled value fails} -body {
    line {0 1 2 x 4} $period 1e6
} -returnCodes error -match glob -result {line: values element 3 is not a number*}

test line-5 {a band that holds no frequency of the span fails} -body {
    largest_line [sine_series 100 1e-12 1e6] $period 1.0e6 1.5e6
} -returnCodes error -match glob -result {largest_line: no frequency of the span*}

# linear loop

# The pump alone into R is a first-order loop with its pole at I R Kvp / N = 2.5e7 rad/s. With
# the integral path added at sigma = 1 ps the loop is the second-order one of damping 1; at
# 2 ps the integral gain halves and the damping rises to sqrt(2).
set firstOrder {ipup 1e-3 ipdn 1e-3 r 2000 cr 1e-21 kvp 4e8 kfine 0 tpfd 0 fref 1e15 ratio 32 shift 0}
set secondOrder [dict replace $firstOrder kfine -6266.570686577501]

test linear-1 {a first-order loop: -3 dB just inside its pole and no peaking} -body {
    set figures [linear_figures $firstOrder 1e-12]
    list [format %.3f [expr {[dict get $figures bandwidth] / 1e6}]] [dict get $figures peaking]
} -result {3.969 0.0}

test linear-2 {the second-order loop's peaking at damping 1 and sqrt(2)} -body {
    list [format %.2f [dict get [linear_figures $secondOrder 1e-12] peaking]] \
        [format %.2f [dict get [linear_figures $secondOrder 2e-12] peaking]] \
        [format %.3f [expr {[dict get [linear_figures $secondOrder 1e-12] bandwidth] / 1e6}]]
} -result {1.25 0.72 4.931}

test linear-3 {at the first-order loop's pole both gains are half power, and far above the error passes whole} -body {
    lmap row [linear $firstOrder 1e-12 {3.978873577e6 1e9}] {rounded [lrange $row 1 2]}
} -result {{-3.010 -3.010} {-48.005 0.000}}

test linear-4 {a loop without its pump current fails} -body {
    linear [dict remove $firstOrder ipup] 1e-12 {1e6}
} -returnCodes error -result {linear: the loop has no ipup}

test linear-5 {a garbled or zero sigma fails} -body {
    list [catch {linear $firstOrder 0.3ps {1e6}} garbled] $garbled [catch {linear $firstOrder 0 {1e6}} zero] $zero
} -result {1 {linear: sigma is not a number: "0.3ps"} 1 {linear: sigma, fref and ratio must be positive}}

# bandwidth and peaking

test bandwidth-1 {-3 dB crossing by interpolation in log frequency} -body {
    format %.4f [expr {[bandwidth {1e6 2e6 3e6 4e6 5e6} {0.5 0 -2 -4 -8}] / 1e6}]
} -result 3.4641

test bandwidth-2 {the first crossing counts when the gain comes back} -body {
    format %.4f [expr {[bandwidth {1e6 2e6 4e6 8e6} {0 -4 -2 -9}] / 1e6}]
} -result 1.6818

test bandwidth-3 {a gain that never falls to -3 dB fails} -body {
    bandwidth {1e6 2e6} {0 -2.9}
} -returnCodes error -match glob -result {bandwidth: the gain stays above -3 dB*}

test bandwidth-4 {a gain below -3 dB at the lowest tone fails} -body {
    bandwidth {1e6 2e6} {-3.5 -6}
} -returnCodes error -match glob -result {bandwidth: the gain is already -3.50 dB*}

test bandwidth-5 {unordered frequencies fail} -body {
    bandwidth {2e6 1e6} {0 -6}
} -returnCodes error -match glob -result {bandwidth: frequencies not increasing*}

test peaking-1 {highest gain, in either order} -body {
    list [peaking {0.2 0.8 0.1 -3}] [peaking {-3 0.1 0.8 0.2}]
} -result {0.8 0.8}

test peaking-2 {no gain above unity is no peaking} -body {
    peaking {-0.1 -2 -7}
} -result 0.0

test peaking-3 {no gains fail} -body {
    peaking {}
} -returnCodes error -match glob -result {peaking: no gains}

test peaking-4 {a garbled gain fails} -body {
    peaking {0.2 nan}
} -returnCodes error -match glob -result {peaking: gains element 1 is not a number*}

# lock time

test lock-1 {locked rises 2.375 us after the enable at 1 us} -body {
    set waves [measure::read_waves [file join $cases loopmodel_locked.txt]]
    format %.4f [expr {[lock_time [dict get $waves time] [dict get $waves v(locked)] 0.9 1e-6] * 1e6}]
} -result 2.3750

test lock-2 {a flag that falls again fails} -body {
    lock_time {0 1 2 3 4} {0 0 1.2 0 1.2} 0.9 0
} -returnCodes error -match glob -result {lock_time: locked falls again*}

test lock-3 {a flag that never rises fails} -body {
    lock_time {0 1 2 3} {0 0 0 0} 0.9 0
} -returnCodes error -match glob -result {lock_time: locked never rises*}

test lock-4 {a garbled waveform file fails} -body {
    measure::read_waves [file join $cases loopmodel_locked_garbled.txt]
} -returnCodes error -match glob -result {*line 4 has a non-numeric value*}

test lock-5 {a missing waveform file fails} -body {
    measure::read_waves [file join $cases loopmodel_no_such_file.txt]
} -returnCodes error -match glob -result {read_waves: cannot read*}

cleanupTests
