#!/usr/bin/env tclsh
# truquad-clock spur bench: reference spur from the ripple on vctrl and the oscillator's gain

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require measure
package require spice
package require spur

namespace eval bench {
    variable decks [file join [file dirname [file normalize [info script]]] spur]
    variable fref 312.5e6
    variable vdd
    variable vcc

    # sampler skews: how late the feedback edge reaches the PFD, from the PFD's zero
    variable skews {-10e-12 10e-12}

    # reference cycles before the Fourier window, and in it
    variable settle 6
    variable window 2

    # maximum steps: the pump runs, and the oscillator, whose frequency is measured
    # At 10 ps the -10 ps end of the sweep stopped on a time step too small, and its rerun at 5 ps
    # reached the PFD 1.4 ps from where the short runs at 10 ps had put it, so every pump run
    # takes 5 ps.
    variable tmax 5e-12
    variable tmax_osc 2e-12

    # oscillator at a mid code, vctrl either side of vcm
    variable coarse 64
    variable tunes {-0.05 0.05}

    # vctrl held from vcm for the pump currents
    variable holds {-0.1 0.1}

    # first reference edge, a first guess of how far the feedback source must lag it, and the
    # short runs that may be spent to put each skew within tolerance at the PFD
    variable first 2e-9
    variable guess 13e-12
    variable tries 6
    variable tolerance 0.3e-12

    # ngspice runs at a time, and the pool's state
    variable jobs 4
    variable waiting {}
    variable running {}
    variable logs {}
    variable nodesets ""
    variable stopped 0.0
}

# Runs

# A pool of runs, at most jobs at a time. Runs finish in the order they were added, so a run
# that waits on another's result is added only once that result is in.
proc bench::add {runs} {
    variable waiting
    lappend waiting {*}$runs
    fill
}

proc bench::fill {} {
    variable jobs
    variable waiting
    variable running
    while {[llength $waiting] && [llength $running] < $jobs} {
        lappend running [spice::ngspice_start {*}[lindex $waiting 0]]
        set waiting [lrange $waiting 1 end]
    }
}

proc bench::finish {path} {
    variable running
    variable logs
    while {![dict exists $logs $path]} {
        if {[llength $running] == 0} {
            error "spur.tcl: no run in $path was started"
        }
        set job [lindex $running 0]
        set running [lrange $running 1 end]
        dict set logs [lindex $job 1] [finish_job $job]
        fill
    }
    return [dict get $logs $path]
}

# A pump run that stops on a timestep too small is made once more at half the step, and says so.
proc bench::finish_job {job} {
    variable tmax
    variable stopped
    if {![catch {spice::ngspice_finish $job} log]} {
        return $log
    }
    set path [lindex $job 1]
    set edges [lindex [glob -nocomplain -directory $path edges.spice hold.spice] 0]
    if {![string match -nocase "*timestep too small*" $log] || $edges eq ""} {
        error $log
    }
    set text [spice::read_file $edges]
    set shorter [string map [list " 0 $tmax\n" " 0 [expr {$tmax / 2}]\n"] $text]
    if {$shorter eq $text} {
        error $log
    }
    puts "spur.tcl: $path stopped on a timestep too small at a [expr {$tmax * 1e12}] ps step; run again at [expr {$tmax * 0.5e12}] ps"
    spice::write_file $edges $shorter

    # the stopped run's time still counts
    set stoppedLog [file join $path ngspice.stopped.log]
    file rename -force [file join $path ngspice.log] $stoppedLog
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} [spice::read_file $stoppedLog] -> time]} {
        set stopped [expr {$stopped + $time}]
    }
    return [spice::ngspice_finish [spice::ngspice_start $path [file join $path deck.sp]]]
}

proc bench::total_cpu {} {
    variable logs
    variable stopped
    set seconds $stopped
    dict for {path log} $logs {
        if {![regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> time]} {
            error "spur.tcl: the log of $path gives no analysis time"
        }
        set seconds [expr {$seconds + $time}]
    }
    return [format %.1f $seconds]
}

proc bench::run_all {runs} {
    add $runs
    return [lmap run $runs {finish [lindex $run 0]}]
}

proc bench::waves {path} {
    return [measure::read_waves [file join $path waves.txt]]
}

proc bench::rising {waves name} {
    variable vdd
    return [measure::crossings [dict get $waves time] [dict get $waves $name] [expr {$vdd / 2}] rise]
}

proc bench::falling {waves name} {
    variable vdd
    return [measure::crossings [dict get $waves time] [dict get $waves $name] [expr {$vdd / 2}] fall]
}

# Reference path, PFD and pump

# The reference's rising edges fall at first + k / fref, and the feedback source's at lag after them.
proc bench::ripple_folder {name lag cycles {load varactor}} {
    variable decks
    variable fref
    variable first
    variable tmax
    variable nodesets
    set path [spice::folder $name]
    set period [expr {1.0 / $fref}]
    set tstop [expr {$first + ($cycles - 0.5) * $period}]
    spice::write_file [file join $path edges.spice] \
        ".param period=$period tref=$first tfb=[expr {$first + $lag}]\n.tran 1p $tstop 0 $tmax\n"
    spice::write_file [file join $path nodesets.spice] $nodesets
    spice::write_file [file join $path load.spice] \
        [expr {$load eq "varactor" ? "xvar vcc vcc vctrl vvar 0 varactor\n" : ""}]
    return [list $path [file join $decks ripple.sp]]
}

# At fast the operating point of the whole deck fails in ptat's core npn13G2, while the deck
# without the varactor converges, so every run starts from that solution's node voltages.
proc bench::operating_point {} {
    variable nodesets
    variable guess
    set nodesets ""
    set run [ripple_folder start $guess 0 none]
    add [list $run]
    set nodesets [spice::op_nodesets [finish [lindex $run 0]] {vcc vdd bias_en}]
}

# How late the feedback edge reaches the PFD in the first cycle of a short run
proc bench::first_skew {path} {
    finish $path
    set waves [waves $path]
    return [expr {[lindex [rising $waves v(clk_fb)] 0] - [lindex [rising $waves v(clk_ref)] 0]}]
}

# The feedback source's lag that puts each skew at the PFD. The sampler's kickback on the
# feedback source and on the reference path moves the converters' delays with the skew itself,
# and steeply where the feedback edge meets the sampler's own zero (at fast the skew jumped
# from 8.6 to 10.9 ps over 0.8 ps of lag). Each skew is therefore found over short runs, by
# secant steps until it is bracketed and by bisection after, and the lag whose first edge came
# closest is kept. The runs in beside start after the first short runs.
proc bench::lags {skews beside} {
    variable guess
    variable tries
    variable tolerance
    set count [llength $skews]
    set lags [lmap skew $skews {expr {$guess + $skew}}]
    set found [lrepeat $count {}]
    set history [lrepeat $count {}]
    for {set round 0} {$round < $tries} {incr round} {
        set runs {}
        foreach lag $lags index [lsearch -all $skews *] done $found {
            if {$done eq ""} {
                lappend runs [list $index [ripple_folder zero_${index}_$round $lag 0.7]]
            }
        }
        if {[llength $runs] == 0} {
            break
        }
        add [lmap run $runs {lindex $run 1}]
        if {$round == 0} {
            add $beside
        }
        foreach run $runs {
            lassign $run index folder
            set skew [lindex $skews $index]
            set lag [lindex $lags $index]
            set measured [first_skew [lindex $folder 0]]
            lset history $index end+1 [list $lag $measured]
            if {abs($measured - $skew) <= $tolerance} {
                lset found $index $lag
                continue
            }
            lset lags $index [next_lag [lindex $history $index] $skew]
        }
    }

    # Where none landed within tolerance, the closest try that reached the skew is kept, so the
    # sweep never ends short of its range.
    set result {}
    foreach done $found tried $history skew $skews {
        if {$done ne ""} {
            lappend result $done
            continue
        }
        set reached {}
        foreach try $tried {
            lassign $try lag measured
            set miss [expr {abs($measured - $skew)}]
            if {abs($measured) >= abs($skew) - $tolerance && $measured * $skew > 0} {
                lappend reached [list $miss $lag]
            }
        }
        if {[llength $reached] == 0} {
            set reached [lmap try $tried {list [expr {abs([lindex $try 1] - $skew)}] [lindex $try 0]}]
        }
        lappend result [lindex [lsort -real -index 0 $reached] 0 1]
    }
    return $result
}

# Next lag from the tries so far, each {lag skew}: bisection inside the tightest bracket of the
# target, else a secant step through the last two tries, else a step of the miss itself
proc bench::next_lag {tried target} {
    set below {}
    set above {}
    foreach try $tried {
        lassign $try lag measured
        if {$measured < $target && ($below eq "" || $lag > [lindex $below 0])} {
            set below $try
        }
        if {$measured > $target && ($above eq "" || $lag < [lindex $above 0])} {
            set above $try
        }
    }
    if {$below ne "" && $above ne "" && [lindex $below 0] < [lindex $above 0]} {
        return [expr {([lindex $below 0] + [lindex $above 0]) / 2}]
    }
    lassign [lindex $tried end] lag measured
    set slope 1.0
    if {[llength $tried] > 1} {
        lassign [lindex $tried end-1] before beforeMeasured
        if {$lag != $before} {
            set slope [expr {($measured - $beforeMeasured) / ($lag - $before)}]
        }
        if {$slope < 0.3 || $slope > 3} {
            set slope 1.0
        }
    }
    return [expr {$lag + ($target - $measured) / $slope}]
}

# Ripple, skew and reset pulse of a sweep run over its last window cycles
proc bench::ripple_of {path} {
    variable fref
    variable window
    set waves [waves $path]
    set period [expr {1.0 / $fref}]
    set stop [lindex [dict get $waves time] end]
    set start [expr {$stop - $window * $period}]

    set times [dict get $waves time]
    set vctrl [dict get $waves v(vctrl)]
    set amplitude [spur::fundamental $times $vctrl $fref $start $window]
    set before [spur::fundamental $times $vctrl $fref [expr {$start - $period}] $window]

    set kept {}
    foreach edge [rising $waves v(clk_ref)] {
        if {$edge >= $start - $period} {
            lappend kept $edge
        }
    }
    set pairs [measure::phase_errors $kept [rising $waves v(clk_fb)]]
    set pulses [spur::reset_pulses [rising $waves v(up)] [falling $waves v(up)] \
        [rising $waves v(dn)] [falling $waves v(dn)]]
    return [dict create amplitude $amplitude before $before skew [lindex $pairs end 1] \
        reset [lindex $pulses end]]
}

# Oscillator gain

# The bank codes and the oscillator's instance, both from its port list, so the deck follows
# the number of fine cells
proc bench::oscillator_ports {} {
    set text [spice::read_file [file join $spice::root circuits oscillator.spice]]
    set text [string map [list "\n+" " "] $text]
    if {![regexp -line {^\.subckt\s+oscillator\s+(.*)$} $text -> ports]} {
        error "spur.tcl: no oscillator subcircuit in circuits/oscillator.spice"
    }
    return $ports
}

proc bench::code_sources {coarse tune} {
    variable vdd
    variable tmax_osc
    set ports [oscillator_ports]
    set fine [lsearch -all -inline -regexp $ports {^f[0-9]+$}]
    set cells [llength $fine]
    if {$cells == 0 || [lsearch -regexp $ports {^c6$}] < 0} {
        error "spur.tcl: the oscillator's ports hold no bank codes: $ports"
    }
    set text ""
    foreach index {0 1 2 3 4 5 6} {
        append text "vc$index c$index 0 [expr {($coarse >> $index) & 1 ? $vdd : 0}]\n"
    }

    # mid-scale: the lower half of the fine cells on
    foreach port $fine {
        set index [string range $port 1 end]
        append text "v$port $port 0 [expr {$index < $cells / 2 ? $vdd : 0}]\n"
    }
    set nodes [lmap port $ports {expr {$port eq "gnd" ? 0 : $port eq "ib" ? "ib_vco" : $port}}]
    append text "xosc [join $nodes] oscillator\n"
    append text ".param tune=$tune\n.tran 1p 2.6n 0 $tmax_osc\n"
    return $text
}

proc bench::kvp_runs {} {
    variable decks
    variable coarse
    variable tunes
    set runs {}
    foreach tune $tunes index {0 1} {
        set path [spice::folder kvp_$index]
        spice::write_file [file join $path codes.spice] [code_sources $coarse $tune]
        lappend runs [list $path [file join $decks kvp.sp]]
    }
    return $runs
}

# Pump currents with vctrl held

# At fast, with vvar's CTAT replica, ptat's core finds no operating point in the pump deck
# either, so the pump runs start ptat from the start run's node voltages where there is one.
proc bench::pump_runs {} {
    variable decks
    variable holds
    variable tmax
    variable nodesets
    set ptat [join [lsearch -all -inline -glob [split $nodesets \n] {.nodeset v(xptat.*}] \n]
    set runs {}
    foreach hold $holds index {0 1} {
        set path [spice::folder pump_$index]
        spice::write_file [file join $path hold.spice] ".param hold=$hold\n.tran 1p 16.5n 0 $tmax\n"
        spice::write_file [file join $path nodesets.spice] "$ptat\n"
        lappend runs [list $path [file join $decks pump.sp]]
    }
    return $runs
}

proc bench::pump_of {log} {
    set up [spice::meas $log ipup]
    set down [spice::meas $log ipdn]
    return [dict create up $up down $down mismatch [spur::mismatch_pct $up $down] \
        reset [spice::meas $log treset]]
}

# Modes

proc bench::start {} {
    variable vdd
    variable vcc
    variable jobs
    spice::init
    if {[info exists ::env(SPUR_JOBS)]} {
        set jobs $::env(SPUR_JOBS)
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "spur.tcl: SPUR_JOBS must be a count of at least 1, got \"$jobs\""
        }
    }
    set vdd [spice::setting SIGNOFF_VDD]
    set vcc [spice::setting SIGNOFF_VCC]
}

proc bench::skew_missed {skew reached} {
    expr {abs($reached) < abs($skew) - 0.5e-12 || abs($reached - $skew) > 1.5e-12 || $reached * $skew < 0}
}

proc bench::spur_mode {} {
    variable skews
    variable settle
    variable window
    variable fref
    variable tunes
    variable holds
    variable guess

    # the oscillator and pump runs go on beside the short runs and the sweep
    operating_point
    set side [concat [kvp_runs] [pump_runs]]
    set lags [lags $skews $side]
    set runs [lmap lag $lags index [lsearch -all $skews *] {
        ripple_folder ripple_$index $lag [expr {$settle + $window + 0.5}]
    }]
    add $runs
    set logs [lmap run $runs {finish [lindex $run 0]}]
    set sideLogs [lmap run $side {finish [lindex $run 0]}]

    set frequencies [lmap log [lrange $sideLogs 0 1] {spice::meas $log fosc}]
    set kvp [expr {([lindex $frequencies 1] - [lindex $frequencies 0]) / ([lindex $tunes 1] - [lindex $tunes 0])}]
    if {$kvp <= 0} {
        error "spur.tcl: the oscillator's gain is [format %.4g $kvp] Hz/V, not positive"
    }
    set pumps [lmap log [lrange $sideLogs 2 3] {pump_of $log}]

    set cases {}
    foreach run $runs skew $skews log $logs lag $lags index [lsearch -all $skews *] {
        set result [ripple_of [lindex $run 0]]

        # The long run's kickback can leave its skew off the short runs' by more than they
        # allow, so such a run is made once more with its lag moved by the miss.
        set reached [dict get $result skew]
        if {[skew_missed $skew $reached]} {
            puts "spur.tcl: the run for [format %.1f [expr {$skew * 1e12}]] ps of skew reaches the PFD at [format %.2f [expr {$reached * 1e12}]] ps; run again with the lag moved by the miss"
            set run [ripple_folder ripple_${index}_again [expr {$lag + $skew - $reached}] [expr {$settle + $window + 0.5}]]
            add [list $run]
            set log [finish [lindex $run 0]]
            set result [ripple_of [lindex $run 0]]
        }
        set dbc [spur::sideband_dbc $kvp [dict get $result amplitude] $fref]
        dict set result dbc $dbc
        dict set results $skew $result
        lappend cases [list $skew $dbc]
        puts "spur: skew [format %+.1f [expr {$skew * 1e12}]] ps (at the PFD [format %+.2f [expr {[dict get $result skew] * 1e12}]] ps), ripple [format %.3f [expr {[dict get $result amplitude] * 1e3}]] mV at fref ([format %.3f [expr {[dict get $result before] * 1e3}]] mV a cycle before), [format %.2f $dbc] dBc, reset pulse [format %.3f [expr {[dict get $result reset] * 1e9}]] ns; [spice::cpu_note $log]"
        set reached [dict get $result skew]
        if {[skew_missed $skew $reached]} {
            error "spur.tcl: the run for [format %.1f [expr {$skew * 1e12}]] ps of skew reaches the PFD at [format %.2f [expr {$reached * 1e12}]] ps"
        }
    }
    lassign [spur::worst $cases] worstSkew worst
    puts "spur: oscillator [format %.5g [lindex $frequencies 0]] and [format %.5g [lindex $frequencies 1]] Hz at vcm [format %+g [lindex $tunes 0]] and [format %+g [lindex $tunes 1]] V"
    foreach pump $pumps hold $holds {
        puts "spur: pump at vcm [format %+g $hold] V: up [format %.4g [dict get $pump up]] A, down [format %.4g [dict get $pump down]] A"
    }

    puts "spur: [total_cpu] s of ngspice analysis over [dict size $::bench::logs] runs, stopped runs included"

    # FM sideband: Kvp A / (2 fref) of the carrier for a ripple A at fref
    spice::print ref_spur_dbc $worst
    spice::print worst_skew_ps [expr {$worstSkew * 1e12}]
    spice::print ripple_mv [expr {[dict get $results $worstSkew amplitude] * 1e3}]
    spice::print kvp_mhz_per_v [expr {$kvp / 1e6}]
    spice::print reset_ns [expr {[dict get [lindex $pumps 0] reset] * 1e9}]
    spice::print mismatch_low_pct [dict get [lindex $pumps 0] mismatch]
    spice::print mismatch_high_pct [dict get [lindex $pumps 1] mismatch]
}

# Pump currents and reset pulse alone, for the crossing runs
proc bench::pump_mode {} {
    variable holds
    set pumps [lmap log [run_all [pump_runs]] {pump_of $log}]
    foreach pump $pumps hold $holds {
        puts "pump: vcm [format %+g $hold] V: up [format %.4g [dict get $pump up]] A, down [format %.4g [dict get $pump down]] A"
    }
    spice::print reset_ns [expr {[dict get [lindex $pumps 0] reset] * 1e9}]
    spice::print mismatch_low_pct [dict get [lindex $pumps 0] mismatch]
    spice::print mismatch_high_pct [dict get [lindex $pumps 1] mismatch]
}

# An error prints its trace on stdout and its message as the last line on stderr.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set mode [lindex $::argv 0]
    if {$mode eq ""} {
        set mode spur
    }
    if {$mode ni {spur pump}} {
        puts stderr "usage: tclsh bench/spur.tcl ?spur|pump?"
        exit 2
    }
    if {[catch {bench::start; bench::${mode}_mode} message]} {
        puts $::errorInfo
        flush stdout
        puts stderr $message
        exit 1
    }
}
