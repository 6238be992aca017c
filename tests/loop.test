# Tests of the loop bench's decisions and plans, on waveforms built here

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench pll.tcl]

set base /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set base $::env(TMPDIR)
}
set pll::vdd 1.2
set pll::vcc 2.5
set pll::run [file join $base "pll_loop.[pid].[clock clicks]"]
file mkdir $pll::run

set period 3.2e-9
set pi [expr {acos(-1)}]

# Helpers

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return 1
    }
    return "$actual, expected $expected within $tolerance"
}

proc grid {start stop step} {
    set times {}
    for {set i 0} {$start + $i * $step <= $stop} {incr i} {
        lappend times [expr {$start + $i * $step}]
    }
    return $times
}

proc edges {first count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $::period}]
    }
    return $result
}

proc shifted {edges offset} {
    lmap edge $edges {expr {$edge + $offset}}
}

# Clock from 0 to vdd rising at each edge, 30 ps linear edges, high for half a period.
# Edges must lie at least a period apart.
proc clock_wave {times edges} {
    set ramp 30e-12
    set half [expr {$::period / 2}]
    set high $::pll::vdd
    set count [llength $edges]
    set next 0
    set values {}
    foreach t $times {
        while {$next < $count && [lindex $edges $next] - $ramp / 2 <= $t} {
            incr next
        }
        if {$next == 0} {
            lappend values 0.0
            continue
        }
        set x [expr {$t - [lindex $edges $next-1]}]
        if {$x < $ramp / 2} {
            lappend values [expr {$high * ($x + $ramp / 2) / $ramp}]
        } elseif {$x < $half - $ramp / 2} {
            lappend values $high
        } elseif {$x < $half + $ramp / 2} {
            lappend values [expr {$high * ($half + $ramp / 2 - $x) / $ramp}]
        } else {
            lappend values 0.0
        }
    }
    return $values
}

# Logic level that rises once, with a 30 ps edge
proc rise_at {times at} {
    set ramp 30e-12
    lmap t $times {
        expr {$t <= $at ? 0.0 : $t >= $at + $ramp ? $::pll::vdd : $::pll::vdd * ($t - $at) / $ramp}
    }
}

# Tank voltage with counts(k) rising zero crossings between ref(k) and ref(k+1), 32 elsewhere
proc tank {times ref counts} {
    set last [expr {[llength $ref] - 1}]
    set k -1
    set values {}
    foreach t $times {
        while {$k < $last && [lindex $ref $k+1] <= $t} {
            incr k
        }
        set start [lindex $ref [expr {max($k, 0)}]]
        set n 32
        if {$k >= 0 && $k < [llength $counts]} {
            set n [lindex $counts $k]
        }
        lappend values [expr {sin(2 * $::pi * $n * ($t - $start) / $::period - $::pi / 2)}]
    }
    return $values
}

proc write_waves {folder columns waves} {
    file mkdir $folder
    set lines [list [join $columns]]
    set count [llength [dict get $waves time]]
    for {set i 0} {$i < $count} {incr i} {
        lappend lines [join [lmap name $columns {lindex [dict get $waves $name] $i}]]
    }
    pll::write_file [file join $folder waves.txt] "[join $lines \n]\n"
    return $folder
}

# Locked pass at the PFD: feedback edges offset from 20 reference edges, pfd_en
# rising half a period before the seventh one
proc pfd_waves {offset} {
    set ref [edges 1e-9 20]
    set times [grid 0 63e-9 5e-12]
    return [dict create time $times v(clk_ref) [clock_wave $times $ref] \
        v(clk_fb) [clock_wave $times [shifted $ref $offset]] \
        v(pfd_en) [rise_at $times [expr {1e-9 + 5.5 * $::period}]]]
}

# Ten-cycle run: 13 reference edges, the tank's count per cycle, vctrl slope in V/s and
# the phase error at edge k as first + k * change
proc cycle_result {counts slope first change} {
    set ref [edges 1e-9 13]
    set times [grid 0.5e-9 [expr {[lindex $ref end] + 0.2e-9}] 10e-12]
    set vctrl [lmap t $times {expr {0.8 + $slope * ($t - 1e-9)}}]
    set errors {}
    for {set k 0} {$k < 13} {incr k} {
        lappend errors [expr {$first + $k * $change}]
    }
    set waves [dict create time $times v(tank) [tank $times $ref $counts] v(xpll.vctrl) $vctrl]
    return [dict create waves $waves ref $ref errors $errors inlock 0]
}

# bb reads bit k from a quarter to three quarters of cycle k and the opposite near its edges
proc sampler_result {errors bits} {
    set ref [edges 1e-9 [llength $errors]]
    set times [grid 0.5e-9 [expr {[lindex $ref end] + $::period}] 20e-12]
    set last [expr {[llength $ref] - 1}]
    set k -1
    set bb {}
    foreach t $times {
        while {$k < $last && [lindex $ref $k+1] <= $t} {
            incr k
        }
        set bit [lindex $bits [expr {max($k, 0)}]]
        set x [expr {$t - [lindex $ref [expr {max($k, 0)}]]}]
        if {$x < $::period / 4 || $x > 0.75 * $::period} {
            set bit [expr {!$bit}]
        }
        lappend bb [expr {$bit ? $::pll::vdd : 0.0}]
    }
    return [dict create waves [dict create time $times v(bb) $bb] ref $ref errors $errors]
}

# Free pass of the model: reference 100 ps behind its source, CTRL written at 40.3 ns,
# feedback edges offset from the reference up to fbStop
proc free_facts {offset {fbStop 200e-9}} {
    set ref [lmap edge [shifted [edges 1e-9 64] 0.1e-9] {
        if {$edge > 200e-9} continue
        set edge
    }]
    set fb {}
    foreach edge $ref {
        set t [expr {$edge + $offset}]
        if {$t > 0 && $t < $fbStop} {
            lappend fb $t
        }
    }
    return [dict create written 40.3e-9 ref $ref fb $fb]
}

# Free pass on transistors: five source edges from 2 ns, clk_ref 150 ps behind them, clk_fb from fbFirst
proc cycle_free_waves {fbFirst {fbStop 1}} {
    set times [grid 0 11.4e-9 5e-12]
    set fb [lmap edge [edges $fbFirst 5] {
        if {$edge > $fbStop} continue
        set edge
    }]
    return [dict create time $times v(clk_ref) [clock_wave $times [shifted [edges 2e-9 5] 150e-12]] \
        v(clk_fb) [clock_wave $times $fb]]
}

# Delay that puts the first feedback edge at or after tref + step
proc expected_delta {tref fb} {
    foreach edge $fb {
        if {$edge - $::pll::step >= $tref} {
            return [expr {$edge - $::pll::step - $tref}]
        }
    }
    error "no feedback edge after [expr {$tref + $::pll::step}]"
}

# waves_of

test waves-1 {a repeated time keeps the later row in every column} -body {
    set folder [write_waves [file join $pll::run repeat] {time v(clk_ref) v(clk_fb)} \
        {time {0 1e-12 1e-12 2e-12} v(clk_ref) {0 0.3 0.6 1.2} v(clk_fb) {1.2 0.9 0.5 0}}]
    set waves [pll::waves_of $folder]
    list [dict get $waves time] [dict get $waves v(clk_ref)] [dict get $waves v(clk_fb)]
} -result {{0 1e-12 2e-12} {0 0.6 1.2} {1.2 0.5 0}}

test waves-2 {an increasing time column is returned whole} -body {
    set folder [write_waves [file join $pll::run clean] {time v(clk_ref)} \
        {time {0 1e-12 2e-12} v(clk_ref) {0 0.6 1.2}}]
    dict get [pll::waves_of $folder] v(clk_ref)
} -result {0 0.6 1.2}

# waves_of drops only the row just before a step back, so a time that goes back past two rows
# leaves a column that is still out of order. The first edge search on it fails.
test waves-3 {a time going back past two rows fails at the first edge search} -body {
    set folder [write_waves [file join $pll::run backwards] {time v(clk_ref)} \
        {time {0 1e-12 2e-12 3e-12 1.5e-12 4e-12} v(clk_ref) {0 0.2 0.4 0.6 0.8 1.2}}]
    set waves [pll::waves_of $folder]
    list [dict get $waves time] [catch {pll::rising $waves v(clk_ref) 0.6} message] $message
} -result {{0 1e-12 2e-12 1.5e-12 4e-12} 1 {crossings: times not increasing at index 3 (2e-12 then 1.5e-12)}}

test waves-4 {a folder without waves.txt fails} -body {
    pll::waves_of [file join $pll::run no_such_run]
} -returnCodes error -match glob -result {read_waves: cannot read waveform file*}

# first_rise

test rise-1 {a ramp from 0 to vdd rises at 0.75 vdd} -body {
    close_to [pll::first_rise {time {0 1e-9 2e-9 3e-9} v(pfd_en) {0 0 1.2 1.2}} v(pfd_en)] 1.75e-9 1e-18
} -result 1

test rise-2 {a wait at the unknown level vdd/2 is not a rise} -body {
    set waves {time {0 1e-9 1.01e-9 3e-9 3.1e-9 4e-9} v(wdone) {0 0 0.6 0.6 1.2 1.2}}
    close_to [pll::first_rise $waves v(wdone)] 3.05e-9 1e-18
} -result 1

test rise-3 {the first of two rises is reported} -body {
    set waves {time {0 1e-9 2e-9 3e-9 4e-9 5e-9} v(wdone) {0 1.2 0 0 1.2 1.2}}
    close_to [pll::first_rise $waves v(wdone)] 0.75e-9 1e-18
} -result 1

test rise-4 {a signal stopping between vdd/2 and 0.75 vdd never rises} -body {
    pll::first_rise {time {0 1e-9 2e-9} v(wdone) {0 0.6 0.85}} v(wdone)
} -returnCodes error -result {crossings: no rise crossing of 0.8999999999999999}

test rise-5 {a missing column fails} -body {
    pll::first_rise {time {0 1e-9}} v(wdone)
} -returnCodes error -result {pll.tcl: the waveform file has no column v(wdone)}

# last_before and edges_between

test before-1 {last edge before a time between edges} -body {
    pll::last_before {1 2 3 4} 2.5
} -result 1

test before-2 {an edge exactly at the time counts} -body {
    list [pll::last_before {1 2 3 4} 3] [pll::last_before {1 2 3 4} 9]
} -result {2 3}

test before-3 {no earlier edge fails} -body {
    pll::last_before {1e-9 2e-9} 0.5e-9
} -returnCodes error -result {pll.tcl: no edge before 5.000e-10}

test between-1 {both limits are inclusive} -body {
    list [pll::edges_between {1 2 3 4 5} 2 4] [pll::edges_between {1 2 3} 3.5 9]
} -result {{2 3 4} {}}

# response

test response-1 {late feedback gives +40 ps from the first edge after pfd_en} -body {
    set result [pll::response [pfd_waves 40e-12]]
    list [format %.3f [expr {[lindex [dict get $result errors] 0] * 1e12}]] \
        [close_to [dict get $result tstep] [expr {1e-9 + 6 * $period}] 1e-15] \
        [lindex [dict get $result times] 0] [close_to [lindex [dict get $result times] 1] $period 1e-18] \
        [llength [dict get $result errors]]
} -result {40.000 1 0.0 1 14}

test response-2 {early feedback gives -25 ps} -body {
    set result [pll::response [pfd_waves -25e-12]]
    lsort -unique [lmap error [dict get $result errors] {format %.3f [expr {$error * 1e12}]}]
} -result -25.000

test response-3 {times count from the step edge} -body {
    set result [pll::response [pfd_waves -25e-12]]
    set ok 1
    foreach time [dict get $result times] tref [dict get $result ref] {
        if {abs($time - ($tref - [dict get $result tstep])) > 1e-18} {
            set ok 0
        }
    }
    list $ok [close_to [lindex [dict get $result times] end] [expr {13 * $period}] 1e-15]
} -result {1 1}

test response-4 {pfd_en that never rises fails} -body {
    set waves [pfd_waves 40e-12]
    dict set waves v(pfd_en) [lrepeat [llength [dict get $waves time]] 0.0]
    pll::response $waves
} -returnCodes error -match glob -result {crossings: no rise crossing*}

# sampler_check

test sampler-1 {bb at 0 while the feedback is late passes} -body {
    pll::sampler_check [sampler_result {40e-12 30e-12 22e-12 15e-12 8e-12 3e-12} {0 0 0 0 0 0}]
} -result {bb read 0 down to 3.0 ps of PFD error}

test sampler-2 {range of both readings in either order} -body {
    set errors {40e-12 10e-12 25e-12 15e-12 -12e-12 -5e-12}
    set bits {0 0 0 1 1 1}
    list [pll::sampler_check [sampler_result $errors $bits]] \
        [pll::sampler_check [sampler_result [lreverse $errors] [lreverse $bits]]]
} -result [lrepeat 2 {bb read 0 down to 10.0 ps and 1 up to 15.0 ps of PFD error}]

test sampler-3 {bb at 1 with the feedback 40 ps late fails} -body {
    pll::sampler_check [sampler_result {10e-12 40e-12 5e-12} {0 1 0}]
} -returnCodes error -match glob -result {pll.tcl: bb reads 1 at 40.0 ps of PFD error*reversed}

test sampler-4 {bb never at 0 fails} -body {
    pll::sampler_check [sampler_result {15e-12 -10e-12 -3e-12} {1 1 1}]
} -returnCodes error -result {pll.tcl: bb never read 0 while the feedback edge was late}

test sampler-5 {a missing bb column fails} -body {
    set result [sampler_result {40e-12 30e-12} {0 0}]
    dict unset result waves v(bb)
    pll::sampler_check $result
} -returnCodes error -result {pll.tcl: the waveform file has no column v(bb)}

# sampler offset sweep

test skews-1 {skews alternate from both ends and end at zero} -body {
    lmap skew [pll::sweep_skews 3e-12 1e-12] {format %.0f [expr {$skew * 1e12}]}
} -result {-3 3 -2 2 -1 1 0}

test decision-1 {midway between the latest early and the earliest late edge} -body {
    set decision [pll::decision_point {{-4e-12 1} {6e-12 0} {-2e-12 1} {2e-12 0} {0.5e-12 1} {4e-12 0}}]
    list [format %.2f [expr {[dict get $decision offset] * 1e12}]] \
        [format %.2f [expr {[dict get $decision resolution] * 1e12}]]
} -result {1.25 1.50}

test decision-2 {the same decision in either order of the samples} -body {
    set samples {{-7e-12 1} {-5e-12 1} {-3e-12 0} {1e-12 0}}
    list [dict get [pll::decision_point $samples] offset] [dict get [pll::decision_point [lreverse $samples]] offset]
} -result {-4e-12 -4e-12}

test decision-3 {bb at 1 for late feedback and 0 for early fails as reversed} -body {
    pll::decision_point {{-4e-12 0} {-2e-12 0} {2e-12 1} {4e-12 1}}
} -returnCodes error -match glob -result {*sense is reversed}

test decision-4 {overlapping decisions fail} -body {
    pll::decision_point {{-4e-12 1} {-1e-12 0} {1e-12 1} {4e-12 0}}
} -returnCodes error -match glob -result {*decisions overlap from -1.00 to 1.00 ps}

test decision-5 {a sweep that never crosses the decision point fails} -body {
    pll::decision_point {{-4e-12 0} {-1e-12 0} {4e-12 0}}
} -returnCodes error -result {pll.tcl: the sampler read 0 at every skew of the sweep}

test decision-6 {an empty sweep fails} -body {
    pll::decision_point {}
} -returnCodes error -result {pll.tcl: the sweep gave no samples}

test decision-7 {the latest early and earliest late edge in either order} -body {
    set samples {{-9e-12 1} {-3e-12 1} {-6e-12 1} {5e-12 0} {1e-12 0} {8e-12 0}}
    lmap order [list $samples [lreverse $samples]] {
        set decision [pll::decision_point $order]
        format %.2f/%.2f [expr {[dict get $decision offset] * 1e12}] [expr {[dict get $decision resolution] * 1e12}]
    }
} -result {-1.00/4.00 -1.00/4.00}

test samples-1 {PFD error and bb half a period after each edge} -body {
    set ref [edges 1e-9 4]
    set times [grid 0.5e-9 [expr {[lindex $ref end] + $::period}] 5e-12]
    set fb [lmap edge $ref error {8e-12 -3e-12 5e-12 -6e-12} {expr {$edge + $error}}]
    set bb [lmap t $times {
        set k [expr {int(floor(($t - 1e-9) / $::period))}]
        expr {$k >= 0 && [lindex {0 1 0 1} $k] ? $::pll::vdd : 0.0}
    }]
    set waves [dict create time $times v(clk_ref) [clock_wave $times $ref] v(clk_fb) [clock_wave $times $fb] v(bb) $bb]
    lmap sample [pll::sampler_samples $waves 1] {
        lassign $sample error bit
        list [format %.1f [expr {$error * 1e12}]] $bit
    }
} -result {{-3.0 1} {5.0 0} {-6.0 1}}

# phase window

test window-samples-1 {offset from the nearest feedback edge and win half a period on} -body {
    set fb [edges 1e-9 5]
    set ref [lmap edge [lrange $fb 0 3] offset {0 -0.9e-9 0.4e-9 1.2e-9} {expr {$edge + $offset}}]
    set times [grid 0.5e-9 [expr {[lindex $fb end] + $::period}] 5e-12]
    set win [lmap t $times {
        set k [expr {int(floor(($t - 1e-9) / $::period))}]
        expr {$k >= 0 && [lindex {1 0 1 0 0 0} $k] ? $::pll::vdd : 0.0}
    }]
    set waves [dict create time $times v(clk_ref) [clock_wave $times $ref] v(clk_fb) [clock_wave $times $fb] v(win) $win]
    lmap sample [pll::window_samples $waves 1] {
        lassign $sample offset bit
        list [format %.2f [expr {$offset * 1e9}]] $bit
    }
} -result {{-0.90 0} {0.40 1} {1.20 0}}

test window-edge-1 {both edges midway between the last reading inside and the first outside} -body {
    set samples {{-1.0e-9 0} {-0.85e-9 0} {-0.75e-9 1} {0 1} {0.7e-9 1} {0.8e-9 0} {1.2e-9 0}}
    lmap sign {-1 1} {
        set edge [pll::window_edge [pll::window_side $samples 0 $sign] $sign]
        format %.3f/%.0f [expr {[dict get $edge edge] * 1e9}] [expr {[dict get $edge resolution] * 1e12}]
    }
} -result {-0.800/100 0.750/100}

test window-edge-2 {the same edges in either order of the samples} -body {
    set samples {{0.9e-9 0} {-0.6e-9 1} {0.5e-9 1} {-0.9e-9 0}}
    lmap order [list $samples [lreverse $samples]] {
        format %.2f [expr {[dict get [pll::window_edge [pll::window_side $order 0 1] 1] edge] * 1e9}]
    }
} -result {0.70 0.70}

test window-edge-3 {readings that overlap around an edge fail} -body {
    pll::window_edge {{-0.9e-9 1} {-0.8e-9 0} {-0.7e-9 1}} -1
} -returnCodes error -match glob -result {*around the early edge overlap from -0.800 to -0.900 ns}

test window-edge-4 {win high at every offset fails} -body {
    pll::window_edge {{0.5e-9 1} {1.0e-9 1} {1.5e-9 1}} 1
} -returnCodes error -result {pll.tcl: win read 1 at every offset around the late edge}

test window-edges-1 {warm edges in lock, a period left out, then the offsets} -body {
    lmap edge [pll::window_edges_at 0.2e-9 2 {-1.5e-9 0.5e-9}] {format %.2f [expr {$edge * 1e9}]}
} -result {2.20 5.40 10.30 15.50}

test window-placed-1 {offsets read back as placed pass} -body {
    pll::window_placed {{-1.502e-9 0} {0.498e-9 1}} {-1.5e-9 0.5e-9}
} -result {{-1.502e-9 0} {0.498e-9 1}}

test window-placed-2 {offsets half a period off fail} -body {
    pll::window_placed {{0.1e-9 1} {0.35e-9 1}} {-1.5e-9 -1.25e-9}
} -returnCodes error -result {pll.tcl: a reference edge placed -1.500 ns from clk_fb's edge fell at 0.100 ns}

test window-placed-3 {a missing reading fails} -body {
    pll::window_placed {{0.1e-9 1}} {0.1e-9 0.2e-9}
} -returnCodes error -result {pll.tcl: the window run gave 1 readings for 2 reference edges}

test window-side-1 {samples split at a middle offset} -body {
    list [pll::window_side {{-2 0} {1 1} {3 0}} 1 -1] [pll::window_side {{-2 0} {1 1} {3 0}} 1 1]
} -result {{{-2 0}} {{3 0}}}

# Converter inputs crossing at edges from 1 ns, clk_ref refDelay and clk_fb fbDelay after them
proc converter_waves {refDelay fbDelay} {
    set ref [edges 1e-9 4]
    set times [grid 0 [expr {[lindex $ref end] + 1e-9}] 5e-12]
    set input [clock_wave $times $ref]
    set inverse [lmap value $input {expr {$::pll::vdd - $value}}]
    dict create time $times v(rp) $input v(rn) $inverse v(fbp) $input v(fbn) $inverse \
        v(clk_ref) [clock_wave $times [shifted $ref $refDelay]] v(clk_fb) [clock_wave $times [shifted $ref $fbDelay]]
}

test mismatch-1 {a clk_fb converter 12 ps slower} -body {
    format %.2f [expr {[pll::converter_mismatch [converter_waves 250e-12 262e-12]] * 1e12}]
} -result 12.00

test mismatch-2 {the same converters swapped} -body {
    format %.2f [expr {[pll::converter_mismatch [converter_waves 262e-12 250e-12]] * 1e12}]
} -result -12.00

test mismatch-4 {each converter's own delay} -body {
    lmap delay [pll::converter_delays [converter_waves 250e-12 262e-12]] {format %.2f [expr {$delay * 1e12}]}
} -result {250.00 262.00}

test mismatch-5 {short pulses at the feedback input before its clock starts are skipped} -body {
    set waves [converter_waves 250e-12 262e-12]
    set plus {}
    set minus {}
    foreach t [dict get $waves time] p [dict get $waves v(fbp)] n [dict get $waves v(fbn)] {
        set pulse [expr {($t >= 0.3e-9 && $t < 0.32e-9) || ($t >= 0.5e-9 && $t < 0.52e-9)}]
        lappend plus [expr {$pulse ? $::pll::vdd : $p}]
        lappend minus [expr {$pulse ? 0.0 : $n}]
    }
    dict set waves v(fbp) $plus
    dict set waves v(fbn) $minus
    format %.2f [expr {[pll::converter_mismatch $waves] * 1e12}]
} -result 12.00

test mismatch-6 {a feedback input that never crosses fails} -body {
    set waves [converter_waves 250e-12 262e-12]
    dict set waves v(fbp) [dict get $waves v(fbn)]
    pll::converter_mismatch $waves
} -returnCodes error -match glob -result {crossings: no rise crossing*}

test mismatch-3 {a run without the feedback inputs fails} -body {
    set waves [converter_waves 250e-12 262e-12]
    dict unset waves v(fbn)
    pll::converter_mismatch $waves
} -returnCodes error -result {pll.tcl: the waveform file has no column v(fbn)}

# Differential input with linear edges of the given length from -vdd to +vdd
proc edge_waves {ramp} {
    set ref [edges 1e-9 3]
    set times [grid 0 [expr {[lindex $ref end] + 1e-9}] 2.5e-12]
    set values {}
    foreach t $times {
        set x [expr {fmod($t - 1e-9 + $::period, $::period)}]
        if {$x < $ramp / 2 || $x > $::period - $ramp / 2} {
            set x [expr {$x > $::period / 2 ? $x - $::period : $x}]
            lappend values [expr {$::pll::vdd * $x / $ramp}]
        } elseif {$x < $::period / 2 - $ramp / 2} {
            lappend values [expr {$::pll::vdd / 2}]
        } elseif {$x < $::period / 2 + $ramp / 2} {
            lappend values [expr {$::pll::vdd * ($::period / 2 - $x) / $ramp}]
        } else {
            lappend values [expr {-$::pll::vdd / 2}]
        }
    }
    set inverse [lmap value $values {expr {-$value}}]
    dict create time $times v(rp) $values v(rn) $inverse
}

test edge-1 {a 60 ps edge from -1.2 to +1.2 V takes 5 ps from -100 to +100 mV} -body {
    format %.2f [expr {[pll::input_edge [edge_waves 60e-12] v(rp) v(rn)] * 1e12}]
} -result 5.00

test edge-2 {an edge twice as long takes twice the time} -body {
    format %.2f [expr {[pll::input_edge [edge_waves 120e-12] v(rp) v(rn)] * 1e12}]
} -result 10.00

test edge-3 {an input that never leaves +-100 mV fails} -body {
    set waves [edge_waves 60e-12]
    dict set waves v(rn) [dict get $waves v(rp)]
    pll::input_edge $waves v(rp) v(rn)
} -returnCodes error -match glob -result {crossings: no rise crossing*}

test edge-4 {a missing input fails} -body {
    pll::input_edge [edge_waves 60e-12] v(fbp) v(fbn)
} -returnCodes error -result {pll.tcl: the waveform file has no column v(fbp)}

test lag-1 {each end pairs with the last start before it} -body {
    format %.3f [pll::mean_lag {1.0 2.0 5.0} {2.5 5.5 7.0}]
} -result 1.000

test lag-2 {an end before every start is left out} -body {
    format %.3f [pll::mean_lag {3.0 6.0} {1.0 4.0 8.0}]
} -result 1.500

test lag-3 {no end after a start gives nothing} -body {
    pll::mean_lag {5.0} {1.0 2.0}
} -result {}

test response-5 {with 2 cycles in lock, times count from the third edge after pfd_en} -body {
    set result [pll::response [pfd_waves 40e-12] 2]
    list [close_to [dict get $result tstep] [expr {1e-9 + 8 * $period}] 1e-15] \
        [close_to [lindex [dict get $result times] 0] [expr {-2 * $period}] 1e-18] \
        [lindex [dict get $result times] 2] [dict get $result inlock] [llength [dict get $result errors]]
} -result {1 1 0.0 2 14}

test response-6 {cycles in lock past the run's last edge fails} -body {
    pll::response [pfd_waves 40e-12] 14
} -returnCodes error -result {pll.tcl: the run holds 14 reference edges after pfd_en, none at the step}

# cycles_verdict

proc verdict {result} {
    set check [pll::cycles_verdict $result]
    list [dict get $check counts] [dict get $check count_ok] [dict get $check sign_ok] \
        [format %.1f [dict get $check first_ps]] [format %.1f [dict get $check last_ps]] \
        [format %.1f [expr {[dict get $check vctrl_rise] * 1e3}]]
}

test verdict-1 {32 crossings a cycle, vctrl rising and the error falling} -body {
    verdict [cycle_result {} 1e6 40e-12 -1e-12]
} -result [list [lrepeat 10 32] 1 1 40.0 30.0 16.1]

test verdict-2 {31 crossings in the first cycle} -body {
    lrange [verdict [cycle_result {31} 1e6 40e-12 -1e-12]] 0 2
} -result [list [concat 31 [lrepeat 9 32]] 0 1]

test verdict-3 {33 crossings in the tenth cycle} -body {
    lrange [verdict [cycle_result {32 32 32 32 32 32 32 32 32 33} 1e6 40e-12 -1e-12]] 0 2
} -result [list [concat [lrepeat 9 32] 33] 0 1]

test verdict-4 {a wrong count after the tenth cycle is not judged} -body {
    lindex [verdict [cycle_result {32 32 32 32 32 32 32 32 32 32 33} 1e6 40e-12 -1e-12]] 1
} -result 1

test verdict-5 {vctrl falling fails the sign} -body {
    lrange [verdict [cycle_result {} -1e6 40e-12 -1e-12]] 1 end
} -result {1 0 40.0 30.0 -16.1}

test verdict-6 {an error growing fails the sign} -body {
    lrange [verdict [cycle_result {} 1e6 40e-12 1e-12]] 1 end
} -result {1 0 40.0 50.0 16.1}

test verdict-7 {fewer than eleven reference edges fail} -body {
    set result [cycle_result {} 1e6 40e-12 -1e-12]
    dict set result ref [lrange [dict get $result ref] 0 9]
    dict set result errors [lrange [dict get $result errors] 0 9]
    pll::cycles_verdict $result
} -returnCodes error -match glob -result {pll.tcl: *}

# Two cycles in lock ahead of the step: the counts start at the step, and vctrl's level before
# the step is its mean over the cycle before it.
test verdict-9 {with 2 cycles in lock, the verdict judges the ten cycles after the step} -body {
    set result [cycle_result {31 33} 1e6 40e-12 -1e-12]
    dict set result inlock 2
    set check [pll::cycles_verdict $result]
    list [dict get $check counts] [dict get $check count_ok] [dict get $check sign_ok] \
        [format %.1f [dict get $check first_ps]] [format %.1f [dict get $check enable_ps]] \
        [format %.1f [expr {[dict get $check vctrl_rise] * 1e3}]]
} -result [list [lrepeat 10 32] 1 1 38.0 40.0 17.6]

test verdict-10 {2 cycles in lock need thirteen reference edges} -body {
    set result [cycle_result {} 1e6 40e-12 -1e-12]
    dict set result inlock 2
    dict set result ref [lrange [dict get $result ref] 0 11]
    pll::cycles_verdict $result
} -returnCodes error -result {pll.tcl: the transistor run holds 12 reference edges after pfd_en, 13 needed}

test verdict-8 {a missing tank column fails} -body {
    set result [cycle_result {} 1e6 40e-12 -1e-12]
    dict unset result waves v(tank)
    pll::cycles_verdict $result
} -returnCodes error -result {pll.tcl: the waveform file has no column v(tank)}

# schedule

test schedule-1 {feedback 1 ns behind the reference} -body {
    set facts [free_facts 1e-9]
    set plan [pll::schedule $facts [edges 1e-9 64]]
    list [format %.4f [expr {[dict get $plan delta] * 1e9}]] \
        [format %.4f [expr {[dict get $plan tstep] * 1e9}]] \
        [close_to [expr {[lindex [dict get $facts fb] 13] - [dict get $plan tstep]}] 40e-12 1e-18]
} -result {0.9600 43.6600 1}

test schedule-2 {feedback 1 ns ahead of the reference} -body {
    set plan [pll::schedule [free_facts -1e-9] [edges 1e-9 64]]
    format %.4f [expr {[dict get $plan delta] * 1e9}]
} -result 2.1600

test schedule-3 {delta within a period and the step edge 40 ps ahead of feedback} -body {
    set results {}
    foreach offset {-1.5e-9 -0.2e-9 0.03e-9 0.05e-9 0.9e-9 1.59e-9} {
        set facts [free_facts $offset]
        set plan [pll::schedule $facts [edges 1e-9 64]]
        set delta [dict get $plan delta]
        set tstep [dict get $plan tstep]
        set tref [lindex [dict get $facts ref] 13]
        lappend results [expr {$delta >= 0 && $delta < $period
            && abs($delta - [expected_delta $tref [dict get $facts fb]]) < 1e-18
            && abs($tstep - ($tref + $delta)) < 1e-18}]
    }
    set results
} -result {1 1 1 1 1 1}

test schedule-4 {edges move by delta from a clk_ctrl cycle before the write} -body {
    set source [edges 1e-9 64]
    set plan [pll::schedule [free_facts 1e-9] $source]
    set delta [dict get $plan delta]
    set planned [dict get $plan edges]
    set moved 1
    foreach edge [lrange $planned 8 63] original [lrange $source 8 63] {
        if {abs($edge - $original - $delta) > 1e-18} {
            set moved 0
        }
    }
    list [expr {[lrange $planned 0 7] eq [lrange $source 0 7]}] $moved
} -result {1 1}

test schedule-5 {edges run a period past the stop time} -body {
    set plan [pll::schedule [free_facts 1e-9] [edges 1e-9 64]]
    set planned [dict get $plan edges]
    set tstop [dict get $plan tstop]
    set spaced 1
    foreach earlier [lrange $planned 8 end-1] later [lrange $planned 9 end] {
        if {abs($later - $earlier - $period) > 1e-15} {
            set spaced 0
        }
    }
    list [close_to $tstop [expr {[dict get $plan tstep] + ($pll::after_step + 0.5) * $period}] 1e-15] $spaced \
        [expr {[lindex $planned end] >= $tstop + $period && [lindex $planned end-1] < $tstop + $period}]
} -result {1 1 1}

test schedule-6 {feedback edges that stop before the first compared edge fail} -body {
    pll::schedule [free_facts 1e-9 40e-9] [edges 1e-9 64]
} -returnCodes error -match glob -result {pll.tcl: no feedback edge within a period after*}

test schedule-7 {a write after the second last reference edge fails} -body {
    set facts [free_facts 1e-9]
    dict set facts written 199e-9
    pll::schedule $facts [edges 1e-9 64]
} -returnCodes error -result {pll.tcl: the free pass ended before its first compared edge}

# open_loop_errors

# Run whose tank runs at 10 GHz plus offset, plus kvp times vctrl above 0.6 V; vctrl steps by
# jump at the first reference edge, and vcm by drift with it
proc open_loop_run {offset kvp jump {drift 0} {inlock 0}} {
    set ref [edges 2e-9 14]
    set times [grid 0 [expr {[lindex $ref 12] + 0.2e-9}] 1e-12]
    set vctrl {}
    set vcm {}
    set tank {}
    set phase 0.0
    set previous 0.0
    foreach t $times {
        set stepped [expr {$t >= [lindex $ref 0]}]
        set level [expr {$stepped ? 0.6 + $jump : 0.6}]
        set frequency [expr {10e9 + $offset + $kvp * ($level - 0.6)}]
        set phase [expr {$phase + 2 * $::pi * $frequency * ($t - $previous)}]
        set previous $t
        lappend vctrl $level
        lappend vcm [expr {$stepped ? 0.6 + $drift : 0.6}]
        lappend tank [expr {sin($phase)}]
    }
    dict create waves [dict create time $times v(tank) $tank v(xpll.vctrl) $vctrl v(xpll.vcm) $vcm] \
        ref $ref inlock $inlock
}

proc offsets_mhz {result kvp {vpre 0.6}} {
    lsort -unique [lmap value [pll::open_loop_errors $result $kvp $vpre] {format %.2f [expr {$value / 1e6}]}]
}

test openloop-1 {a tank 2 MHz fast with vctrl at vpre} -body {
    list [llength [pll::open_loop_errors [open_loop_run 2e6 0 0] 500e6 0.6]] [offsets_mhz [open_loop_run 2e6 0 0] 500e6]
} -result {10 2.00}

test openloop-2 {a vctrl step of 10 mV at 500 MHz/V is the loop's, not the tank's} -body {
    offsets_mhz [open_loop_run -3e6 500e6 0.01] 500e6
} -result -3.00

test openloop-3 {the same run read with half the Kvp leaves half the step} -body {
    offsets_mhz [open_loop_run 0 500e6 0.01] 250e6
} -result 2.50

test openloop-4 {vcm rising with vctrl is the loop's, not the tank's} -body {
    offsets_mhz [open_loop_run -3e6 500e6 0.01 0.01] 500e6
} -result -3.00

test openloop-9 {a tank at 10 GHz read against a vpre 10 mV low is 5 MHz slow} -body {
    offsets_mhz [open_loop_run 0 500e6 0] 500e6 0.59
} -result -5.00

test openloop-5 {2 cycles in lock read twelve cycles} -body {
    llength [pll::open_loop_errors [open_loop_run 1e6 0 0 0 2] 500e6 0.6]
} -result 12

test openloop-6 {a run without vctrl fails} -body {
    set result [open_loop_run 0 0 0]
    dict unset result waves v(xpll.vctrl)
    pll::open_loop_errors $result 500e6 0.6
} -returnCodes error -result {pll.tcl: the waveform file has no column v(xpll.vctrl)}

test openloop-8 {fewer than eleven reference edges fail} -body {
    set result [open_loop_run 0 0 0]
    dict set result ref [lrange [dict get $result ref] 0 8]
    pll::open_loop_errors $result 500e6 0.6
} -returnCodes error -result {pll.tcl: the transistor run holds 9 reference edges after pfd_en, 11 needed}

# jobs

proc jobs_with {value} {
    set saved [array get ::env PLL_JOBS]
    if {$value eq "unset"} {
        unset -nocomplain ::env(PLL_JOBS)
    } else {
        set ::env(PLL_JOBS) $value
    }
    set failed [catch {pll::jobs} result]
    unset -nocomplain ::env(PLL_JOBS)
    array set ::env $saved
    list $failed $result
}

test jobs-1 {one run at a time unless PLL_JOBS asks for more, and at most two} -body {
    list [jobs_with unset] [jobs_with ""] [jobs_with 1] [jobs_with 2] [jobs_with 3]
} -result {{0 1} {0 1} {0 1} {0 2} {0 2}}

test jobs-2 {a garbled or zero PLL_JOBS fails} -body {
    list [lindex [jobs_with two] 0] [lindex [jobs_with 0] 0] [lindex [jobs_with 1.5] 0]
} -result {1 1 1}

# drift_line

# Open-loop errors from -2 MHz falling by 0.5 MHz a cycle, with the cycles after the step far off
proc drift_case {inlock} {
    set ref [edges 2e-9 [expr {$inlock + 11}]]
    set offsets {}
    for {set k 0} {$k < $inlock + 10} {incr k} {
        lappend offsets [expr {$k < $inlock ? -2e6 - 0.5e6 * $k : 30e6}]
    }
    list $offsets $ref
}

test drift-1 {a line through the cycles in lock, held before the first edge and carried to the end} -body {
    lassign [drift_case 5] offsets ref
    set tstop [expr {[lindex $ref end] + 0.3e-9}]
    set line [pll::drift_line $offsets $ref 5 $tstop]
    set slope [expr {-0.5e6 / $period}]
    set middle [expr {2e-9 + 0.5 * $period}]
    list [close_to [lindex $line 1] [expr {-2e6 + $slope * (2e-9 - $middle)}] 1] \
        [close_to [lindex $line 3] [lindex $line 1] 1e-9] \
        [close_to [lindex $line 5] [expr {-2e6 + $slope * ($tstop - $middle)}] 1] \
        [close_to [lindex $line 4] $tstop 1e-18]
} -result {1 1 1 1}

test drift-2 {one cycle in lock gives a flat line at its error} -body {
    lassign [drift_case 1] offsets ref
    lmap value [lrange [pll::drift_line $offsets $ref 1 50e-9] 1 end] {format %.3g $value}
} -result {-2e+06 2e-09 -2e+06 5e-08 -2e+06}

test drift-3 {no cycle in lock fails} -body {
    lassign [drift_case 5] offsets ref
    pll::drift_line $offsets $ref 0 50e-9
} -returnCodes error -result {pll.tcl: no cycle in lock before the step to read the drift from}

test drift-4 {too few open-loop errors fail} -body {
    lassign [drift_case 5] offsets ref
    pll::drift_line [lrange $offsets 0 2] $ref 5 50e-9
} -returnCodes error -result {pll.tcl: 3 open-loop errors before the step, 5 needed}

# agreement

# A step run as response gives it: five edges in lock at level, then the step's decay with time
# constant tau, plus a fall a cycle from edge bend on
proc step_run {level tau {fall 0} {bend 10}} {
    set times {}
    set errors {}
    for {set k -5} {$k <= 10} {incr k} {
        set t [expr {$k * $::period}]
        lappend times $t
        set value [expr {$k < 0 ? $level : $level + 40e-12 * exp(-$t / $tau)}]
        if {$k > $bend} {
            set value [expr {$value - ($k - $bend) * $fall}]
        }
        lappend errors $value
    }
    dict create times $times errors $errors inlock 5
}

test agreement-1 {equal decays from unequal levels agree} -body {
    set check [pll::agreement [step_run 2e-12 40e-9] [step_run -3e-12 40e-9]]
    list [format %.3f [dict get $check gap]] [format %.3f [dict get $check slope]] [format %.3f [dict get $check figure]]
} -result {0.000 0.000 0.000}

test agreement-2 {a slower decay in either run gives the same gap} -body {
    set tenth [expr {10 * $period}]
    set expected [expr {100 * (exp(-$tenth / 60e-9) - exp(-$tenth / 40e-9))}]
    set one [pll::agreement [step_run 0 40e-9] [step_run 0 60e-9]]
    set other [pll::agreement [step_run 0 60e-9] [step_run 0 40e-9]]
    list [close_to [dict get $one gap] $expected 1e-6] [close_to [dict get $other gap] $expected 1e-6] \
        [expr {[dict get $one figure] == max([dict get $one gap], [dict get $one slope])}]
} -result {1 1 1}

test agreement-3 {a run still falling by 0.5 ps a cycle at the end reads 12.5 % on its slope} -body {
    set check [pll::agreement [step_run 0 1e-6] [step_run 0 1e-6 0.5e-12 5]]
    list [format %.2f [dict get $check gap]] [format %.2f [dict get $check slope]] [format %.2f [dict get $check figure]]
} -result {6.25 12.50 12.50}

test agreement-4 {a model run short of the tenth cycle fails} -body {
    set model [step_run 0 40e-9]
    dict set model times [lrange [dict get $model times] 0 end-1]
    dict set model errors [lrange [dict get $model errors] 0 end-1]
    pll::agreement [step_run 0 40e-9] $model
} -returnCodes error -result {pll.tcl: a step run holds 15 compared edges, 16 needed}

test agreement-5 {too few cycles before the step for the baseline fail} -body {
    set run [step_run 0 40e-9]
    dict set run times [lrange [dict get $run times] 4 end]
    dict set run errors [lrange [dict get $run errors] 4 end]
    dict set run inlock 1
    pll::agreement $run $run
} -returnCodes error -match glob -result {*has 1 samples before the step, 2 needed}

# cycles_plan

test plan-1 {feedback 300 ps behind the reference} -body {
    set plan [pll::cycles_plan [cycle_free_waves 2.45e-9] [edges 2e-9 5]]
    list {*}[lmap key {tstep enable tstop} {format %.4f [expr {[dict get $plan $key] * 1e9}]}] \
        [dict get $plan inlock]
} -result {18.4100 0.8500 50.7100 5}

test plan-2 {feedback 500 ps ahead of the reference} -body {
    set plan [pll::cycles_plan [cycle_free_waves 1.65e-9] [edges 2e-9 5]]
    set tstep [dict get $plan tstep]
    list [format %.4f [expr {$tstep * 1e9}]] \
        [close_to [expr {4.85e-9 + 5 * $period - $tstep}] 40e-12 1e-15] \
        [close_to [expr {$tstep - 5 * $period + 40e-12 - [dict get $plan enable]}] [expr {$period / 2}] 1e-18]
} -result {20.8100 1 1}

test plan-3 {the reference moves by the delay, and by the step more ahead of the step} -body {
    set plan [pll::cycles_plan [cycle_free_waves 2.45e-9] [edges 2e-9 5]]
    set planned [dict get $plan edges]
    set moved {}
    foreach edge $planned original [edges 2e-9 17] {
        lappend moved [format %.2f [expr {($edge - $original) * 1e12}]]
    }
    list [llength $planned] [lsort -unique [lrange $moved 0 4]] [lsort -unique [lrange $moved 5 end]]
} -result {17 300.00 260.00}

test plan-4 {a divided clock that stops early fails} -body {
    pll::cycles_plan [cycle_free_waves 1.65e-9 2e-9] [edges 2e-9 5]
} -returnCodes error -match glob -result {pll.tcl: no feedback edge within a period after*}

test plan-5 {with no cycle in lock the first compared edge is the step} -body {
    set pll::inlock 0
    set plan [pll::cycles_plan [cycle_free_waves 2.45e-9] [edges 2e-9 5]]
    list {*}[lmap key {tstep enable tstop} {format %.4f [expr {[dict get $plan $key] * 1e9}]}] \
        [llength [dict get $plan edges]]
} -cleanup {
    set pll::inlock 5
} -result {2.4100 0.8100 34.7100 12}

# The locked pass ends at tstop, so the response and verdict must still see the five cycles
# in lock and the ten after the step, with the feedback on time until the step and 40 ps late
# at it.
test plan-6 {the locked pass holds ten judged cycles after five in lock} -body {
    set source [edges 2e-9 5]
    set plan [pll::cycles_plan [cycle_free_waves 2.45e-9] $source]
    set times [grid 0 [dict get $plan tstop] 5e-12]
    set ref [shifted [dict get $plan edges] 150e-12]
    set fb [edges 2.45e-9 21]
    set waves [dict create time $times v(clk_ref) [clock_wave $times $ref] v(clk_fb) [clock_wave $times $fb] \
        v(pfd_en) [rise_at $times [dict get $plan enable]] v(tank) [tank $times $ref {}] \
        v(xpll.vctrl) [lrepeat [llength $times] 0.8]]
    set result [pll::response $waves [dict get $plan inlock]]
    set errors [lmap error [dict get $result errors] {format %.1f [expr {$error * 1e12}]}]
    list [llength [dict get [pll::cycles_verdict $result] counts]] [llength $errors] \
        [lsort -unique [lrange $errors 0 4]] [lsort -unique [lrange $errors 5 end]]
} -result {10 16 0.0 40.0}

# lock_of

# Settling run with the error decaying from 40 ps to 1 ps with time constant tau over 120
# reference cycles, one divided clock edge per cycle and the fine count cycling through fine
proc settled {tau fine} {
    set tstep 20e-9
    set ref {}
    set pairs {}
    set times {}
    set errors {}
    for {set k 0} {$k < 120} {incr k} {
        set tref [expr {$tstep + $k * $::period}]
        set error [expr {1e-12 + 39e-12 * exp(-$k * $::period / $tau)}]
        lappend ref $tref
        lappend pairs [list $tref $error]
        lappend times [expr {$tref - $tstep}]
        lappend errors $error
    }
    set sampled [grid 0 [expr {[lindex $ref end] + 1e-9}] 0.8e-9]
    set counts {}
    set index 0
    foreach t $sampled {
        lappend counts [lindex $fine [expr {$index % [llength $fine]}]]
        incr index
    }
    set waves [dict create time $sampled v(nfine) $counts]
    set result [dict create waves $waves ref $ref pairs $pairs times $times errors $errors tstep $tstep]
    set divided [lmap pair $pairs {::tcl::mathop::+ {*}$pair}]
    return [list $result $divided]
}

proc lock_summary {tau fine} {
    set lock [pll::lock_of {*}[settled $tau $fine] 1]
    list [dict get $lock locked] [format %.2f [dict get $lock pfd_offset_ps]] \
        [dict get $lock fine_span] [dict get $lock settle_ns]
}

test lock-1 {decay into 1 ps with the fine count dithering by one} -body {
    lassign [lock_summary 20e-9 {31 32}] locked offset span settle
    list $locked $offset $span [close_to $settle [expr {20 * log(39 / 4.0)}] 0.3]
} -result {1 1.00 1.0 1}

test lock-2 {settling time follows the time constant} -body {
    lassign [lock_summary 10e-9 {31 32}] locked offset span settle
    list $locked [close_to $settle [expr {10 * log(39 / 4.0)}] 0.3]
} -result {1 1}

test lock-3 {bridge noise on the fine count is rounded away} -body {
    lindex [lock_summary 20e-9 {30.9996 32.0004}] 0
} -result 1

test lock-4 {fine count spanning 30 to 32 is not locked} -body {
    lrange [lock_summary 20e-9 {30 31 32 31}] 0 2
} -result {0 1.00 2.0}

test lock-5 {a missing fine count fails} -body {
    lassign [settled 20e-9 {31 32}] result divided
    dict unset result waves v(nfine)
    pll::lock_of $result $divided 1
} -returnCodes error -result {pll.tcl: the waveform file has no column v(nfine)}

file delete -force $pll::run
# cycles_preset

proc free_tank {frequency} {
    set times [grid 0 12e-9 2e-12]
    dict create time $times v(tank) [lmap t $times {expr {sin(2 * acos(-1) * $frequency * $t)}}]
}

test preset-1 {a tank 4.4 MHz fast holds five more fine cells} -body {
    lassign [pll::cycles_preset [free_tank 10.0044e9] 32 -0.88e6] code scale frequency
    list $code [close_to $frequency 10.0044e9 2e3] [close_to $scale [expr {10.0044e9 / (10.0044e9 - 5 * 0.88e6)}] 1e-9]
} -result {37 1 1}

test preset-2 {a tank 2.7 MHz slow holds three fewer} -body {
    lassign [pll::cycles_preset [free_tank 9.9973e9] 32 -0.88e6] code scale
    list $code [expr {$scale < 1}]
} -result {29 1}

test preset-3 {the held code stays inside the bank} -body {
    lindex [pll::cycles_preset [free_tank 10.2e9] 40 -0.88e6] 0
} -result 80

test preset-4 {a free pass without the tank fails} -body {
    pll::cycles_preset [dict create time {0 1e-12} v(clk_fb) {0 1}] 32 -0.88e6
} -returnCodes error -match glob -result {*no column v(tank)*}

# op_nodesets

set solution "Note: Dynamic gmin stepping completed\n\nInitial Transient Solution\n--------------------------\n\nNode                                   Voltage\n----                                   -------\nvcc                                      2.625\nxpll.tp                                  2.645\nxpll.xptat.core_a                     0.815026\nvcc#branch                          -0.0102\nxpll.tn                                  2.605\n\nSource Current\n"

test nodeset-1 {node voltages become nodesets, without branches or skipped nodes} -body {
    pll::op_nodesets $solution {xpll.tp xpll.tn}
} -result ".nodeset v(vcc)=2.625\n.nodeset v(xpll.xptat.core_a)=0.815026\n"

test nodeset-2 {a log without the table fails} -body {
    pll::op_nodesets "Circuit: stand-in\nngspice-45 done\n" {}
} -returnCodes error -match glob -result {*no initial transient solution*}

test nodeset-3 {a garbled row fails} -body {
    pll::op_nodesets [string map {0.815026 0.8x} $solution] {}
} -returnCodes error -match glob -result {*unreadable line*0.8x*}

test nodeset-4 {a table of branches and skipped nodes alone fails} -body {
    pll::op_nodesets $solution {vcc xpll.tp xpll.tn xpll.xptat.core_a}
} -returnCodes error -match glob -result {*lists no node voltage*}

# The settling run's oscillator alone (tests/cases/osc_phase.sp), released off the 50 ps step
# grid. Each run folder gets a start-up file that loads the project's model, unless the test
# leaves it out.
set oscModel [file normalize [file join [file dirname [info script]] .. build model osc_phase.osdi]]
set releaseRuns 0

proc release_run {vctrl {load 1}} {
    set path [file join $pll::run release_[incr ::releaseRuns]]
    file mkdir $path
    file copy [file join [file dirname [file normalize [info script]]] cases osc_phase.sp] \
        [file join $path deck.sp]
    pll::write_file [file join $path params.spice] ".param vctrl=$vctrl tstart=1.0237n\n"
    set init "set num_threads=1\n"
    if {$load} {
        append init "osdi '$::oscModel'\n"
    }
    pll::write_file [file join $path .spiceinit] $init
    set saved [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? $::env(SPICE_USERINIT_DIR) : ""}]
    set ::env(SPICE_USERINIT_DIR) $path
    set code [catch {pll::ngspice $path [file join $path deck.sp]} log]
    if {$saved eq ""} {
        unset ::env(SPICE_USERINIT_DIR)
    } else {
        set ::env(SPICE_USERINIT_DIR) $saved
    }
    if {$code} {
        error $log
    }
    return [list [pll::meas $log first] [pll::meas $log ninth]]
}

test release-1 {the first edge comes a quarter period after the release} -body {
    lassign [release_run 0.6] first
    close_to $first [expr {1.0237e-9 + 0.25 * $period}] 0.1e-12
} -result 1

test release-2 {eight periods at vpre take 25.6 ns} -body {
    lassign [release_run 0.6] first ninth
    close_to [expr {$ninth - $first}] [expr {8 * $period}] 0.05e-12
} -result 1

test release-3 {vctrl 0.1 V above vpre runs 50 MHz fast} -body {
    lassign [release_run 0.7] first ninth
    close_to [expr {$ninth - $first}] [expr {8 * 32 / 10.05e9}] 0.05e-12
} -result 1

test release-4 {a run without the model loaded fails} -body {
    release_run 0.6 0
} -returnCodes error -match glob -result {ngspice failed in *Error on line*}

# Running ngspice: a stand-in ngspice on PATH does what the first line of its deck says

set fake [file join $base "pll_fake.[pid]"]
file mkdir [file join $fake bin]
pll::write_file [file join $fake bin ngspice] {#!/bin/sh
# stand-in for ngspice in the tests: the deck's first line names what it does
mode=$(head -n 1 "$2" | cut -c3-)
runs=$(cat runs 2>/dev/null || echo 0)
echo $((runs + 1)) > runs
echo "Circuit: stand-in"
case $mode in
    clean) echo "ngspice-45 done" ;;
    timestep) echo "doAnalyses: TRAN:  Timestep too small; time = 1.6e-07"; echo "run simulation(s) aborted" ;;
    error) echo "Error: no such vector v(tank)" ;;
    crash-once) [ "$runs" = 0 ] && kill -SEGV $$; echo "ngspice-45 done" ;;
    abort-once) [ "$runs" = 0 ] && kill -ABRT $$; echo "ngspice-45 done" ;;
    crash) kill -SEGV $$ ;;
    exit) echo "last words"; exit 1 ;;
esac
}
file attributes [file join $fake bin ngspice] -permissions 0755
set ::env(PATH) "[file join $fake bin]:$::env(PATH)"

proc fake_run {mode} {
    set path [file join $::fake run_$mode]
    file delete -force $path
    file mkdir $path
    pll::write_file [file join $path input.sp] "* $mode\n.end\n"
    list [catch {pll::ngspice $path [file join $path input.sp]} result] $result \
        [string trim [pll::read_file [file join $path runs]]]
}

test run-1 {a clean run returns its log after one run} -body {
    lassign [fake_run clean] failed log runs
    list $failed [string match "*ngspice-45 done*" $log] $runs
} -result {0 1 1}

test run-2 {a timestep too small fails with its line} -body {
    lassign [fake_run timestep] failed message runs
    list $failed [string match "*Timestep too small; time = 1.6e-07*" $message] $runs
} -result {1 1 1}

test run-3 {an error line fails even with exit status 0} -body {
    lassign [fake_run error] failed message
    list $failed [string match "*Error: no such vector v(tank)*" $message]
} -result {1 1}

test run-4 {a segmentation fault runs the deck once more} -body {
    lassign [fake_run crash-once] failed log runs
    list $failed [string match "*ngspice-45 done*" $log] $runs
} -result {0 1 2}

test run-5 {an abort signal runs the deck once more} -body {
    lassign [fake_run abort-once] failed log runs
    list $failed $runs
} -result {0 2}

test run-6 {a second crash fails, after two runs} -body {
    lassign [fake_run crash] failed message runs
    list $failed [string match "*child killed*" $message] $runs
} -result {1 1 2}

test run-7 {a non-zero exit without an error line fails with the log's last line} -body {
    lassign [fake_run exit] failed message runs
    list $failed [string match "*its log ends with: last words" $message] $runs
} -result {1 1 1}

file delete -force $fake

cleanupTests
