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

    # The ripple run holds Ip skew fref into vctrl before its first edge, and the ripple is read
    # in the last two windows of window cycles. The cycle mean of vctrl must move less than
    # max_drift a cycle over the windows and the cycle before them, and the windows must agree
    # within max_spread_pct. The run checks that from cycles on and goes on a cycle at a time
    # while it fails, up to longest. Both runs settle within 20 cycles at typical, and the
    # -10 ps run went on to 24 at slow and at fast. The 31 MHz ring of vcm sets that length.
    # A start at the pump's settled mean current rang as long, and a start at the ripple's
    # level just before a kick rang larger and the other way (hand runs at fast).
    variable cycles 20
    variable longest 40
    variable window 2
    variable max_drift 0.1e-3
    variable max_spread_pct 5.0

    # Maximum steps of the pump runs, and of the oscillator, whose frequency is measured. At fast
    # the ripple runs at 10 ps read the ripple 0.6 % below (+10 ps) and 2.2 % above (-10 ps) the
    # same runs at 5 ps, with the skew at the PFD within 0.03 ps, and at typical the pump runs
    # moved the currents by under 0.01 % and the reset pulse by 0.5 ps. That is under 0.2 dB of
    # spur, against a margin of over 11 dB to the specification's limit. A run that stops on a
    # timestep too small is made again at half the step.
    variable tmax 10e-12
    variable tmax_osc 2e-12

    # Kvp is taken at the top of the range, where the tank holds the least capacitance and the
    # varactor's share is largest, at coarse and fine codes that land within landing of it (a
    # gain that grows as f^3 moves 0.15 % over 5 MHz). The first fine guess takes a nominal step,
    # scaled as f^3 from 10 GHz.
    variable top 10.25e9
    variable landing 5e6
    variable search_codes {32 96}
    variable cells 80
    variable nominal_step 1.25e6
    variable tunes {-0.05 0.05}

    # Cycles counted for a frequency: Kvp is a difference of two counts, so it takes more
    variable search_cycles 4
    variable kvp_cycles 12

    # vctrl held from vcm for the pump currents
    variable holds {-0.1 0.1}

    # First reference edge, a first guess of how far the feedback source must lag it, and the
    # short runs that may be spent to put each skew within tolerance at the PFD. The skew at the
    # PFD grew by 0.25 to 0.35 ps from the first cycle to the settled ones at typical, at either
    # sign, so the short runs aim that much below each skew.
    variable first 2e-9
    variable guess 13e-12
    variable tries 6
    variable tolerance 0.3e-12
    variable growth 0.3e-12

    # Operating-point options, tried in turn. Gmin stepping at once with gmin at 1e-10 S found
    # every deck's operating point at the three corners (hand runs of the CI sign-off run's
    # folders of cb54d96), where plain noopiter failed on the ripple deck at fast and cost three
    # failed tries there. The set that served last is tried first.
    variable op_settings {{noopiter gmin=1e-10} noopiter {}}

    # ngspice runs at a time, and the pool's state
    variable jobs 1
    variable waiting {}
    variable running {}
    variable logs {}
    variable stopped 0.0
    variable pump_current {}
}

# Runs

# A pool of runs, at most jobs at a time, each {path deck what}. Runs finish in the order they
# were added, so a run that waits on another's result is added only once that result is in.
proc bench::add {runs} {
    variable waiting
    lappend waiting {*}$runs
    fill
}

proc bench::fill {} {
    variable jobs
    variable waiting
    variable running
    variable op_settings
    while {[llength $waiting] && [llength $running] < $jobs} {
        lassign [lindex $waiting 0] path deck what
        set waiting [lrange $waiting 1 end]
        puts "spur: run [file tail $path] starts: $what"
        lappend running [spice::ngspice_start_options $path $deck $op_settings]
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

# A run that stops on a timestep too small is made once more at half the step, and says so.
proc bench::finish_job {job} {
    variable tmax
    variable stopped
    variable op_settings
    set path [lindex $job 1]
    if {![catch {spice::ngspice_finish_options $job} log]} {
        served [spice::options_used $path]
        return $log
    }
    set edges [lindex [glob -nocomplain -directory $path edges.spice hold.spice] 0]
    if {![regexp -nocase {TRAN:\s+Timestep too small} $log] || $edges eq ""} {
        error $log
    }
    set text [spice::read_file $edges]
    set shorter [string map [list " 0 $tmax\n" " 0 [expr {$tmax / 2}]\n"] $text]
    if {$shorter eq $text} {
        error $log
    }
    puts "spur: run [file tail $path] stopped on a timestep too small at a [expr {$tmax * 1e12}] ps step; run again at [expr {$tmax * 0.5e12}] ps"
    spice::write_file $edges $shorter

    # the stopped run's time still counts
    set stoppedLog [file join $path ngspice.stopped.log]
    file rename -force [file join $path ngspice.log] $stoppedLog
    if {[regexp -line {Total analysis time \(seconds\) = (\S+)} [spice::read_file $stoppedLog] -> time]} {
        set stopped [expr {$stopped + $time}]
    }
    set log [spice::ngspice_finish_options [spice::ngspice_start_options $path [file join $path deck.sp] $op_settings]]
    served [spice::options_used $path]
    return $log
}

proc bench::served {options} {
    variable op_settings
    set op_settings [linsert [lsearch -all -inline -not -exact $op_settings $options] 0 $options]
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

proc bench::ps {seconds} {
    format %+.2f [expr {$seconds * 1e12}]
}

# Reference path, PFD and pump

# The reference's rising edges fall at first + k / fref, and the feedback source's at lag
# after them. A short run goes to its end. A long run stops at the end of cycle cycles and
# of each cycle after it up to longest, and ends at the first stop where the cycle means of
# vctrl from the one before the windows on have settled.
proc bench::ripple_folder {name skew lag cycles {long 0}} {
    variable decks
    variable fref
    variable first
    variable tmax
    variable longest
    set path [spice::folder $name]
    set period [expr {1.0 / $fref}]
    set current [prebias $skew]
    set last [expr {$long ? $longest : $cycles}]
    set tstop [expr {$first + $last * $period}]
    set text ".param period=$period tref=$first tfb=[expr {$first + $lag}] ipre=$current\n"
    append text ".tran 1p $tstop 0 $tmax\n"
    append text [edge_guide $tstop]
    spice::write_file [file join $path edges.spice] $text
    spice::write_file [file join $path control.spice] [expr {$long ? [ripple_control $cycles $last] : [ripple_control]}]

    set length [expr {$long ? "$cycles to $last cycles" : "$cycles cycles"}]
    set what [format "reference path, PFD and pump at %s ps of lag, %s, %.3f uA held before the first edge" [ps $lag] $length [expr {$current * 1e6}]]
    return [list $path [file join $decks ripple.sp] $what]
}

# The ripple deck's control. Without cycles the run goes to its end. With them it stops at the
# end of each cycle from cycles to last, measures the cycle means from the one before the
# windows on, and ends where they move less than max_drift a cycle, printing the stop as
# checkpoint. The bench checks the means once more from the log.
proc bench::ripple_control {{cycles {}} {last {}}} {
    variable fref
    variable first
    variable window
    variable max_drift
    set waves "v(vctrl) v(clk_ref) v(clk_fb) v(up) v(dn)"
    set text ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
    if {$cycles eq ""} {
        append text "run\nrusage all\nwrdata waves.txt $waves\nquit\n.endc\n"
        return $text
    }
    set period [expr {1.0 / $fref}]
    append text "let limit = $max_drift\n"
    for {set stop $cycles} {$stop <= $last} {incr stop} {

        # run to the end of cycle stop, but past the last one to the end of the data
        append text [expr {$stop == $cycles ? "" : "delete all\n"}]
        if {$stop < $last} {
            append text "stop when time > [format %.6e [expr {$first + $stop * $period}]]\n"
        }
        append text [expr {$stop == $cycles ? "run\n" : "resume\n"}]

        # cycle means and their largest move
        set from [expr {$stop - 2 * $window - 1}]
        for {set cycle $from} {$cycle < $stop} {incr cycle} {
            append text "let mean$cycle = -1\n"
            append text "meas tran mean$cycle avg v(vctrl) from=[format %.6e [expr {$first + $cycle * $period}]] to=[format %.6e [expr {$first + ($cycle + 1) * $period}]]\n"
        }
        append text "let drift = 0\n"
        for {set cycle [expr {$from + 1}]} {$cycle < $stop} {incr cycle} {
            append text "let move = abs(mean$cycle - mean[expr {$cycle - 1}])\n"
            append text "if move > drift\n  let drift = move\nend\n"
        }
        append text "let checkpoint = $stop\n"
        set finish "  print checkpoint drift\n  rusage all\n  wrdata waves.txt $waves\n  quit\n"
        if {$stop < $last} {
            append text "if drift < limit\n$finish\nend\n"
        } else {
            append text [string map {"  " ""} $finish]
        }
    }
    append text ".endc\n"
    return $text
}

# The cycle at which a long run stopped, from its log
proc bench::checkpoint_of {log cycles last} {
    set stop [spice::meas $log checkpoint]
    if {![string is double -strict $stop] || $stop != round($stop) || $stop < $cycles || $stop > $last} {
        error "spur.tcl: the run stopped at \"$stop\", not a whole cycle from $cycles to $last"
    }
    return [expr {int(round($stop))}]
}

# The sampler decides at every rising reference edge, and at -10 ps of skew its zero lies near
# the feedback edge, so it resolves slowly. There runs at 10 ps steps stopped on a timestep too
# small in the sampler, ptat's core or ref_rx's tail, in the first cycle or a later one, and
# the skew at the PFD moved by up to 2 ps with the step pattern about the edge. Breakpoints
# every 5 ps from 20 ps before to 120 ps after each rising edge, from a source on a node of its
# own, keep the steps there at 1 to 4 ps. Every stop seen fell 40 to 50 ps after the edge.
proc bench::edge_guide {stop} {
    variable first
    variable fref
    set period [expr {1.0 / $fref}]
    set corners {}
    for {set cycle 0} {$first + $cycle * $period < $stop} {incr cycle} {
        for {set index -4} {$index < 24} {incr index} {
            set time [expr {$first + $cycle * $period + $index * 5e-12}]
            if {$time < $stop} {
                lappend corners "[format %.6e $time] [expr {$index % 2 ? 1e-3 : 0}]"
            }
        }
    }
    set lines {}
    for {set index 0} {$index < [llength $corners]} {incr index 8} {
        lappend lines "+ [join [lrange $corners $index [expr {$index + 7}]]]"
    }
    return "vguide guide 0 pwl(\n[join $lines \n])\nrguide guide 0 1k\n"
}

# The pump's mean current at a skew, Ip skew fref, for the bench source that holds it before
# the first edge
proc bench::prebias {skew} {
    variable pump_current
    variable fref
    if {$pump_current eq ""} {
        error "spur.tcl: the pump runs must end before the ripple runs are written"
    }
    return [expr {$pump_current * $skew * $fref}]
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
    variable growth
    set count [llength $skews]
    set aims [lmap skew $skews {expr {$skew - $growth}}]
    set lags [lmap aim $aims {expr {$guess + $aim}}]
    set found [lrepeat $count {}]
    set history [lrepeat $count {}]
    for {set round 0} {$round < $tries} {incr round} {
        set runs {}
        foreach lag $lags index [lsearch -all $skews *] done $found {
            if {$done eq ""} {
                lappend runs [list $index [ripple_folder zero_${index}_$round [lindex $skews $index] $lag 0.2]]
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
            set aim [lindex $aims $index]
            set lag [lindex $lags $index]
            set measured [first_skew [lindex $folder 0]]
            puts "spur: run [file tail [lindex $folder 0]] reaches the PFD at [ps $measured] ps in its first cycle, aiming at [ps $aim] ps"
            lset history $index end+1 [list $lag $measured]
            if {abs($measured - $aim) <= $tolerance} {
                lset found $index $lag
                continue
            }
            lset lags $index [next_lag [lindex $history $index] $aim]
        }
    }

    # Where none landed within tolerance, the closest try that reached the aim is kept, so the
    # sweep never ends short of its range.
    set result {}
    foreach done $found tried $history aim $aims {
        if {$done ne ""} {
            lappend result $done
            continue
        }
        set reached {}
        foreach try $tried {
            lassign $try lag measured
            set miss [expr {abs($measured - $aim)}]
            if {abs($measured) >= abs($aim) - $tolerance && $measured * $aim > 0} {
                lappend reached [list $miss $lag]
            }
        }
        if {[llength $reached] == 0} {
            set reached [lmap try $tried {list [expr {abs([lindex $try 1] - $aim)}] [lindex $try 0]}]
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

# Ripple in the last two windows of a run of cycles, the cycle means' largest move over them
# and the cycle before, and the skew and reset pulse at the end
proc bench::ripple_of {path log cycles} {
    variable fref
    variable window
    variable first
    if {![string is integer -strict $cycles] || $cycles <= 2 * $window} {
        error "spur.tcl: a run of \"$cycles\" cycles holds no two windows of $window and a cycle before them"
    }
    set settle [expr {$cycles - 2 * $window}]
    set waves [waves $path]
    set period [expr {1.0 / $fref}]
    set times [dict get $waves time]
    set vctrl [dict get $waves v(vctrl)]
    set amplitudes {}
    foreach index {0 1} {
        set start [expr {$first + ($settle + $index * $window) * $period}]
        lappend amplitudes [spur::fundamental $times $vctrl $fref $start $window]
    }
    set means {}
    for {set cycle [expr {$settle - 1}]} {$cycle < $cycles} {incr cycle} {
        lappend means [spice::meas $log mean$cycle]
    }

    set kept {}
    foreach edge [rising $waves v(clk_ref)] {
        if {$edge >= $first + ($settle + $window) * $period} {
            lappend kept $edge
        }
    }
    set pairs [measure::phase_errors $kept [rising $waves v(clk_fb)]]
    set pulses [spur::reset_pulses [rising $waves v(up)] [falling $waves v(up)] \
        [rising $waves v(dn)] [falling $waves v(dn)]]
    return [dict create windows $amplitudes amplitude [tcl::mathfunc::max {*}$amplitudes] \
        spread [spur::spread_pct {*}$amplitudes] drift [spur::mean_drift $means] \
        skew [lindex $pairs end 1] reset [lindex $pulses end] settle $settle]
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

# Binary coarse code, thermometer fine code (the lowest fine cells on)
proc bench::code_sources {coarse fine tune cycles} {
    variable vdd
    variable tmax_osc
    variable cells
    set ports [oscillator_ports]
    set finePorts [lsearch -all -inline -regexp $ports {^f[0-9]+$}]
    if {[llength $finePorts] != $cells || [lsearch -regexp $ports {^c6$}] < 0} {
        error "spur.tcl: the oscillator's ports hold no 7-bit coarse code and $cells fine cells: $ports"
    }
    set text ""
    foreach index {0 1 2 3 4 5 6} {
        append text "vc$index c$index 0 [expr {($coarse >> $index) & 1 ? $vdd : 0}]\n"
    }
    foreach port $finePorts {
        append text "v$port $port 0 [expr {[string range $port 1 end] < $fine ? $vdd : 0}]\n"
    }
    set nodes [lmap port $ports {expr {$port eq "gnd" ? 0 : $port eq "ib" ? "ib_vco" : $port}}]
    append text "xosc [join $nodes] oscillator\n"
    append text ".param tune=$tune\n.tran 1p [osc_stop $cycles] 0 $tmax_osc\n"

    # The tank's frequency settles within 0.3 MHz by 1.2 ns, so the count starts there.
    append text ".meas tran ta when v(tank)=0 rise=1 td=1.2n\n"
    append text ".meas tran tb when v(tank)=0 rise=[expr {$cycles + 1}] td=1.2n\n"
    append text ".meas tran fosc param='$cycles/(tb-ta)'\n"
    return $text
}

# Run length for a count of cycles, with room for periods up to 0.11 ns
proc bench::osc_stop {cycles} {
    expr {1.2e-9 + ($cycles + 1) * 0.11e-9}
}

proc bench::osc_run {name coarse fine tune cycles} {
    variable decks
    set path [spice::folder $name]
    spice::write_file [file join $path codes.spice] [code_sources $coarse $fine $tune $cycles]
    set what [format "oscillator at coarse %d, fine %d, vctrl %+g V from vcm, %d cycles counted" $coarse $fine $tune $cycles]
    return [list $path [file join $decks kvp.sp] $what $cycles]
}

# Counted frequency of an oscillator run's log, with the step's slowing undone. Every step of
# the run must have been the maximum one, or the correction would not hold.
proc bench::counted_frequency {log cycles} {
    variable tmax_osc
    if {![regexp -line {Accepted timepoints = (\d+)} $log -> points]} {
        error "spur.tcl: the oscillator run's log gives no time points"
    }
    set stop [osc_stop $cycles]
    if {$points > 1.02 * $stop / $tmax_osc + 20} {
        error "spur.tcl: the oscillator run took $points time points over [expr {$stop * 1e9}] ns, so not every step was [expr {$tmax_osc * 1e12}] ps"
    }
    return [spur::trap_frequency [spice::meas $log fosc] $tmax_osc]
}

proc bench::osc_frequency {run} {
    lassign $run path - - cycles
    return [counted_frequency [finish $path] $cycles]
}

# Coarse code for the top of the range, from a straight 1/f^2 through two codes at mid-scale
proc bench::top_coarse {runs} {
    variable search_codes
    variable top
    lassign [lmap run $runs {osc_frequency $run}] upper lower
    set coarse [expr {int(round([spur::coarse_for [lindex $search_codes 0] $upper \
        [lindex $search_codes 1] $lower $top]))}]
    puts "spur: oscillator at mid-scale [format %.4f [expr {$upper / 1e9}]] GHz at coarse [lindex $search_codes 0], [format %.4f [expr {$lower / 1e9}]] GHz at coarse [lindex $search_codes 1]"
    return [expr {min(max($coarse, 0), 127)}]
}

# The pair of runs about vcm at one code, and from them Kvp and the frequency at vcm
proc bench::kvp_pair {coarse fine attempt} {
    variable tunes
    variable kvp_cycles
    set runs {}
    foreach tune $tunes index {0 1} {
        lappend runs [osc_run kvp_${attempt}_$index $coarse $fine $tune $kvp_cycles]
    }
    return $runs
}

proc bench::kvp_of {runs} {
    variable tunes
    lassign [lmap run $runs {osc_frequency $run}] low high
    lassign $tunes tuneLow tuneHigh
    set kvp [expr {($high - $low) / ($tuneHigh - $tuneLow)}]
    if {$kvp <= 0} {
        error "spur.tcl: the oscillator's gain is [format %.4g $kvp] Hz/V, not positive"
    }
    return [dict create kvp $kvp low $low high $high middle [expr {($low + $high) / 2}]]
}

# Pump currents with vctrl held

proc bench::pump_runs {} {
    variable decks
    variable holds
    variable tmax
    set runs {}
    foreach hold $holds index {0 1} {
        set path [spice::folder pump_$index]
        spice::write_file [file join $path hold.spice] ".param hold=$hold\n.tran 1p 16.5n 0 $tmax\n"
        lappend runs [list $path [file join $decks pump.sp] "pump currents with vctrl held $hold V from vcm"]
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

# The top of the range: a coarse code from two codes at mid-scale, the fine code from a run at
# that coarse code, then Kvp from a pair about vcm, which must land within landing of the top.
# One more pair may be spent, its fine code from the two frequencies at that coarse code.
proc bench::top_kvp {searches} {
    variable search_cycles
    variable top
    variable landing
    variable cells
    variable nominal_step
    set coarse [top_coarse $searches]
    set middle [expr {$cells / 2}]
    set probe [osc_run osc_top $coarse $middle 0 $search_cycles]
    add [list $probe]
    set tried [list [list $middle [osc_frequency $probe]]]
    set step [expr {$nominal_step * ($top / 10e9) ** 3}]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        set fine [spur::fine_for $tried $top $step]
        if {$fine < 0 || $fine > $cells} {
            error "spur.tcl: coarse code $coarse reaches [expr {$top / 1e9}] GHz only at fine code $fine, outside 0 to $cells"
        }
        set pair [kvp_pair $coarse $fine $attempt]
        add $pair
        set result [kvp_of $pair]
        set miss [expr {[dict get $result middle] - $top}]
        puts "spur: oscillator at coarse $coarse, fine $fine: [format %.4f [expr {[dict get $result low] / 1e9}]] and [format %.4f [expr {[dict get $result high] / 1e9}]] GHz, [format %+.2f [expr {$miss / 1e6}]] MHz from the top at vcm, Kvp [format %.1f [expr {[dict get $result kvp] / 1e6}]] MHz/V"
        if {abs($miss) <= $landing} {
            return [dict merge $result [dict create coarse $coarse fine $fine]]
        }
        lappend tried [list $fine [dict get $result middle]]
    }
    error "spur.tcl: no fine code at coarse $coarse came within [expr {$landing / 1e6}] MHz of [expr {$top / 1e9}] GHz"
}

# A ripple run at one skew, which goes on past cycles until the cycle mean of vctrl has
# settled. It must have settled, and its windows must agree.
proc bench::settled_ripple {name skew lag} {
    variable cycles
    variable longest
    variable max_drift
    variable max_spread_pct
    set run [ripple_folder $name $skew $lag $cycles 1]
    add [list $run]
    set log [finish [lindex $run 0]]
    set length [checkpoint_of $log $cycles $longest]
    if {$length > $cycles} {
        puts "spur: run $name went on to $length cycles for the cycle mean of vctrl to settle"
    }
    set result [ripple_of [lindex $run 0] $log $length]
    dict set result log $log
    if {[dict get $result drift] >= $max_drift} {
        error "spur.tcl: at [ps $skew] ps of skew the cycle mean of vctrl still moves [format %.3f [expr {[dict get $result drift] * 1e3}]] mV a cycle after $length cycles"
    }
    if {[dict get $result spread] > $max_spread_pct} {
        error "spur.tcl: at [ps $skew] ps of skew the ripple's two windows, [join [lmap value [dict get $result windows] {format %.3f [expr {$value * 1e3}]}] " and "] mV, are [format %.1f [dict get $result spread]] % apart"
    }
    return $result
}

proc bench::spur_mode {} {
    variable search_cycles
    variable skews
    variable window
    variable fref
    variable tunes
    variable holds
    variable search_codes
    variable cells
    variable pump_current

    # pumps first, since their current sets the ripple runs' start, then the code search
    set pumpRuns [pump_runs]
    set searches [lmap code $search_codes {osc_run osc_search_$code $code [expr {$cells / 2}] 0 $search_cycles}]
    add [concat $pumpRuns $searches]
    set pumps [lmap run $pumpRuns {pump_of [finish [lindex $run 0]]}]
    set currents {}
    foreach pump $pumps {
        lappend currents [dict get $pump up] [dict get $pump down]
    }
    set pump_current [expr {[tcl::mathop::+ {*}$currents] / [llength $currents]}]

    set lags [lags $skews {}]
    set oscillator [top_kvp $searches]
    set kvp [dict get $oscillator kvp]

    set cases {}
    foreach skew $skews lag $lags index [lsearch -all $skews *] {
        set result [settled_ripple ripple_$index $skew $lag]

        # The long run's kickback can leave its skew off the short runs' by more than they
        # allow, so such a run is made once more with its lag moved by the miss.
        set reached [dict get $result skew]
        if {[skew_missed $skew $reached]} {
            puts "spur: the run for [ps $skew] ps of skew reaches the PFD at [ps $reached] ps; run again with the lag moved by the miss"
            set result [settled_ripple ripple_${index}_moved $skew [expr {$lag + $skew - $reached}]]
        }
        set dbc [spur::sideband_dbc $kvp [dict get $result amplitude] $fref]
        dict set result dbc $dbc
        dict set results $skew $result
        lappend cases [list $skew $dbc]
        lassign [dict get $result windows] early late
        set cycles [dict get $result settle]
        puts "spur: skew [ps $skew] ps (at the PFD [ps [dict get $result skew]] ps): ripple at fref [format %.3f [expr {$early * 1e3}]] mV in cycles $cycles to [expr {$cycles + $window - 1}] and [format %.3f [expr {$late * 1e3}]] mV in the next $window ([format %.1f [dict get $result spread]] % apart), cycle mean moving at most [format %.3f [expr {[dict get $result drift] * 1e3}]] mV a cycle, [format %.2f $dbc] dBc, reset pulse [format %.3f [expr {[dict get $result reset] * 1e9}]] ns; [spice::cpu_note [dict get $result log]]"
        set reached [dict get $result skew]
        if {[skew_missed $skew $reached]} {
            error "spur.tcl: the run for [ps $skew] ps of skew reaches the PFD at [ps $reached] ps"
        }
    }
    lassign [spur::worst $cases] worstSkew worst
    foreach pump $pumps hold $holds {
        puts "spur: pump at vcm [format %+g $hold] V: up [format %.4g [dict get $pump up]] A, down [format %.4g [dict get $pump down]] A"
    }
    puts "spur: [total_cpu] s of ngspice analysis over [dict size $::bench::logs] runs, stopped runs included"

    # FM sideband: Kvp A / (2 fref) of the carrier for a ripple A at fref
    set worstResult [dict get $results $worstSkew]
    spice::print ref_spur_dbc $worst
    spice::print worst_skew_ps [expr {$worstSkew * 1e12}]
    spice::print ripple_mv [expr {[dict get $worstResult amplitude] * 1e3}]
    spice::print window_spread_pct [dict get $worstResult spread]
    spice::print mean_drift_mv [expr {[dict get $worstResult drift] * 1e3}]
    spice::print kvp_mhz_per_v [expr {$kvp / 1e6}]
    spice::print kvp_ghz [expr {[dict get $oscillator middle] / 1e9}]
    spice::print kvp_coarse [dict get $oscillator coarse]
    spice::print kvp_fine [dict get $oscillator fine]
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
