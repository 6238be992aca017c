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
