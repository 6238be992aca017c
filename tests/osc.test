# Tests of the osc bench measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. bench lib]
package require measure
package require osc

set cases [file join $here cases]
set pi [expr {acos(-1)}]

# Helpers

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return 1
    }
    return "$actual, expected $expected within $tolerance"
}

proc tank {frequency amplitude step stop {offset 0.0}} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i * $step <= $stop} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $t + 0.3)}]
    }
    return [list $times $values]
}

# A tank whose capacitance is a sum of coarse bits and a fine term, with L fixed, so the
# frequency follows 1/f^2 = a + sum b_i + k1 x + k2 x^2 + k3 x c + k4 c^2 exactly, with c the
# coarse code over 127 (y in 1/GHz^2). The fine range grows by 14 % from coarse 0 to 127 and the
# carry into bit 6 runs about 0.15 % off the bits' sum, as at slow.
set truth {0.0080 {0.00002 0.00004 0.00008 0.00016 0.00032 0.00064 0.00128} 0.00020 -0.000008 0.000028 -0.00018}
proc true_frequency {coarse fine} {
    lassign $::truth a bits k1 k2 k3 k4
    set x [expr {$fine / 80.0}]
    set c [expr {$coarse / 127.0}]
    set y [expr {$a + $k1 * $x + $k2 * $x * $x + $k3 * $x * $c + $k4 * $c * $c}]
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($coarse >> $bit) & 1} {
            set y [expr {$y + [lindex $bits $bit]}]
        }
    }
    return [expr {1e9 / sqrt($y)}]
}

# The bench's own run plan: each bit alone, none and all, at both fine ends, one run at
# mid-scale
proc plan_runs {{skip {}}} {
    set codes {0 127}
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend codes [expr {1 << $bit}]
    }
    set runs {}
    foreach coarse $codes {
        foreach fine {0 80} {
            if {[list $coarse $fine] ne $skip} {
                lappend runs [list $coarse $fine [true_frequency $coarse $fine]]
            }
        }
    }
    lappend runs [list 0 40 [true_frequency 0 40]]
    return $runs
}

# Tank frequency

test freq-1 {10 GHz tank sampled at 0.5 ps} -body {
    lassign [tank 10e9 0.5 0.5e-12 2e-9] times values
    close_to [osc::tank_frequency $times $values 0.5e-9] 10e9 1e5
} -result 1

test freq-2 {9.5 GHz is not read as 10 GHz or twice it} -body {
    lassign [tank 9.5e9 0.5 0.5e-12 2e-9] times values
    close_to [osc::tank_frequency $times $values 0.5e-9] 9.5e9 1e5
} -result 1

test freq-3 {crossings before the start are left out} -body {
    lassign [tank 10e9 0.5 0.5e-12 1e-9] times values
    osc::tank_frequency $times $values 0.7e-9
} -returnCodes error -match glob -result {*at least 6 needed*}

test freq-4 {a tank offset from zero never crosses and fails} -body {
    lassign [tank 10e9 0.5 0.5e-12 2e-9 0.8] times values
    osc::tank_frequency $times $values 0.0
} -returnCodes error -match glob -result {*no rise crossing*}

test freq-5 {non-numeric sample fails} -body {
    lassign [tank 10e9 0.5 0.5e-12 1e-9] times values
    lset values 10 nan
    osc::tank_frequency $times $values 0.0
} -returnCodes error -match glob -result {*not a number*}

test freq-6 {garbled wrdata file fails on reading} -body {
    measure::read_waves [file join $cases osc_waves_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric value*}

test freq-7 {hand-written wrdata file of one and a half cycles has too few crossings} -body {
    set waves [measure::read_waves [file join $cases osc_waves_short.txt]]
    osc::tank_frequency [dict get $waves time] [dict get $waves v(tank)] 0.0
} -returnCodes error -match glob -result {*rising crossings*}

# Swing and extremes

test swing-1 {peak differential swing of a 0.6 V sine} -body {
    lassign [tank 10e9 0.6 0.5e-12 1e-9 0.1] times values
    close_to [osc::swing $times $values 0.2e-9] 0.6 1e-3
} -result 1

test swing-2 {extremes only from the window} -body {
    set times {0 1 2 3 4}
    set values {5.0 -4.0 0.5 -0.25 0.75}
    osc::window_extremes $times $values 2
} -result {-0.25 0.75}

test swing-3 {window after the last sample fails} -body {
    osc::window_extremes {0 1 2} {0 1 2} 5
} -returnCodes error -match glob -result {*no sample after*}

# Device limits

test vbc-1 {follower base on a 0.5 V tank at vcc, collector at vcc} -body {
    lassign [tank 10e9 0.5 0.5e-12 0.5e-9 2.5] times base
    close_to [osc::forward_peak $times $base 2.5 0.1e-9] 0.5 0.001
} -result 1

test vbc-2 {pair base swinging against its collector, and the junction taken the right way} -body {
    # base 1.7 V + 0.3 V, collector 2.5 V - 0.6 V in opposite phase: -0.8 + 0.9 forward
    lassign [tank 10e9 0.3 0.5e-12 0.5e-9 1.7] times base
    lassign [tank 10e9 -0.6 0.5e-12 0.5e-9 2.5] - collector
    list [close_to [osc::forward_peak $times $base $collector 0.1e-9] 0.1 0.001] \
        [close_to [osc::forward_peak $times $collector $base 0.1e-9] 1.7 0.001]
} -result {1 1}

test vbc-3 {only the window counts} -body {
    set times {0 1e-10 2e-10 3e-10}
    osc::forward_peak $times {2.9 2.4 2.6 2.5} 2.5 1.5e-10
} -result 0.10000000000000009

test vbc-4 {a garbled or short terminal fails} -body {
    set times {0 1e-10 2e-10}
    list [catch {osc::forward_peak $times {2.4 x 2.6} 2.5 0} message] $message \
        [catch {osc::forward_peak $times {2.4 2.6} 2.5 0} message] $message \
        [catch {osc::forward_peak $times {2.4 2.5 2.6} vcc 0} message] $message
} -result {1 {forward_peak: anode element 1 is not a number: "x"} 1 {forward_peak: anode has 2 values, expected 3} 1 {forward_peak: cathode is not a number: "vcc"}}

test spread-1 {off switch with 0.7 V on each side in opposite phase sees 1.4 V drain to source} -body {
    lassign [tank 10e9 0.7 0.5e-12 0.5e-9 0.6] times drain
    lassign [tank 10e9 -0.7 0.5e-12 0.5e-9 0.6] - source
    lassign [osc::terminal_spread $times [dict create d $drain g 0 s $source b 0] 0] volts first second
    list [close_to $volts 1.4 0.002] $first $second
} -result {1 d s}

test spread-2 {the worst pair is found first or last, with its names} -body {
    set times {0 1e-10 2e-10}
    list [osc::terminal_spread $times [dict create d {0.2 1.3 0.2} g 1.2 s {0.2 0.2 0.2} b 0] 0] \
        [osc::terminal_spread $times [dict create b 0 s {0.2 0.2 0.2} g 1.2 d {0.2 -0.3 0.2}] 0]
} -result {{1.3 d b} {1.5 g d}}

test spread-3 {a gate below its source counts as much as above} -body {
    set times {0 1e-10 2e-10}
    osc::terminal_spread $times [dict create g 0 s {0.5 1.1 0.5}] 0
} -result {1.1 g s}

test spread-4 {one terminal, or a garbled one, fails} -body {
    set times {0 1e-10 2e-10}
    list [catch {osc::terminal_spread $times [dict create d {0.1 0.2 0.3}] 0} message] $message \
        [catch {osc::terminal_spread $times [dict create d {0.1 nan 0.3} s 0] 0} message] $message
} -result {1 {terminal_spread: at least two terminals needed} 1 {terminal_spread: d element 1 is not a number: "nan"}}

test limits-1 {a figure over a max or under a min is listed, one on its limit is not} -body {
    set limits {swing_min_v {min 0.8} vbc_forward_v {max 0.3} lv_pair_v {max 1.32}}
    list [osc::limit_misses {swing_min_v 0.71 vbc_forward_v 0.3 lv_pair_v 1.35} $limits] \
        [osc::limit_misses {swing_min_v 0.8 vbc_forward_v 0.69 lv_pair_v 1.0} $limits] \
        [osc::limit_misses {swing_min_v 0.9 vbc_forward_v 0.1 lv_pair_v 1.0} $limits]
} -result {{{swing_min_v 0.71 against min 0.8} {lv_pair_v 1.35 against max 1.32}} {{vbc_forward_v 0.69 against max 0.3}} {}}

test limits-2 {a missing or garbled figure, or a garbled limit, fails} -body {
    list [catch {osc::limit_misses {swing_min_v 0.9} {swing_min_v {min 0.8} loop_gain {min 3}}} message] $message \
        [catch {osc::limit_misses {loop_gain x} {loop_gain {min 3}}} message] $message \
        [catch {osc::limit_misses {loop_gain 4} {loop_gain {above 3}}} message] $message
} -result {1 {limit_misses: no figure loop_gain} 1 {limit_misses: loop_gain is not a number: "x"} 1 {limit_misses: limit of loop_gain is not {min|max value}}}

# Start-up kick

test cycle-1 {every whole cycle of a steady 0.6 V tank swings 0.6 V} -body {
    lassign [tank 10e9 0.6 0.5e-12 0.6e-9 0.1] times values
    set swings [osc::cycle_swings $times $values]
    set worst 0.0
    foreach cycle $swings {
        set worst [expr {max($worst, abs([lindex $cycle 1] - 0.6))}]
    }
    list [llength $swings] [expr {$worst < 1e-3}]
} -result {5 1}

test cycle-2 {a tank settling from 1.0 to 0.6 V gives falling swings in time order} -body {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 0.5e-12}]
        lappend times $t
        lappend values [expr {(0.6 + 0.4 * exp(-$t / 0.1e-9)) * sin(2 * $pi * 10e9 * $t + 0.3)}]
    }
    set swings [lmap cycle [osc::cycle_swings $times $values] {lindex $cycle 1}]
    set falling 1
    foreach a [lrange $swings 0 end-1] b [lrange $swings 1 end] {
        if {$b >= $a} {
            set falling 0
        }
    }
    list $falling [expr {[lindex $swings 0] > 0.68 && [lindex $swings end] < 0.61}]
} -result {1 1}

test cycle-3 {a tank with one rising crossing has no whole cycle} -body {
    lassign [tank 10e9 0.6 0.5e-12 0.12e-9] times values
    osc::cycle_swings $times $values
} -returnCodes error -match glob -result {*no whole cycle*}

test cycle-4 {garbled sample fails} -body {
    lassign [tank 10e9 0.6 0.5e-12 0.5e-9] times values
    lset values 7 0.1.2
    osc::cycle_swings $times $values
} -returnCodes error -match glob -result {*not a number*}

test settle-1 {geometric approach from above and from below extrapolates to its end} -body {
    set above [lmap k {0 1 2 3} {expr {0.84 + 0.12 * 0.6 ** $k}}]
    set below [lmap k {0 1 2 3} {expr {1.54 - 0.05 * 0.5 ** $k}}]
    list [close_to [osc::settled_swing $above] 0.84 1e-9] [close_to [osc::settled_swing $below] 1.54 1e-9]
} -result {1 1}

test settle-5 {a slow approach is extrapolated as if it closed by 0.7 a cycle} -body {
    close_to [osc::settled_swing {1.1479 1.1520 1.1557}] [expr {1.1557 + 0.0037 * 0.7 / 0.3}] 1e-9
} -result 1

test settle-2 {flat, ringing or diverging swings give the last swing} -body {
    list [osc::settled_swing {0.9 0.9 0.9}] [osc::settled_swing {0.9 0.95 0.92}] \
        [osc::settled_swing {0.9 0.91 0.93}]
} -result {0.9 0.92 0.93}

test settle-3 {two cycles are too few} -body {
    osc::settled_swing {0.9 0.88}
} -returnCodes error -match glob -result {*at least 3*}

test settle-4 {garbled swing fails} -body {
    osc::settled_swing {0.9 x 0.88}
} -returnCodes error -match glob -result {*not a number*}

test kick-1 {a kick that overshoots by 16 % is cut by 18 %} -body {
    close_to [osc::matched_kick 0.045 0.9767 0.841] [expr {0.045 * (0.841 / 0.9767) ** 1.3}] 1e-12
} -result 1

test kick-2 {a kick that falls short by 20 % grows by 34 %} -body {
    close_to [osc::matched_kick 0.030 0.70 0.84] [expr {0.030 * 1.2 ** 1.3}] 1e-12
} -result 1

test kick-3 {a dead first cycle fails} -body {
    osc::matched_kick 0.04 0.0 0.84
} -returnCodes error -match glob -result {*first must be positive*}

test kick-4 {at the same bank code the kick goes as f^0.8, both ways} -body {
    list [close_to [osc::scale_kick 0.044 {11.2e9 0 0} {8.9e9 0 0} 80] 0.036609 1e-6] \
        [close_to [osc::scale_kick 0.036609 {8.9e9 0 0} {11.2e9 0 0} 80] 0.044 1e-6] \
        [close_to [osc::scale_kick 0.04 {10e9 5 5} {20e9 5 5} 80] [expr {0.04 * 2 ** 0.8}] 1e-12]
} -result {1 1 1}

test kick-5 {coarse code raises it and fine code lowers it, with signs kept either way} -body {
    list [close_to [osc::scale_kick 0.04 {10e9 0 40} {10e9 127 40} 80] [expr {0.04 * 1.032}] 1e-12] \
        [close_to [osc::scale_kick 0.04 {10e9 48 0} {10e9 48 80} 80] [expr {0.04 * 0.965}] 1e-12] \
        [close_to [osc::scale_kick 0.04 {10e9 48 80} {10e9 48 0} 80] [expr {0.04 * 1.035}] 1e-12]
} -result {1 1 1}

test kick-6 {garbled or short code fails} -body {
    list [catch {osc::scale_kick 0.04 {10e9 0 0} {abc 0 0} 80} message] $message \
        [catch {osc::scale_kick 0.04 {10e9 0} {10e9 0 0} 80} message] $message
} -match glob -result {1 *not a number* 1 *not {frequency coarse fine}*}

# Additive capacitance fit

test fit-1 {recovers every code from the bit runs} -body {
    set model [osc::fit [plan_runs] 80]
    set worst 0.0
    foreach code {{0 0} {65 40} {127 80} {37 13} {100 79}} {
        lassign $code coarse fine
        set error [expr {abs([osc::predict $model $coarse $fine] / [true_frequency $coarse $fine] - 1)}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-9}
} -result 1

test fit-2 {fitted terms have the right size and sign} -body {
    set terms [dict get [osc::fit [plan_runs] 80] terms]
    list [close_to [lindex $terms 0] 0.0080 1e-9] [close_to [lindex $terms 7] 0.00128 1e-9] \
        [close_to [lindex $terms 8] 0.00020 1e-9] [close_to [lindex $terms 9] -0.000008 1e-9] \
        [close_to [lindex $terms 10] 0.000028 1e-9] [close_to [lindex $terms 11] -0.00018 1e-9]
} -result {1 1 1 1 1 1}

test fit-12 {terms by name, and a name the model lacks fails} -body {
    set model [osc::fit [plan_runs] 80]
    list [close_to [osc::term $model bit6] 0.00128 1e-9] \
        [close_to [osc::term $model cross] 0.000028 1e-9] [close_to [osc::term $model bow] -0.00018 1e-9] \
        [catch {osc::term [osc::fit [lrange [plan_runs] 0 end-1] 80] fine2} message] $message
} -result {1 1 1 1 {term: the model has no term fine2}}

test fit-13 {without a run of several coarse bits there is no bow, and the carry misses} -body {
    set runs {}
    foreach run [plan_runs] {
        if {[lindex $run 0] != 127} {
            lappend runs $run
        }
    }
    set model [osc::fit $runs 80]
    set error [osc::confirm $model [list [list 63 0 [true_frequency 63 0]]]]
    set full [osc::fit [plan_runs] 80]
    list [dict get $model bow] [expr {$error > 0.1 && $error < 0.3}] [dict get $full bow] \
        [expr {[osc::confirm $full [list [list 63 0 [true_frequency 63 0]]]] < 1e-7}]
} -result {0 1 1 1}

test fit-10 {with both fine ends at one coarse code only, no coarse-by-fine term, and code 127 misses} -body {
    set runs {}
    foreach run [plan_runs] {
        lassign $run coarse fine
        if {$fine == 0 || $coarse == 0} {
            lappend runs $run
        }
    }
    set model [osc::fit $runs 80]
    set error [osc::confirm $model [list [list 127 80 [true_frequency 127 80]]]]
    list [dict get $model cross] [expr {$error > 0.1 && $error < 1.0}]
} -result {0 1}

test fit-11 {the coarse-by-fine term takes a fine range that shrinks with the code too} -body {
    set saved $::truth
    lset ::truth 4 -0.000028
    set model [osc::fit [plan_runs] 80]
    set ::truth $saved
    list [dict get $model cross] [close_to [osc::term $model cross] -0.000028 1e-9]
} -result {1 1}

test fit-3 {without a mid-scale run the fine term is linear} -body {
    set model [osc::fit [lrange [plan_runs] 0 end-1] 80]
    dict get $model quadratic
} -result 0

test fit-4 {without bit 3 alone or all bits on the model is undetermined} -body {
    set runs {}
    foreach run [plan_runs] {
        if {[lindex $run 0] ni {8 127}} {
            lappend runs $run
        }
    }
    osc::fit $runs 80
} -returnCodes error -match glob -result {*do not determine*}

test fit-5 {garbled frequency fails} -body {
    set runs [plan_runs]
    lset runs 3 2 10.0e9x
    osc::fit $runs 80
} -returnCodes error -match glob -result {*not a number*}

test fit-6 {fine code beyond the bank fails} -body {
    osc::fit [list {0 81 10e9} {1 0 10e9}] 80
} -returnCodes error -match glob -result {*fine code*out of range*}

test fit-7 {confirmation error of a run 0.2 % off} -body {
    set model [osc::fit [plan_runs] 80]
    set good [true_frequency 50 20]
    set off [expr {[true_frequency 90 60] * 1.002}]
    close_to [osc::confirm $model [list [list 50 20 $good] [list 90 60 $off]]] 0.2 1e-6
} -result 1

test fit-8 {confirmation takes the worst in either order} -body {
    set model [osc::fit [plan_runs] 80]
    set low [list 50 20 [expr {[true_frequency 50 20] * 0.999}]]
    set high [list 90 60 [expr {[true_frequency 90 60] * 1.003}]]
    list [close_to [osc::confirm $model [list $low $high]] 0.3 1e-6] \
        [close_to [osc::confirm $model [list $high $low]] 0.3 1e-6]
} -result {1 1}

test fit-9 {seeded codes repeat and stay in range} -body {
    set first [osc::draw_codes 7 4 80]
    set second [osc::draw_codes 7 4 80]
    set inside 1
    foreach code $first {
        lassign $code coarse fine
        if {$coarse < 0 || $coarse > 127 || $fine < 0 || $fine > 80} {
            set inside 0
        }
    }
    list [expr {$first eq $second}] [llength $first] $inside
} -result {1 4 1}

# Bands, overlap and steps

test band-1 {overlap of two bands as a share of the narrower} -body {
    # bands 10.0 to 9.9 and 9.94 to 9.84: 40 MHz shared of 100 MHz
    close_to [osc::overlap_pct {{0 10.0e9 9.9e9} {1 9.94e9 9.84e9}}] 40.0 1e-6
} -result 1

test band-2 {narrower band sets the share, in either order} -body {
    # 40 MHz shared, bands 100 and 200 MHz wide
    list [close_to [osc::overlap_pct {{0 10.0e9 9.9e9} {1 9.94e9 9.74e9}}] 40.0 1e-6] \
        [close_to [osc::overlap_pct {{0 10.0e9 9.8e9} {1 9.84e9 9.74e9}}] 40.0 1e-6]
} -result {1 1}

test band-3 {least overlap over three bands, in either order} -body {
    set a {{0 10.0e9 9.9e9} {1 9.92e9 9.82e9} {2 9.9e9 9.8e9}}
    set b {{0 10.0e9 9.9e9} {1 9.98e9 9.88e9} {2 9.9e9 9.8e9}}
    list [close_to [osc::overlap_pct $a] 20.0 1e-6] [close_to [osc::overlap_pct $b] 20.0 1e-6]
} -result {1 1}

test band-4 {a gap gives a negative overlap} -body {
    close_to [osc::overlap_pct {{0 10.0e9 9.9e9} {1 9.85e9 9.75e9}}] -50.0 1e-6
} -result 1

test band-7 {overlap of every pair in the order of the bands, with the lower code} -body {
    set shares [osc::pair_overlaps {{4 10.0e9 9.9e9} {5 9.94e9 9.84e9} {6 9.9e9 9.8e9}}]
    list [lmap pair $shares {lindex $pair 0}] [close_to [lindex $shares 0 1] 40.0 1e-6] \
        [close_to [lindex $shares 1 1] 60.0 1e-6]
} -result {{4 5} 1 1}

test band-8 {the worst pair is found first or last} -body {
    # pair 0-1 shares 40 MHz of 100 and pair 1-2 60 MHz, then the bands reversed in value
    list [osc::worst_pair {{0 10.0e9 9.9e9} {1 9.94e9 9.84e9} {2 9.9e9 9.8e9}}] \
        [osc::worst_pair {{0 10.0e9 9.9e9} {1 9.96e9 9.86e9} {2 9.9e9 9.8e9}}]
} -match glob -result {{0 40.0*} {1 40.0*}}

test band-9 {a garbled band fails} -body {
    osc::pair_overlaps {{0 10.0e9 9.9e9} {1 9.94e9 x}}
} -returnCodes error -match glob -result {*not a number*}

test band-10 {simulated ends replace the fit's, and only those} -body {
    set bands {{0 10.0e9 9.9e9} {1 9.94e9 9.84e9}}
    osc::simulated_bands $bands [dict create {0 80} 9.91e9 {1 0} 9.93e9 {5 0} 8e9] 80
} -result {{0 10.0e9 9.91e9} {1 9.93e9 9.84e9}}

test band-11 {a garbled simulated end fails} -body {
    osc::simulated_bands {{0 10.0e9 9.9e9}} [dict create {0 0} 10.0e9x] 80
} -returnCodes error -match glob -result {*not a number*}

test band-12 {ends of the range at their codes, in either order} -body {
    list [osc::range_ends {{0 11.0e9 10.9e9} {1 10.95e9 10.85e9} {2 9.7e9 9.6e9}} 80] \
        [osc::range_ends {{2 9.6e9 9.7e9} {1 10.95e9 10.85e9} {0 10.9e9 11.0e9}} 80]
} -result {{{0 0} {2 80}} {{0 80} {2 0}}}

test band-13 {codes in use at each end: the lowest and highest coarse code, inside the range} -body {
    set model [osc::fit [plan_runs] 80]
    set codes [osc::end_codes $model 9.75e9 10.25e9]
    set good 1
    foreach code $codes {
        lassign $code coarse fine
        set frequency [osc::predict $model $coarse $fine]
        if {$frequency < 9.75e9 || $frequency > 10.25e9} {
            set good 0
        }
        # the next fine code out of the range would leave it
        if {$frequency > 10.0e9 && $fine > 0 && [osc::predict $model $coarse [expr {$fine - 1}]] <= 10.25e9} {
            set good 0
        }
        if {$frequency < 10.0e9 && $fine < 80 && [osc::predict $model $coarse [expr {$fine + 1}]] >= 9.75e9} {
            set good 0
        }
    }
    set highCodes {}
    foreach band [osc::bands $model] {
        lassign $band coarse top bottom
        if {$bottom <= 10.25e9 && 10.25e9 <= $top} {
            lappend highCodes $coarse
        }
    }
    list [llength $codes] $good [lindex $codes 0 0] [lindex $codes 1 0] \
        [expr {[lindex $codes 0 0] == [lindex $highCodes 0] && [lindex $codes 1 0] == [lindex $highCodes end]}] \
        [expr {[lindex $codes 2 0] < [lindex $codes 3 0]}]
} -match glob -result {4 1 * * 1 1}

test band-14 {an end that no band holds fails} -body {
    osc::end_codes [osc::fit [plan_runs] 80] 9.75e9 30e9
} -returnCodes error -match glob -result {*no band holds 30.0 GHz*}

test band-5 {coverage takes the lowest and highest edge} -body {
    osc::coverage {{0 11.0e9 10.9e9} {1 10.95e9 10.85e9} {2 9.7e9 9.6e9}}
} -result {9600000000.0 11000000000.0}

test band-6 {serving codes reach into the range} -body {
    osc::serving {{0 10.4e9 10.3e9} {1 10.3e9 10.2e9} {2 10.0e9 9.9e9} {3 9.7e9 9.6e9}} 9.75e9 10.25e9
} -result {1 2}

test step-1 {fine steps of the fitted tank at 10 GHz, both ends} -body {
    set model [osc::fit [plan_runs] 80]
    lassign [osc::step_range $model 9.75e9 10.25e9] small large
    # 1/f^2 slope 0.0025 per code in 1/GHz^2 at the quadratic's ends: f^3 k / 2
    list [expr {$small > 0 && $small < $large}] [expr {$large / $small < 1.5}] \
        [close_to [expr {$small / 1e6}] 3.0 2.0]
} -result {1 1 1}

test step-2 {a bank that raises the frequency fails} -body {
    set model [osc::fit [plan_runs] 80]
    dict set model terms [lreplace [dict get $model terms] 8 9 -0.0002 0.0]
    osc::step_range $model 9.75e9 10.25e9
} -returnCodes error -match glob -result {*not monotonic*}

test step-3 {no code in the range fails} -body {
    osc::step_range [osc::fit [plan_runs] 80] 20e9 21e9
} -returnCodes error -match glob -result {*no fine step*}

test step-4 {widest coarse spacing over the codes in use} -body {
    set model [osc::fit [plan_runs] 80]
    set spacing [osc::band_spacing $model 9.75e9 10.25e9 40]
    expr {$spacing > 0 && $spacing < 0.5e9}
} -result 1

# Reach margin and drift

test reach-1 {plan's budget: 39.5 steps of 1 MHz, 16 MHz band, 20 MHz drift} -body {
    set margin [osc::reach_margin 1e6 39.5 16e6 20e6]
    list [close_to [dict get $margin reach] 39.5e6 1] [close_to [dict get $margin residual] 10e6 1] \
        [close_to [dict get $margin margin_pct] 24.05 0.01]
} -result {1 1 1}

test reach-2 {drift of either sign costs margin} -body {
    list [close_to [dict get [osc::reach_margin 1e6 39.5 16e6 -20e6] margin_pct] 24.05 0.01] \
        [close_to [dict get [osc::reach_margin 1e6 39.5 16e6 40e6] margin_pct] -26.58 0.01]
} -result {1 1}

test reach-3 {garbled input fails} -body {
    osc::reach_margin 1e6 39.5 abc 20e6
} -returnCodes error -match glob -result {*band is not a number*}

test drift-1 {drift is the full span, in any order} -body {
    list [osc::drift {10.010e9 9.995e9 10.0e9}] [osc::drift {9.995e9 10.0e9 10.010e9}]
} -result {15000000.0 15000000.0}

test drift-2 {a single run gives no drift} -body {
    osc::drift {10e9}
} -returnCodes error -match glob -result {*at least two*}

# Sessions of the bench

source [file join $here .. bench osc.tcl]

test session-1 {runs split into neighbouring sessions, every run once and in order} -body {
    set oscbench::jobs 2
    set first [oscbench::batches {a b c d e f g h i j k}]
    set oscbench::jobs 8
    list $first [oscbench::batches {a b c}]
} -result {{{a b c d e f} {g h i j k}} {a b c}}

test session-2 {conditions compare alike however computed} -body {
    list [oscbench::condition 125 [expr {0.95 * 1.2}] [expr {0.95 * 2.5}]] \
        [expr {[oscbench::condition 27 1.2 2.5] eq [oscbench::condition 27.0 1.20 2.5]}]
} -result {{125 1.14 2.375} 1}

test session-3 {an operating point only where the condition changes, codes at its own vdd} -body {
    set oscbench::temp 27
    set oscbench::vdd 1.2
    set oscbench::vcc 2.5
    set runs [list [oscbench::run a 5 3 {27 1.2 2.5} 0.04 0.7e-9] \
        [oscbench::run b 6 0 {27 1.2 2.5} 0.04 0.7e-9] \
        [oscbench::run c 1 80 {-40 1.26 2.625} 0.03 0.8e-9]]
    set text [oscbench::control_script $runs]
    list [regexp -all -line {^op$} $text] [regexp -all -line {^reset$} $text] \
        [regexp -all -line {^option temp = -40 itl1 = 100 noopiter$} $text] [regexp -all -line {^alter vc[02] = 1.2$} $text] \
        [regexp -all -line {^alter vf79 = 1.26$} $text] [dict get [lindex $runs 0] corner] \
        [dict get [lindex $runs 2] corner]
} -result {2 2 1 3 1 1 0}

test session-4 {the vectors are saved after the reset and the operating point, then every run goes} -body {
    set oscbench::temp 27
    set oscbench::vdd 1.2
    set oscbench::vcc 2.5
    set runs [list [oscbench::run a 5 3 {27 1.2 2.5} 0.04 0.7e-9] [oscbench::run b 6 0 {27 1.2 2.5} 0.04 0.7e-9]]
    set order {}
    foreach line [split [oscbench::control_script $runs] \n] {
        foreach word {reset save tran wrdata} {
            if {[string match "$word*" $line]} {
                lappend order $word
            }
        }
    }
    set order
} -result {reset save tran wrdata tran wrdata}

test session-10 {each run takes its own step, the fit's by default} -body {
    set oscbench::temp 27
    set oscbench::vdd 1.2
    set oscbench::vcc 2.5
    set runs [list [oscbench::run a 5 3 {27 1.2 2.5} 0.04 0.7e-9] \
        [oscbench::run b 6 0 {27 1.2 2.5} 0.04 1.4e-9 1e-9 0.5e-12]]
    list [regexp -all -inline -line {^tran .*$} [oscbench::control_script $runs]] \
        [oscbench::fit_run [lindex $runs 0]] [oscbench::fit_run [lindex $runs 1]] \
        [oscbench::fit_run [oscbench::run c 6 0 {125 1.2 2.5} 0.04 0.7e-9]] \
        [oscbench::fit_run [oscbench::run d 6 0 {27 1.2 2.5} 0.04 1.2e-9 0.8e-9]]
} -result {{{tran 1e-12 7e-10 0 1e-12} {tran 5e-13 1.4e-09 0 5e-13}} 1 0 0 0}

# A stand-in for an ngspice session: a shell script that writes the log and the waves, and
# leaves a file ended just before it exits. The measure records whether the session had ended.
proc fake_session {script} {
    set path [file join [tcltest::temporaryDirectory] fake_session]
    file delete -force $path
    file mkdir $path
    set channel [open "|[list sh -c "cd [list $path] && ( $script ) 3>&1 < /dev/null > ngspice.log 2>&1"]" r]
    return [list $channel $path]
}

proc fake_measure {path run} {
    set label [dict get $run label]
    if {$label eq "bad"} {
        error "fake_measure: no tank in $label"
    }
    return [dict create label $label ended [file exists [file join $path ended]]]
}

proc fake_runs {labels} {
    return [lmap label $labels {dict create label $label}]
}

test session-14 {each run is measured once the next has started, the last after the session} -body {
    set job [fake_session {echo 'osc run a'; sleep 0.5; echo 'osc run b'; sleep 1; touch ended}]
    lassign [oscbench::follow s $job [fake_runs {a b}] fake_measure] log results
    list [dict get $results a ended] [dict get $results b ended] [string trim $log]
} -output {session s: run a going (1 of 2)
session s: run b going (2 of 2)
} -result {0 1 {osc run a
osc run b}}

test session-15 {a failed measure is reported only after the session, and runs out of order fail} -body {
    set job [fake_session {echo 'osc run bad'; sleep 0.5; echo 'osc run b'; sleep 1; touch ended}]
    set first [catch {oscbench::follow s $job [fake_runs {bad b}] fake_measure} message]
    set ended [file exists [file join [lindex $job 1] ended]]
    set job [fake_session {echo 'osc run b'; sleep 0.3; echo 'osc run a'}]
    list $first $message $ended [catch {oscbench::follow s $job [fake_runs {a b}] fake_measure} message] $message
} -output {session s: run bad going (1 of 2)
session s: run b going (2 of 2)
} -result {1 {fake_measure: no tank in bad} 1 1 {osc.tcl: session s started run b where a was due}}

test session-16 {a session that ends before its last run fails} -body {
    set job [fake_session {echo 'osc run a'}]
    catch {oscbench::follow s $job [fake_runs {a b}] fake_measure} message
    set message
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] fake_session]
} -output {session s: run a going (1 of 2)
} -result {osc.tcl: session s ended after 1 of its 2 runs}

test session-5 {time points and analysis time of each run from the session log} -body {
    set log [spice::read_file [file join $cases osc_session.log]]
    oscbench::run_costs $log {c0_f0 c127_f80}
} -result {c0_f0 {728 6.45086} c127_f80 {828 6.9451}}

test session-6 {a run without its report, or a garbled one, fails} -body {
    set log [spice::read_file [file join $cases osc_session.log]]
    list [catch {oscbench::run_costs $log {c0_f0 c127_f80 c64_f80}} message] $message \
        [catch {oscbench::run_costs [string map {6.9451 6.9x51} $log] {c0_f0 c127_f80}} message] $message
} -result {1 {osc.tcl: run c64_f80 is missing from the session log} 1 {osc.tcl: no time points or analysis time after run c127_f80 in the session log}}

test session-18 {a run without a reset of its own costs the difference from the run before} -body {
    set log [spice::read_file [file join $cases osc_session_held.log]]
    set costs [oscbench::run_costs $log {c0_f0 c0_f80 drift_c50_f40_t125_vcc2.5}]
    list [dict map {label cost} $costs {format "%d %.2f" {*}$cost}] \
        [catch {oscbench::run_costs [string map {"= 1471" "= 733"} $log] {c0_f0 c0_f80}} message] $message
} -result {{c0_f0 {733 4.75} c0_f80 {738 4.25} drift_c50_f40_t125_vcc2.5 {1223 8.00}} 1 {osc.tcl: run c0_f80 reports no time points or analysis time of its own in the session log}}

test session-7 {session time is the last elapsed time} -body {
    oscbench::session_seconds [spice::read_file [file join $cases osc_session.log]]
} -result 18.426

test session-8 {overlap from a pair run in full, else from the fit, in either order} -body {
    # the fit has pair 0-1 at 40 % and 1-2 at 60 %; simulation puts 1-2 at 20 %
    set bands {{0 10.0e9 9.9e9} {1 9.94e9 9.84e9} {2 9.9e9 9.8e9}}
    set full [dict create {1 0} 9.94e9 {1 80} 9.84e9 {2 0} 9.86e9 {2 80} 9.76e9]
    set partial [dict create {1 0} 9.94e9 {2 0} 9.86e9 {2 80} 9.76e9]
    set reversed [dict create {0 0} 10.0e9 {0 80} 9.9e9 {1 0} 9.98e9 {1 80} 9.88e9]
    list [lreplace [oscbench::overlap_of $bands $full 80] 1 1 [format %.1f [lindex [oscbench::overlap_of $bands $full 80] 1]]] \
        [lreplace [oscbench::overlap_of $bands $partial 80] 1 1 [format %.1f [lindex [oscbench::overlap_of $bands $partial 80] 1]]] \
        [lreplace [oscbench::overlap_of $bands $reversed 80] 1 1 [format %.1f [lindex [oscbench::overlap_of $bands $reversed 80] 1]]]
} -result {{1 20.0 simulated} {0 40.0 fit} {1 60.0 fit}}

test session-9 {only pairs with all four ends run count as simulated} -body {
    set bands {{0 10.0e9 9.9e9} {1 9.94e9 9.84e9} {2 9.9e9 9.8e9}}
    set simulated [dict create {0 0} 10.0e9 {0 80} 9.9e9 {1 0} 9.94e9 {1 80} 9.84e9 {2 0} 9.9e9]
    lmap pair [oscbench::simulated_pairs $bands $simulated 80] {format "%d %.1f" {*}$pair}
} -result {{0 40.0}}

test session-11 {every node that the device limits read is saved} -body {
    set saved [oscbench::saved]
    set missing {}
    dict for {device pins} [dict merge [oscbench::junctions] [oscbench::lv_devices]] {
        foreach name $pins {
            if {![string is double -strict $name] && $name ni $saved} {
                lappend missing "$device $name"
            }
        }
    }
    dict for {kind pairs} [oscbench::limit_columns] {
        foreach name [concat {*}$pairs] {
            if {$name ni $saved} {
                lappend missing "$kind $name"
            }
        }
    }
    list $missing [dict size [oscbench::lv_devices]] [dict size [oscbench::junctions]]
} -result {{} 25 7}

test session-12 {tail current of each condition's operating point, and a garbled one fails} -body {
    set log "vbase probe0 = 1.61\ntail probe0 = 4.9e-03 \ntail probe1 = 4.05e-03\n"
    list [oscbench::tail_currents $log] [oscbench::tail_currents "osc run c0_f0\n"] \
        [catch {oscbench::tail_currents "tail probe2 = nan\n"} message] $message \
        [catch {oscbench::tail_currents "tail probe2 = -1e-3\n"} message] $message
} -result {{probe0 4.9e-03 probe1 4.05e-03} {} 1 {osc.tcl: tail current of probe2 is not a positive number: "nan"} 1 {osc.tcl: tail current of probe2 is not a positive number: "-1e-3"}}

test session-13 {the operating point reports the tail current before the kick is set} -body {
    set oscbench::temp 27
    set oscbench::vdd 1.2
    set oscbench::vcc 2.5
    set text [oscbench::control_script [list [oscbench::run a 5 3 {27 1.2 2.5} 0.04 0.7e-9]]]
    list [regexp -line {^let optail = @q.xosc.xcore.xq_tail.qnpn13g2\[ic\]$} $text] \
        [regexp -line {^echo "tail a = \$&optail"$} $text] [expr {[string first optail $text] < [string first "alter vkick_p" $text]}]
} -result {1 1 1}

test session-17 {each run sets its own kick about vcc and the operating point's bases, and holds it only then} -body {
    set oscbench::temp 27
    set oscbench::vdd 1.2
    set oscbench::vcc 2.5
    set runs [list [oscbench::run a 5 3 {27 1.2 2.5} 0.04 0.7e-9] [oscbench::run b 6 0 {27 1.2 2.5} 0.0312345 0.7e-9]]
    set lines [split [oscbench::control_script $runs] \n]
    set order {}
    foreach line $lines {
        if {$line in {op "alter vhold = 1"} || [string match "tran *" $line]} {
            lappend order [lindex $line 0]
        }
    }
    list [lsearch -all -inline -regexp $lines {^(alter vkick_[pn]|let kick_base_[pn]) }] $order
} -result {{{let kick_base_p = $vbase - 0.7 * 0.04} {let kick_base_n = $vbase + 0.7 * 0.04} {alter vkick_p = 2.54} {alter vkick_n = 2.46} {let kick_base_p = $vbase - 0.7 * 0.0312345} {let kick_base_n = $vbase + 0.7 * 0.0312345} {alter vkick_p = 2.5312345} {alter vkick_n = 2.4687655}} {op alter tran alter tran}}

# Worst of the runs

test worst-1 {largest value with its run, in either order} -body {
    list [osc::worst_case {{a 0.5} {b 0.9}}] [osc::worst_case {{b 0.9} {a 0.5}}]
} -result {{b 0.9} {b 0.9}}

test worst-2 {smallest value with its run, in either order} -body {
    list [osc::worst_case {{a -0.05} {b 0.1}} min] [osc::worst_case {{b 0.1} {a -0.05}} min]
} -result {{a -0.05} {a -0.05}}

test worst-3 {no runs fails} -body {
    osc::worst_case {}
} -returnCodes error -match glob -result {*no values*}

test worst-4 {garbled value fails} -body {
    osc::worst_case {{a 0.5} {b x}}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
