# Tests of the model bench's run counts, fit run files and noise deck notes

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench pll.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "model_test.[pid]"]
file mkdir $scratch
set pll::vdd 1.2

proc with_jobs {value script} {
    set saved [expr {[info exists ::env(PLL_JOBS)] ? $::env(PLL_JOBS) : "unset"}]
    if {$value eq "unset"} {
        unset -nocomplain ::env(PLL_JOBS)
    } else {
        set ::env(PLL_JOBS) $value
    }
    set code [catch {uplevel 1 $script} result]
    if {$saved eq "unset"} {
        unset -nocomplain ::env(PLL_JOBS)
    } else {
        set ::env(PLL_JOBS) $saved
    }
    return -code $code $result
}

# Runs at a time
test jobs-1 {one run at a time unless PLL_JOBS is set} {
    list [with_jobs unset {pll::job_count}] [with_jobs "" {pll::job_count}] [with_jobs 3 {pll::job_count}]
} {1 1 3}

test jobs-2 {a count of zero or a word fails} -body {
    list [catch {with_jobs 0 {pll::job_count}} zero] $zero [catch {with_jobs two {pll::job_count}} word] $word
} -result {1 {pll.tcl: PLL_JOBS must be a count of runs, got "0"} 1 {pll.tcl: PLL_JOBS must be a count of runs, got "two"}}

# Oscillator fit run files
proc fit_files {cycles} {
    set path [file join $::scratch fit_$cycles]
    file mkdir $path
    pll::osc_sources $path 55 34 -0.05 $cycles
    list [spice::read_file [file join $path codes.spice]] [spice::read_file [file join $path count.spice]]
}

test fit-1 {twenty cycles end at the 21st rising crossing, in a 4.0 ns run} {
    lassign [fit_files 20] codes count
    list [regexp -line {^\.tran 1p 4e-09 0 2e-12$} $codes] [regexp -line {^\.param tune=-0.05$} $codes] \
        [regexp -line {^\.meas tran tb when v\(tank\)=0 rise=21 td=1.5n$} $count] \
        [regexp -line {^\.meas tran fosc param='20/\(tb-ta\)'$} $count]
} {1 1 1 1}

test fit-2 {ten cycles end at the 11th crossing, in a run of 2.81 ns} {
    lassign [fit_files 10] codes count
    list [regexp -line {^\.tran 1p 2.81e-09 0 2e-12$} $codes] \
        [regexp -line {rise=11 td=1.5n$} $count] [regexp -line {param='10/\(tb-ta\)'$} $count]
} {1 1 1}

test fit-3 {coarse 55 and fine 34 held at the logic's levels} {
    lassign [fit_files 20] codes
    list [regexp -all -line {^vc\d+ c\d+ 0 1.2$} $codes] [regexp -line {^vc0 c0 0 1.2$} $codes] \
        [regexp -line {^vc1 c1 0 1.2$} $codes] [regexp -line {^vc2 c2 0 1.2$} $codes] \
        [regexp -line {^vc4 c4 0 1.2$} $codes] [regexp -line {^vc5 c5 0 1.2$} $codes] \
        [regexp -all -line {^vf\d+ f\d+ 0 1.2$} $codes] [regexp -line {^vf33 f33 0 1.2$} $codes] \
        [regexp -line {^vf34 f34 0 0$} $codes]
} {5 1 1 1 1 1 34 1 1}

# Model runs from edges made here: every reference edge on its grid with tones, and the
# feedback edges as the same edges moved by each tone's gain and by noise of a known rms.
# The error at the sampler is then that noise and what the gains leave of each tone.
proc model_result {tones gains {noise 0.02e-12} {seed 5} {set low}} {
    set period [expr {1.0 / $pll::fref}]
    set count [expr {$pll::settle_cycles + $pll::span_cycles + 4}]
    set zeros [lrepeat $count 0.0]
    set edges [loopmodel::edges 1e-9 $period $count $tones $zeros]
    set moved [lmap tone $tones gain $gains {list [lindex $tone 0] [expr {[lindex $tone 1] * 10 ** ($gain / 20.0)}]}]
    set fb [loopmodel::edges 1e-9 $period $count $moved [loopmodel::gaussian $seed $count $noise]]
    set fb [lrange $fb $pll::settle_cycles [expr {$pll::settle_cycles + $pll::span_cycles - 1}]]
    return [dict create edges $edges digest $fb tones $tones span $pll::span_cycles case [dict create seed $seed set $set]]
}

set modelParameters {ipup 8.93e-4 ipdn 8.95e-4 r 2009 cr 1.476e-12 kvp 444e6 kfine -1.2425e6 tpfd 2.0e-10}
set span [expr {$pll::span_cycles / $pll::fref}]
set lowTones [list [list [expr {5 / $span}] 1e-12] [list [expr {10 / $span}] 1e-12]]
set highTones [list [list [expr {34 / $span}] 1e-12] [list [expr {42 / $span}] 1e-12]]

test figures-1 {the whole error holds what the loop leaves of the tones at the sampler (0.079 ps with 0.02 ps of noise), and the linear loop is the worse when the bench reads no peaking} -body {
    set results [list [model_result $lowTones {0 -1}] [model_result $highTones {-2 -4} 0.02e-12 6 high]]
    set figures [pll::model_figures $modelParameters $results 0.3e-12]
    set linear [loopmodel::linear_figures [pll::linear_loop $modelParameters] [dict get $figures whole]]
    list [format %.3f [expr {[dict get $figures whole] * 1e12}]] \
        [format %.2f [dict get $figures bench_peaking]] \
        [expr {[dict get $figures linear_peaking] == [dict get $linear peaking]}] \
        [expr {[dict get $figures peaking] == [dict get $linear peaking]}] \
        [format %.2f [expr {[dict get $figures bandwidth] / 1e6}]]
} -result {0.079 0.00 1 1 4.72}

test figures-2 {the bench is the worse when its tones rise above the linear loop} -body {
    set results [list [model_result $lowTones {1.5 0.5}] [model_result $highTones {-2 -4} 0.02e-12 6 high]]
    set figures [pll::model_figures $modelParameters $results 0.3e-12]
    list [format %.2f [dict get $figures bench_peaking]] [format %.2f [dict get $figures peaking]] \
        [expr {[dict get $figures linear_peaking] < 1.5}]
} -result {1.50 1.50 1}

test figures-3 {runs of one set add up before the gain is read} -body {
    set results [list [model_result $lowTones {1.0 0} 0.02e-12 5 low] [model_result $lowTones {0.0 0} 0.02e-12 7 low] \
                      [model_result $highTones {-2 -4} 0.02e-12 6 high]]
    format %.2f [dict get [pll::model_figures $modelParameters $results 0.3e-12] bench_peaking]
} -result 0.51

test figures-4 {the whole error comes from the peak's runs alone (0.6 ps of noise there, 0.3 ps of tones in the others), in either order of the runs} -body {
    set low [model_result $lowTones {0 0} 0.6e-12 5 low]
    set high [model_result $highTones {-2 -4} 0.02e-12 6 high]
    lmap results [list [list $low $high] [list $high $low]] {
        format %.3f [expr {[dict get [pll::model_figures $modelParameters $results 0.3e-12] whole] * 1e12}]
    }
} -result {0.611 0.611}

test figures-5 {runs without the peak's set fail} -body {
    pll::model_figures $modelParameters [list [model_result $highTones {-2 -4} 0.02e-12 6 high]] 0.3e-12
} -returnCodes error -result {pll.tcl: no run of the low tone set, whose error sets the linear loop's gain}

test figures-6 {a run whose feedback edges are garbled fails} -body {
    set result [model_result $lowTones {0 0}]
    dict set result digest [lreplace [dict get $result digest] 3 3 x]
    pll::model_figures $modelParameters [list $result] 0.3e-12
} -returnCodes error -match glob -result {deviations: edges element 3 is not a number*}

# Sampler history
proc with_env {name value script} {
    set saved [expr {[info exists ::env($name)] ? $::env($name) : "unset"}]
    if {$value eq "unset"} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    set code [catch {uplevel 1 $script} result]
    if {$saved eq "unset"} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $saved
    }
    return -code $code $result
}

test history-1 {the corner's history, or PLL_HISTORY in ps in its place} -body {
    with_env SIGNOFF_CORNER typ {
        list [pll::history_before] [with_env PLL_HISTORY -1.5 {pll::history_before}]
    }
} -result {2.93e-12 -1.5e-12}

test history-2 {a corner without a history, or a garbled one, fails} -body {
    with_env PLL_HISTORY unset {
        list [catch {with_env SIGNOFF_CORNER nowhere {pll::history_before}} none] $none \
            [catch {with_env PLL_HISTORY 2.5ps {pll::history_before}} garbled] $garbled
    }
} -result {1 {pll.tcl: no sampler history is known at corner "nowhere"; set PLL_HISTORY in ps} 1 {pll.tcl: PLL_HISTORY must be a history in ps, got "2.5ps"}}

# A triangle-like line of 1 ps at 0.625 MHz and an alternation of 0.2 ps on the output, with the
# reference on its grid
proc history_result {line alternation} {
    set period [expr {1.0 / $pll::fref}]
    set count [expr {$pll::settle_cycles + $pll::span_cycles + 4}]
    set edges [loopmodel::edges 1e-9 $period $count {} [lrepeat $count 0.0]]
    set fb {}
    for {set k 0} {$k < $pll::span_cycles} {incr k} {
        set t [expr {$k * $period}]
        lappend fb [expr {[lindex $edges $pll::settle_cycles+$k] + 0.5e-12
            + $line * sin(2 * acos(-1) * 0.625e6 * ($t + $pll::settle_cycles * $period))
            + ($k % 2 ? -$alternation : $alternation)}]
    }
    return [dict create edges $edges digest $fb span $pll::span_cycles]
}

test history-3 {the line, its sidebands at 10 GHz and the alternation at half the rate} -body {
    set figures [pll::history_figures [history_result 1e-12 0.2e-12] 10e9]
    lassign [dict get $figures output_line] frequency amplitude
    list [format %.3f [expr {$frequency / 1e6}]] [format %.3f [expr {$amplitude * 1e12}]] \
        [pll::dbc $amplitude 10e9] [format %.3f [expr {[dict get $figures half] * 1e12}]] \
        [format %.3f [expr {[dict get $figures quarter] * 1e12}]] \
        [format %.3f [expr {[dict get $figures error_mean] * 1e12}]] \
        [format %.3f [expr {[dict get $figures output_rms] * 1e12}]]
} -result {0.625 1.000 -30.1 0.200 0.000 0.500 0.735}

test history-4 {a larger alternation than line is read as such, and the line keeps its own size} -body {
    set figures [pll::history_figures [history_result 0.2e-12 1e-12] 10e9]
    lassign [dict get $figures output_line] frequency amplitude
    list [format %.3f [expr {$amplitude * 1e12}]] [format %.3f [expr {[dict get $figures half] * 1e12}]]
} -result {0.200 1.000}

# The decks' sampler alone. Its section of bench/model/loop.sp runs on reference and feedback
# edges made here, with skew and history given after the defaults as the bench gives them.
proc sampler_section {deck} {
    set text [spice::read_file $deck]
    set start [string first "* sampler\n" $text]
    set end [string first "* phase window\n" $text]
    if {$start < 0 || $end < $start} {
        error "no sampler section in $deck"
    }
    return [string range $text $start [expr {$end - 1}]]
}

# bb as the logic reads it, half a period after each reference edge, for feedback lags in ps
proc sampler_bits {lags skew history} {
    set period 3.2e-9
    set path [file join $::scratch sampler_[incr ::samplerRuns]]
    file mkdir $path
    set ref {}
    set fb {}
    foreach lag $lags {
        set edge [expr {2e-9 + [llength $ref] * $period}]
        lappend ref $edge
        lappend fb [expr {$edge + $lag * 1e-12}]
    }
    set stop [expr {[lindex $ref end] + $period}]
    set deck "sampler with history\n.param skew=0 history=0 tbb=100p\n.param skew=$skew history=$history\n"
    append deck "vref clk_ref 0 pwl([join [loopmodel::pwl $ref 1.2 30e-12 1.6e-9]])\n"
    append deck "vfb clk_fb 0 pwl([join [loopmodel::pwl $fb 1.2 30e-12 1.6e-9]])\n"
    append deck "aclocks \[clk_ref clk_fb\] \[dref dfb\] slicer\n"
    append deck ".model slicer adc_bridge(in_low=0.599999 in_high=0.599999 rise_delay=1p fall_delay=1p)\n"
    append deck [sampler_section [file join $::root bench model loop.sp]]
    append deck "adrive \[dbb\] \[bb\] driver\n.model driver dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)\n"
    append deck ".tran 1p $stop 0 10p\n.control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata waves.txt v(bb)\nquit\n.endc\n.end\n"
    spice::write_file [file join $path deck.sp] $deck
    spice::ngspice $path [file join $path deck.sp]
    set waves [measure::read_waves [file join $path waves.txt]]
    set bits {}
    foreach edge $ref {
        set index [lsearch -sorted -real -bisect [dict get $waves time] [expr {$edge + 1.6e-9}]]
        lappend bits [expr {[lindex [dict get $waves v(bb)] $index] > 0.6}]
    }
    return $bits
}

set root [file normalize [file join [file dirname [info script]] ..]]
set samplerRuns 0
set lags {-5 1 1 2 -1 -1 -2 1}

test sampler-1 {without history the sampler reads early exactly where the feedback leads} -body {
    sampler_bits $lags 0 0
} -result {1 0 0 0 1 1 1 0}

test sampler-2 {a history of 2.5 ps holds the last decision within 1.25 ps either way} -body {
    sampler_bits $lags 0 2.5p
} -result {1 1 1 0 0 0 1 1}

test sampler-3 {a negative history flips the last decision within 1.25 ps} -body {
    sampler_bits {-5 -1 1 1} 0 -2.5p
} -result {1 0 1 0}

test sampler-4 {skew moves the decision point to the feedback's lag} -body {
    list [sampler_bits {2 4 2 4} 3p 0] [sampler_bits {-2 -4 -2 -4} -3p 0]
} -result {{1 0 1 0} {0 1 0 1}}

test sampler-5 {both decks carry the same sampler} -body {
    expr {[sampler_section [file join $root bench model loop.sp]] eq [sampler_section [file join $root model loop.sp]]}
} -result 1

# Analysis time of a noise deck
test note-1 {a log with its analysis time} {
    noise::time_note "Circuit: x\nTotal analysis time (seconds) = 12.5\nngspice-45 done\n"
} {took 12.5 s of analysis}

test note-2 {a log without one says so} {
    noise::time_note "Circuit: x\nngspice-45 done\n"
} {ended without an analysis time}

test note-3 {the chain's two runs add up, in both orders} {
    list [noise::time_note "Total analysis time (seconds) = 30.25\nTotal analysis time (seconds) = 2.5\n"] \
        [noise::analysis_seconds "Total analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 30.25\n"]
} {{took 32.75 s of analysis in 2 runs} 32.75}

test note-4 {a garbled time line counts as none} {
    list [noise::time_note "Total analysis time (seconds) = \n"] [noise::analysis_seconds "Total analysis time (seconds) = \n"]
} {{ended without an analysis time} 0.0}

file delete -force $scratch
cleanupTests
