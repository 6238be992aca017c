# pll_ctrl testbenches in Icarus

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Build folder
# The compiled bench goes outside the repository, so a run leaves the clone clean.
proc make_build_folder {} {
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set folder [file join $base "pll_ctrl_rtl.[pid].[clock clicks]"]
    file mkdir $folder
    return $folder
}

proc require_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "$name not found on PATH"
    }
}

# Run a command and return its merged output, failing on a non-zero exit
proc run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "[lindex $args 0] failed: $output"
    }
    return $output
}

set build [make_build_folder]
set sources [lsort [glob -directory [file join $root rtl] *.sv]]
set models [file join $root bench logic]

# Compile a testbench with pll_ctrl and the behavioural oscillator, run it, and return its output
proc run_bench {name} {
    global root build sources models
    require_tool iverilog
    require_tool vvp
    set bench [file join $build $name.vvp]
    run iverilog -g2012 -I $models -o $bench [file join $root tests rtl $name.sv] \
        [file join $models osc_model.sv] {*}$sources
    return [run vvp -n $bench]
}

# Failures of a testbench log, or an error when its summary is missing or short.
# A bench cut short or garbled would print too few checks, so we ask for the full count.
proc bench_verdict {log minimum} {
    set failures [lsearch -all -inline -regexp [split $log \n] {FAIL}]
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    if {![regexp -line {^PASS: ([0-9]+) checks$} $log -> count]} {
        error "no PASS summary in the testbench output"
    }
    if {$count < $minimum} {
        error "only $count checks passed, $minimum expected"
    }
    return ok
}

test rtl-1.0 {registers, capture, integral path and manual mode} -body {
    bench_verdict [run_bench pll_ctrl_tb] 87
} -result ok

test rtl-2.0 {sequencer, re-centring, rescue, lock, loss of lock and the phase window} -body {
    bench_verdict [run_bench pll_sequence_tb] 103
} -result ok

file delete -force $build
cleanupTests
