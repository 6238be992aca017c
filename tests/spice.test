# Tests of the operating-point retries of bench/lib/spice.tcl, with a stand-in for ngspice

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. bench lib]
package require spice

# A stand-in ngspice on PATH: it finds its operating point only under the options in the
# file converges, and fails in other ways when told to
set stand [makeDirectory stand_in]
set script [file join $stand ngspice]
set handle [open $script w]
puts $handle {#!/bin/sh
if [ -f slow ]; then sleep 3; fi
if [ -f fails ]; then echo "Error: unknown subckt: xbad"; exit 1; fi
if [ -f slow ]; then sleep 3; echo "Total analysis time (seconds) = 3"; exit 0; fi
if grep -q -F -x -f converges options.spice; then
  echo "Total analysis time (seconds) = 1.5"
  exit 0
fi
echo "Error: Transient op failed, timestep too small"
exit 1
}
close $handle
file attributes $script -permissions 0755
set ::env(PATH) "$stand:$::env(PATH)"

proc run_folder {name converges {fails 0}} {
    set path [makeDirectory $name]
    spice::write_file [file join $path deck.sp] "* stand-in deck\n"
    spice::write_file [file join $path converges] "$converges\n"
    if {$fails} {
        spice::write_file [file join $path fails] "\n"
    }
    return $path
}

set settings {gmin=1e-10 gmin=1e-11 gmin=1e-12}

test options-1 {the first set that converges is kept and named} -body {
    set path [run_folder op_second ".options gmin=1e-11"]
    set log [spice::ngspice_finish_options [spice::ngspice_start_options $path [file join $path deck.sp] $settings]]
    list [string match "*analysis time*" $log] [spice::options_used $path] \
        [file exists [file join $path ngspice.op0.log]] [file exists [file join $path ngspice.op1.log]]
} -result {1 gmin=1e-11 1 0}

test options-2 {a run that converges at once is not repeated} -body {
    set path [run_folder op_first ".options gmin=1e-10"]
    spice::ngspice_finish_options [spice::ngspice_start_options $path [file join $path deck.sp] $settings]
    list [spice::options_used $path] [file exists [file join $path ngspice.op0.log]]
} -result {gmin=1e-10 0}

test options-3 {no set that converges fails} -body {
    set path [run_folder op_none ".options gmin=1e-3"]
    spice::ngspice_finish_options [spice::ngspice_start_options $path [file join $path deck.sp] $settings]
} -returnCodes error -match glob -result {*op failed*no operating point with any of the 3 option sets*}

test options-4 {another error is not retried} -body {
    set path [run_folder op_other ".options gmin=1e-11" 1]
    catch {spice::ngspice_finish_options [spice::ngspice_start_options $path [file join $path deck.sp] $settings]} message
    list [string match "*unknown subckt*" $message] [file exists [file join $path ngspice.op0.log]]
} -result {1 0}

test options-5 {an empty set leaves the deck's own options} -body {
    set path [run_folder op_empty "* solver options of the deck"]
    spice::ngspice_finish_options [spice::ngspice_start_options $path [file join $path deck.sp] [list "" gmin=1e-11]]
    list [spice::options_used $path] [string trim [spice::read_file [file join $path options.spice]]]
} -result {{} {* solver options of the deck}}

test progress-1 {a run of three seconds prints a line every second until it ends} -setup {
    set every $spice::progress_every
    set spice::progress_every 1
} -body {
    set path [run_folder slow_run ""]
    spice::write_file [file join $path slow] "\n"
    set started [clock milliseconds]
    set log [spice::ngspice [file join $path] [file join $path deck.sp]]
    list [expr {[clock milliseconds] - $started >= 2500}] [string trim $log]
} -cleanup {
    set spice::progress_every $every
} -output "run slow_run: still going after 0 min\n*run slow_run: still going after 0 min\n*" -match glob -result {1 {Total analysis time (seconds) = 3}}

test options-6 {a folder without a finished run has no options} -body {
    spice::options_used [file join [temporaryDirectory] nowhere]
} -returnCodes error -match glob -result {no run in * has ended with an operating point}

test progress-1 {a run that goes on prints its progress and is waited for} -setup {
    set path [run_folder slow_run ".options gmin=1e-10"]
    spice::write_file [file join $path slow] "\n"
    spice::write_file [file join $path options.spice] ".options gmin=1e-10\n"
    set spice::progress_every 1
} -body {
    set started [clock milliseconds]
    spice::ngspice_finish [spice::ngspice_start $path [file join $path deck.sp]]
    expr {[clock milliseconds] - $started >= 2500}
} -cleanup {
    set spice::progress_every 60
} -output {*run slow_run: still going after 0 min*run slow_run: still going after 0 min*} -match glob -result 1

cleanupTests
