# Tests of the sampler bench's probes, brackets and decision points after each sign

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench pll.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set pll::vdd 1.2
set period [expr {1.0 / $pll::fref}]

proc ps {values} {
    lmap value $values {format %.2f [expr {$value * 1e12}]}
}

# Clock from 0 to vdd at each edge, 30 ps linear edges, high for half a period
proc clock_wave {times edges} {
    set ramp 30e-12
    set half [expr {$::period / 2}]
    set values {}
    set next 0
    foreach t $times {
        while {$next < [llength $edges] && [lindex $edges $next] - $ramp / 2 <= $t} {
            incr next
        }
        set x [expr {$next ? $t - [lindex $edges $next-1] : -1.0}]
        if {$x < -$ramp / 2 || $x > $half + $ramp / 2} {
            lappend values 0.0
        } elseif {$x < $ramp / 2} {
            lappend values [expr {$::pll::vdd * ($x + $ramp / 2) / $ramp}]
        } elseif {$x < $half - $ramp / 2} {
            lappend values $::pll::vdd
        } else {
            lappend values [expr {$::pll::vdd * ($half + $ramp / 2 - $x) / $ramp}]
        }
    }
    return $values
}

# A probe run of a sampler whose decision point is one after a 1 and zero after a 0: the
# feedback edges stay periodic and bb takes each decision 100 ps after its reference edge.
proc probe_waves {probes one zero} {
    set ref [pll::probe_edges 0 1 $probes]
    set fb [pll::periodic 2e-9 [llength $ref]]
    set times {}
    for {set t 0.0} {$t < [lindex $ref end] + $::period} {set t [expr {$t + 5e-12}]} {
        lappend times $t
    }
    set bits {}
    set previous 1
    foreach edge $ref feedback $fb {
        set bit [expr {$feedback - $edge < ($previous ? $one : $zero)}]
        lappend bits $bit
        set previous $bit
    }
    set bb {}
    set index -1
    foreach t $times {
        while {$index + 1 < [llength $ref] && [lindex $ref $index+1] + 100e-12 <= $t} {
            incr index
        }
        lappend bb [expr {$index >= 0 && [lindex $bits $index] ? $::pll::vdd : 0.0}]
    }
    return [dict create time $times v(clk_ref) [clock_wave $times $ref] v(clk_fb) [clock_wave $times $fb] v(bb) $bb]
}

proc decisions_of {probes one zero} {
    set readings [pll::probe_readings [pll::sampler_samples [probe_waves $probes $one $zero] 1] $probes]
    set decisions [pll::history_decisions $readings]
    list [ps [dict get $decisions 1 offset]] [ps [dict get $decisions 0 offset]]
}

# Probe edges

test probe-edges-1 {setting edges 40 ps either way, probes moved against their skew} -body {
    lmap edge [pll::probe_edges 0.1e-9 1 {{1 2e-12} {0 -3e-12}}] {format %.3f [expr {$edge * 1e9}]}
} -result {2.100 5.340 8.498 11.660 14.903}

test probe-edges-2 {a history other than 0 or 1 fails} -body {
    pll::probe_edges 0 1 {{2 1e-12}}
} -returnCodes error -result {pll.tcl: a probe's history must be 0 or 1, not "2"}

# Readings

test readings-1 {each probe reading after its setting edge} -body {
    pll::probe_readings {{-40e-12 1} {-3e-12 1} {40e-12 0} {-3e-12 0}} {{1 -3e-12} {0 -3e-12}}
} -result {{1 -3e-12 -3e-12 1} {0 -3e-12 -3e-12 0}}

test readings-2 {a setting edge that read the other bit fails} -body {
    pll::probe_readings {{-40e-12 1} {-3e-12 1} {40e-12 1} {-3e-12 0}} {{1 -3e-12} {0 -3e-12}}
} -returnCodes error -result {pll.tcl: the setting edge at 40.0 ps of PFD error read 1, so the probe after it does not follow a 0}

test readings-3 {a setting edge of the wrong sign fails} -body {
    pll::probe_readings {{40e-12 1} {-3e-12 1}} {{1 -3e-12}}
} -returnCodes error -match glob -result {*setting edge at 40.0 ps*does not follow a 1}

test readings-4 {a missing reading fails} -body {
    pll::probe_readings {{-40e-12 1} {-3e-12 1} {40e-12 0}} {{1 -3e-12} {0 -3e-12}}
} -returnCodes error -result {pll.tcl: the probe run gave 3 readings for 4 setting and probe edges}

# Brackets and the next round

set readings {{1 -6e-12 -6.1e-12 1} {0 -6e-12 -5.9e-12 1} {1 0 0.2e-12 0} {0 0 -0.1e-12 0}
    {1 -3e-12 -2.8e-12 1} {0 -3e-12 -3.1e-12 0} {1 6e-12 6.1e-12 0}}

test bracket-1 {probes at the latest early and earliest late skew of each history} -body {
    list [pll::history_bracket $readings 1] [pll::history_bracket $readings 0]
} -result {{{1 -3e-12 -2.8e-12 1} {1 0 0.2e-12 0}} {{0 -6e-12 -5.9e-12 1} {0 -3e-12 -3.1e-12 0}}}

test bracket-2 {the same brackets in either order of the readings} -body {
    set reversed [lreverse $readings]
    list [pll::history_bracket $reversed 1] [pll::history_bracket $reversed 0]
} -result {{{1 -3e-12 -2.8e-12 1} {1 0 0.2e-12 0}} {{0 -6e-12 -5.9e-12 1} {0 -3e-12 -3.1e-12 0}}}

test bracket-3 {one side missing leaves it empty} -body {
    pll::history_bracket {{1 0 1e-12 1} {1 2e-12 2.1e-12 1}} 1
} -result {{1 2e-12 2.1e-12 1} {}}

test bracket-4 {overlapping readings fail} -body {
    pll::history_bracket {{0 -1e-12 -1e-12 0} {0 1e-12 1e-12 1}} 0
} -returnCodes error -result {pll.tcl: after a 0 the sampler's decisions overlap from -1.00 to 1.00 ps of skew}

test bracket-5 {a history without probes fails} -body {
    pll::history_bracket {{1 0 1e-12 1}} 0
} -returnCodes error -result {pll.tcl: no probe followed a 0}

test next-1 {probes spread over the bracket at the source} -body {
    ps [pll::next_skews [pll::history_bracket $readings 1] 2]
} -result {-2.00 -1.00}

test next-2 {probes step out below a bracket that has no early reading} -body {
    ps [pll::next_skews {{} {0 -6e-12 -6.2e-12 0}} 2]
} -result {-12.00 -18.00}

test next-3 {probes step out above a bracket that has no late reading} -body {
    ps [pll::next_skews {{1 6e-12 6.1e-12 1} {}} 1]
} -result 12.00

test next-4 {an open bracket steps out by the step given} -body {
    ps [pll::next_skews {{} {0 -1.2e-12 -1.3e-12 0}} 1 0.78e-12]
} -result -1.98

test first-1 {three skews about the converter mismatch, each after a 1 and after a 0} -body {
    lmap probe [pll::first_probes -1.93e-12] {
        list [lindex $probe 0] [ps [lindex $probe 1]]
    }
} -result {{1 -2.07} {0 -2.07} {1 -1.29} {0 -1.29} {1 -0.51} {0 -0.51}}

test first-2 {the guess follows the sign of the mismatch} -body {
    ps [lmap probe [pll::first_probes 0.5e-12] {lindex $probe 1}]
} -result {0.36 0.36 1.14 1.14 1.92 1.92}

test first-3 {a garbled mismatch fails} -body {
    pll::first_probes nan
} -returnCodes error -match glob -result {first_probes: mismatch*}

test text-1 {a bracket's text names its skews at the source} -body {
    list [pll::bracket_text [pll::history_bracket $readings 0]] [pll::bracket_text {{} {0 -6e-12 -6.2e-12 0}}]
} -result {{between -6.00 and -3.00 ps} {below -6.00 ps}}

# Decision points after each sign

test decisions-1 {known decision points after a 1 and after a 0} -body {
    decisions_of {{1 -5e-12} {0 -7e-12} {1 -3e-12} {0 -5.5e-12}} -3.75e-12 -6.25e-12
} -result {-4.00 -6.25}

test decisions-2 {the same decision points in the other order of the probes} -body {
    decisions_of {{0 -5.5e-12} {1 -3e-12} {0 -7e-12} {1 -5e-12}} -3.75e-12 -6.25e-12
} -result {-4.00 -6.25}

test decisions-3 {the history's sign follows the sampler's} -body {
    decisions_of {{1 -7e-12} {0 -5e-12} {1 -5.5e-12} {0 -3e-12}} -6.25e-12 -3.75e-12
} -result {-6.25 -4.00}

test decisions-4 {PFD errors that jump with the decision: midway between the bracketing probes} -body {
    set readings {{1 2.25e-12 3.10e-12 1} {1 2.37e-12 3.35e-12 0} {0 0 1.01e-12 1} {0 0.1e-12 1.02e-12 0}
        {1 2e-12 2.9e-12 1} {0 1e-12 1.9e-12 0}}
    set decisions [pll::history_decisions $readings]
    lmap history {1 0} {
        set decision [dict get $decisions $history]
        ps [list [dict get $decision offset] [dict get $decision resolution] [dict get $decision gap]]
    }
} -result {{3.23 0.12 0.25} {1.02 0.10 0.01}}

test decisions-5 {no probe after a 0 fails} -body {
    decisions_of {{1 -5e-12} {1 -3e-12}} -3.75e-12 -6.25e-12
} -returnCodes error -result {pll.tcl: no probe followed a 0}

test decisions-6 {a history that never crosses its decision point fails} -body {
    decisions_of {{1 -5e-12} {0 -7e-12} {1 -3e-12} {0 -8e-12}} -3.75e-12 -6.25e-12
} -returnCodes error -result {pll.tcl: the sampler read 1 at every skew of the sweep after a 0}

test decisions-7 {a missing bb column fails} -body {
    set probes {{1 -5e-12} {0 -7e-12}}
    set waves [probe_waves $probes -3.75e-12 -6.25e-12]
    dict unset waves v(bb)
    pll::sampler_samples $waves 1
} -returnCodes error -result {pll.tcl: the waveform file has no column v(bb)}

test decisions-8 {a garbled waveform file fails} -body {
    set folder [file join [tcltest::temporaryDirectory] sampler_garbled]
    file mkdir $folder
    file copy -force [file join $cases sampler_waves_garbled.txt] [file join $folder waves.txt]
    pll::waves_of $folder
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {read_waves:*}

cleanupTests
