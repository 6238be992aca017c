#!/usr/bin/env tclsh
# Trying bench of the noise budget at one corner: the loop bench's fits, then the budget

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
source [file join [file dirname [file normalize [info script]]] pll.tcl]
package require noise

# One ngspice at a time: the fits' runs wait for each other here.
proc pll::ngspice_start {path deck} {
    set copy [file join $path deck.sp]
    if {[file normalize [spice::need $deck]] ne [file normalize $copy]} {
        file copy -force $deck $copy
    }
    catch {exec sh -c "cd [list $path] && exec ngspice -b deck.sp < /dev/null > ngspice.log 2>&1"}
    return [list [open "|true" r] $path]
}

if {[catch {
    pll::start
    lassign [pll::fits] osc pump
    set start [clock milliseconds]
    set result [noise::budget $osc $pump]
    puts [dict get $result report]
    dict for {source share} [dict get $result shares] {
        puts "share of $source: $share ps"
    }
    puts "noise: [format %.1f [dict get $result analysis_seconds]] s of ngspice analysis, [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s wall for the budget"
    spice::print jitter_ps [dict get $result jitter_ps]
    spice::print sampler_jitter_ps [dict get $result sampler_jitter_ps]
} message]} {
    puts $::errorInfo
    flush stdout
    puts stderr $message
    exit 1
}
