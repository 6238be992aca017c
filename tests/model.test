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

# Analysis time of a noise deck
test note-1 {a log with its analysis time} {
    noise::time_note "Circuit: x\nTotal analysis time (seconds) = 12.5\nngspice-45 done\n"
} {took 12.5 s of analysis}

test note-2 {a log without one says so} {
    noise::time_note "Circuit: x\nngspice-45 done\n"
} {ended without an analysis time}

file delete -force $scratch
cleanupTests
