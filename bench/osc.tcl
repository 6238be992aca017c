#!/usr/bin/env tclsh
# truquad-clock osc bench: tuning range, band overlap, fine step, drift and device limits

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require measure
package require spice
package require osc

namespace eval oscbench {
    namespace import ::spice::*
    variable here [file dirname [file normalize [info script]]]
    variable vdd
    variable vcc
    variable temp

    # One ngspice session at a time, as under signoff; make osc may set OSC_JOBS higher
    variable jobs 1
    if {[info exists ::env(OSC_JOBS)] && [string is integer -strict $::env(OSC_JOBS)]} {
        set jobs $::env(OSC_JOBS)
    }

    # Trapezoidal integration runs the tank (omega h)^2/12 slow. At 1 ps the runs at typical
    # read 1.9 MHz (8.9 GHz) to 4.0 MHz (11.2 GHz) below the same runs at 0.5 ps, so the lag
    # itself is 2.5 to 5.3 MHz, under 0.05 %. The ends keep over 4 % to their limits, and the
    # lag adds a constant to 1/f^2, which the fit's first term takes up.
    variable tmax 1e-12

    # Operating points go straight to gmin stepping. Under the project's itl1 of 1000 each point
    # used all 1000 Newton iterations and failed before gmin stepping found it in about 190, so
    # this saves 2.1 s a point. An option set before a reset is lost, so it follows every reset.
    variable op_options "itl1 = 100 noopiter"

    # The kick holds tp and tn apart through each run's operating point, which drives a DC
    # current through the coil halves, and its energy starts the tank. A probe run at the corner
    # finds the kick that starts it at its settled swing. The bases start 0.7 of that kick the
    # other way. Otherwise the coupling capacitors keep the kick's charge, and the base offset
    # leaks away through the bias resistors over about 2 ns, pulling the frequency as it goes.
    # Cycles are counted from settle on.
    variable probe_code {48 40}
    variable probe_kick 0.040
    variable probe_stop 0.5e-9
    variable settle 0.35e-9
    variable cycles 3

    # The drift runs take the corner's kick and step and settle for 0.8 ns, since the bias
    # network still pulls the frequency by about 0.1 MHz in 0.1 ns after the swing has settled.
    # Against the CI sign-off run of cb54d96, which gave each condition a probe's kick, 0.5 ps
    # and 1 ns, the spans moved by 0.18 MHz at most at typ, slow and fast (signoff sim of
    # 84feee5). They are differences at one step, and the reach margin keeps 7 MHz over its limit.
    variable drift_settle 0.8e-9
    variable spare_cycles 1.15

    # nominal bank, relative to the tank at code 0, for the kick and run length only
    variable lsb_weight 0.0044
    variable fine_weight 0.024

    # emitters of each switching-pair device
    variable emitters 6

    variable cells 80
    variable low 9.75e9
    variable high 10.25e9
    variable target 10e9

    # codes for the check of the sum
    variable seed 1221
    variable checks 4
    variable tolerance_pct 0.1

    # carries into the two top coarse bits, run at both fine ends
    variable carries {31 63 95}

    # drift conditions about the corner
    variable temps {-40 27 125}
    variable nominal_vdd 1.2
    variable nominal_vcc 2.5
    variable supply_scales {0.95 1.05}

    # fine reach each side of mid-scale, from code 40 to the clamps at 0.5 and 79.5
    variable half_steps 39.5

    # the core's swing and loop gain, and the device limits at every code
    variable limits {
        swing_min_v {min 0.8}
        loop_gain {min 3}
        vbe_reverse_v {max 0.9}
        vce_peak_v {max 2.4}
        ic_emitter_ma {max 3.5}
        vbc_forward_v {max 0.3}
        lv_min_v {min -0.3}
        lv_max_v {max 1.32}
        lv_pair_v {max 1.32}
    }
}

# Runs and decks

# A run is a dict: label coarse fine temp vdd vcc kick settle stop step, and corner (1 at the
# corner's own temperature and supplies).
proc oscbench::run {label coarse fine condition kick stop {start {}} {step {}}} {
    variable temp
    variable vdd
    variable vcc
    variable settle
    variable tmax
    if {$start eq {}} {
        set start $settle
    }
    if {$step eq {}} {
        set step $tmax
    }
    lassign $condition t d c
    return [dict create label $label coarse $coarse fine $fine temp $t vdd $d vcc $c \
        kick $kick settle $start stop $stop step $step corner [expr {$condition eq [condition $temp $vdd $vcc]}]]
}

# A run at the corner's own condition, the fit's step and the short settle, so not a drift run
proc oscbench::fit_run {run} {
    variable tmax
    variable settle
    return [expr {[dict get $run corner] && [dict get $run step] == $tmax && [dict get $run settle] == $settle}]
}

# A condition as {temp vdd vcc}, written alike however it was computed (0.95 * 1.2 is not 1.14)
proc oscbench::condition {temp vdd vcc} {
    return [lmap value [list $temp $vdd $vcc] {format %.6g $value}]
}

proc oscbench::condition_of {run} {
    return [list [dict get $run temp] [dict get $run vdd] [dict get $run vcc]]
}

# Frequency from the nominal bank, scaled from a measured code
proc oscbench::nominal_frequency {frequency fromCode coarse fine} {
    lassign $fromCode fromCoarse fromFine
    return [expr {$frequency * sqrt([nominal_load $fromCoarse $fromFine] / [nominal_load $coarse $fine])}]
}

proc oscbench::nominal_load {coarse fine} {
    variable lsb_weight
    variable fine_weight
    variable cells
    return [expr {1.0 + $lsb_weight * $coarse + $fine_weight * $fine / double($cells)}]
}

# Length of a run whose frequency is near the one given
proc oscbench::run_stop {frequency {start {}}} {
    variable settle
    variable cycles
    variable spare_cycles
    if {$start eq {}} {
        set start $settle
    }
    return [expr {$start + ($cycles + $spare_cycles) / $frequency}]
}

# Only the tank and the nodes that the device limits read are kept
proc oscbench::saved {} {
    set core xosc.xcore
    set names [list v(tank) v(tp) v(tn) v($core.base_p) v($core.base_n) v($core.emit) \
        v($core.tbase) v($core.temit) v($core.en_b) v($core.peak) v($core.clamp_collector) v($core.clamp_emitter) \
        v($core.det_p) v($core.det_n) \
        v(vco_en) v(vcc) v(vdd) v(xosc.xcoarse.vmid) v(xosc.xfine.vsd)]
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend names v(c$bit) v(xosc.xcoarse.a$bit) v(xosc.xcoarse.b$bit) v(xosc.xcoarse.x$bit)
    }
    foreach cell {0 79} {
        lappend names v(f$cell) v(xosc.xfine.xcell$cell.a) v(xosc.xfine.xcell$cell.b)
    }
    foreach name [follower_bases] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    lappend names @q.$core.xq_p.qnpn13g2\[ic\] @q.$core.xq_n.qnpn13g2\[ic\]
    return $names
}

proc oscbench::code_sources {coarse fine} {
    variable cells
    return [bank_sources $coarse $fine "{vdd}" $cells]
}

# Sources at code 0 that the runs alter
proc oscbench::batch_sources {} {
    return [code_sources 0 0]
}

proc oscbench::code_alters {coarse fine level} {
    variable cells
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "alter vc$bit = [expr {($coarse >> $bit) & 1 ? $level : 0}]\n"
    }
    for {set index 0} {$index < $cells} {incr index} {
        append text "alter vf$index = [expr {$index < $fine ? $level : 0}]\n"
    }
    return $text
}

# One ngspice session runs a list of runs. A reset comes only where the condition changes,
# followed by an operating point with the kick released, whose bases set the kick's base levels
# for the runs at that condition. The save list follows the operating point, which reads the
# tail current, and every reset, since device currents saved before a reset stay at their
# operating-point value.
proc oscbench::control_script {runs} {
    variable op_options
    set names [join [saved] " "]
    set text ".control\n"
    set condition {}
    foreach run $runs {
        dict with run {
            append text "\n* $label\n"
            if {[list $temp $vdd $vcc] ne $condition} {
                set condition [list $temp $vdd $vcc]
                append text "alterparam vdd = $vdd\nalterparam vcc = $vcc\nreset\noption temp = $temp $op_options\nop\n"
                append text "let opbase = (v(xosc.xcore.base_p) + v(xosc.xcore.base_n)) / 2\n"
                append text "let optail = @q.xosc.xcore.xq_tail.qnpn13g2\[ic\]\necho \"tail $label = \$&optail\"\n"
                append text "echo \"vbase $label = \$&opbase\"\nset vbase = \"\$&opbase\"\ndestroy all\nsave $names\n"
            }
            set level [format %.6g $kick]
            append text "let kick_base_p = \$vbase - 0.7 * $level\nlet kick_base_n = \$vbase + 0.7 * $level\n"
            append text "alter vkick_base_p = \$&kick_base_p\nalter vkick_base_n = \$&kick_base_n\n"
            append text "alter vkick_p = [format %.12g [expr {$vcc + $level}]]\nalter vkick_n = [format %.12g [expr {$vcc - $level}]]\n"
            append text "alter vhold = 1\n"
            append text [code_alters $coarse $fine $vdd]
            append text "echo \"osc run $label\"\n"
            append text "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]\n"
            append text "set wr_singlescale\nset wr_vecnames\nwrdata $label.txt $names\nrusage all\ndestroy all\n"
        }
    }
    append text "\nquit\n.endc\n"
    return $text
}

proc oscbench::start_batch {name runs} {
    variable here
    set path [folder osc_$name]
    write_file [file join $path codes.spice] [batch_sources]

    # The control section goes into the deck itself, because ngspice expands $& only there and
    # not in an included file.
    set deck [read_file [file join $here osc osc.sp]]
    if {[regsub -line {^\.include control\.spice$} $deck [string map {\\ \\\\ & \\&} [control_script $runs]] deck] != 1} {
        error "osc.tcl: osc.sp has no line for the control section"
    }
    write_file [file join $path deck.sp] $deck
    return [ngspice_start $path [file join $path deck.sp]]
}

# Columns of the waves file that the device limits read
proc oscbench::limit_columns {} {
    set core xosc.xcore
    set result [dict create \
        vbe_reverse [list \
            [list v($core.emit) v($core.base_p)] [list v($core.emit) v($core.base_n)] \
            [list v($core.temit) v($core.tbase)] [list v($core.peak) v($core.det_p)] \
            [list v($core.peak) v($core.det_n)]] \
        vce [list [list v(tp) v($core.emit)] [list v(tn) v($core.emit)] \
            [list v($core.emit) v($core.temit)] [list v($core.clamp_collector) v($core.clamp_emitter)]]]
    return $result
}

# Bases of the buffer's followers
proc oscbench::follower_bases {} {
    return {v(xbuf.bp) v(xbuf.bn)}
}

# Base-collector junctions held below forward bias, the pair's and the followers' with the
# core's detectors and clamp: device -> {base collector}
proc oscbench::junctions {} {
    set core xosc.xcore
    lassign [follower_bases] followerP followerN
    return [dict create \
        $core.xq_p [list v($core.base_p) v(tp)] \
        $core.xq_n [list v($core.base_n) v(tn)] \
        xbuf.xqfp [list $followerP v(vcc)] \
        xbuf.xqfn [list $followerN v(vcc)] \
        $core.xq_peak_p [list v($core.det_p) v(vcc)] \
        $core.xq_peak_n [list v($core.det_n) v(vcc)] \
        $core.xq_clamp [list v($core.peak) v($core.clamp_collector)]]
}

# Every sg13_lv device of the oscillator that the runs reach: device -> {d g s b}, each a
# column or 0 for ground. Of the fine cells, 0 is on and 79 off at every code but fine 80.
proc oscbench::lv_devices {} {
    set coarse xosc.xcoarse
    set result [dict create]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict set result $coarse.xs$bit [list v($coarse.a$bit) v(c$bit) v($coarse.b$bit) 0]
        dict set result $coarse.xmu$bit [list v($coarse.x$bit) v(c$bit) v($coarse.vmid) v(vdd)]
        dict set result $coarse.xmd$bit [list v($coarse.x$bit) v(c$bit) 0 0]
    }
    foreach cell {0 79} {
        dict set result xosc.xfine.xcell$cell.xs \
            [list v(xosc.xfine.xcell$cell.a) v(f$cell) v(xosc.xfine.xcell$cell.b) 0]
    }
    dict set result xosc.xcore.xm_off [list v(xosc.xcore.tbase) v(xosc.xcore.en_b) 0 0]
    dict set result xosc.xcore.xm_clamp [list v(xosc.xcore.clamp_emitter) v(vco_en) v(xosc.xcore.temit) 0]
    return $result
}

# A column of the waves file, or a constant
proc oscbench::terminal {waves name} {
    if {[string is double -strict $name]} {
        return $name
    }
    return [dict get $waves $name]
}

# Frequency, swing and device limits of one finished run, and the swing of its first cycle
proc oscbench::measure_run {path run} {
    variable cycles
    variable emitters
    set settle [dict get $run settle]
    set waves [measure::read_waves [file join $path [dict get $run label].txt]]
    set times [dict get $waves time]
    set tank [dict get $waves v(tank)]
    set result [dict create \
        frequency [osc::tank_frequency $times $tank $settle $cycles] \
        swing [osc::swing $times $tank $settle] \
        first [lindex [osc::cycle_swings $times $tank] 0 1]]

    set columns [limit_columns]
    set worst {}
    foreach pair [dict get $columns vbe_reverse] {
        lassign $pair high low
        lappend worst [lindex [osc::window_extremes $times [difference $waves $high $low] $settle] 1]
    }
    dict set result vbe_reverse [measure::worst_of $worst]
    set worst {}
    foreach pair [dict get $columns vce] {
        lassign $pair high low
        lappend worst [lindex [osc::window_extremes $times [difference $waves $high $low] $settle] 1]
    }
    dict set result vce [measure::worst_of $worst]

    # forward base-collector bias
    set forward {}
    dict for {device pins} [junctions] {
        lassign $pins base collector
        lappend forward [list $device [osc::forward_peak $times [terminal $waves $base] [terminal $waves $collector] $settle]]
    }
    dict set result vbc_forward $forward

    # sg13_lv: every terminal against ground and every pair of terminals
    set lows {}
    set highs {}
    set spreads {}
    dict for {device pins} [lv_devices] {
        set terminals [dict create]
        foreach pin {d g s b} name $pins {
            dict set terminals $pin [terminal $waves $name]
            if {![string is double -strict $name]} {
                lassign [osc::window_extremes $times [dict get $waves $name] $settle] bottom top
                lappend lows [list "$device $pin" $bottom]
                lappend highs [list "$device $pin" $top]
            }
        }
        lassign [osc::terminal_spread $times $terminals $settle] volts first second
        lappend spreads [list "$device $first-$second" $volts]
    }
    dict set result lv_min [osc::worst_case $lows min]
    dict set result lv_max [osc::worst_case $highs max]
    dict set result lv_pair [osc::worst_case $spreads max]

    # collector current per emitter of the switching pair
    set peaks {}
    foreach name {@q.xosc.xcore.xq_p.qnpn13g2[ic] @q.xosc.xcore.xq_n.qnpn13g2[ic]} {
        lappend peaks [lindex [osc::window_extremes $times [dict get $waves $name] $settle] 1]
    }
    dict set result ic_emitter [expr {[measure::worst_of $peaks] / $emitters}]
    return $result
}

proc oscbench::difference {waves high low} {
    return [lmap a [dict get $waves $high] b [dict get $waves $low] {expr {$a - $b}}]
}

# A probe at one condition: the kick that starts the tank at its settled swing, and the
# frequency at the probe code
proc oscbench::measure_probe {path run} {
    variable probe_kick
    set waves [measure::read_waves [file join $path [dict get $run label].txt]]
    set times [dict get $waves time]
    set tank [dict get $waves v(tank)]
    set swings [lmap cycle [osc::cycle_swings $times $tank] {lindex $cycle 1}]
    set settled [osc::settled_swing $swings]
    set first [lindex $swings 0]
    set edges [measure::crossings $times $tank 0.0 rise]
    return [dict create kick [osc::matched_kick $probe_kick $first $settled] \
        frequency [measure::frequency [lrange $edges 1 end]] first $first settled $settled]
}

# Splits runs into at most jobs sessions of neighbouring runs, in the order given
proc oscbench::batches {runs} {
    variable jobs
    set count [expr {min($jobs, [llength $runs])}]
    set result {}
    set size [expr {double([llength $runs]) / $count}]
    for {set i 0} {$i < $count} {incr i} {
        lappend result [lrange $runs [expr {round($i * $size)}] [expr {round(($i + 1) * $size) - 1}]]
    }
    return $result
}

# Waits for a session and prints each run as ngspice starts it. A run's waves are complete once
# the next run has started, so each is measured then, while ngspice goes on. A measurement that
# fails is reported once the session has ended, so that no ngspice is left running. Returns the
# log and label -> result.
proc oscbench::follow {name job runs measure} {
    lassign $job channel path
    set labels [lmap run $runs {dict get $run label}]
    set count [llength $runs]
    set results [dict create]
    set failure {}
    set offset 0
    set partial ""
    set seen 0
    fconfigure $channel -blocking 0
    while {1} {
        read $channel
        set done [eof $channel]

        # new lines of the session log
        set text ""
        if {[file isfile [file join $path ngspice.log]]} {
            set log [open [file join $path ngspice.log] r]
            fconfigure $log -translation binary
            seek $log $offset
            set text [read $log]
            close $log
        }
        incr offset [string length $text]
        set lines [split "$partial$text" \n]
        set partial [lindex $lines end]
        foreach line [lrange $lines 0 end-1] {
            if {$failure ne {} || ![regexp {^osc run (\S+)$} $line -> label]} {
                continue
            }
            if {$label ne [lindex $labels $seen]} {
                set failure [list "osc.tcl: session $name started run $label where [lindex $labels $seen] was due" {}]
                break
            }
            incr seen
            puts "session $name: run $label going ($seen of $count)"
        }
        if {$done} {
            break
        }

        while {$failure eq {} && [dict size $results] < $seen - 1} {
            set run [lindex $runs [dict size $results]]
            if {[catch {$measure $path $run} result options]} {
                set failure [list $result $options]
            } else {
                dict set results [dict get $run label] $result
            }
        }
        after 250
    }
    fconfigure $channel -blocking 1
    set log [ngspice_finish $job]
    if {$failure ne {}} {
        lassign $failure message options
        return -options [dict merge {-code error} $options] $message
    }
    if {$seen < $count} {
        error "osc.tcl: session $name ended after $seen of its $count runs"
    }
    while {[dict size $results] < $count} {
        set run [lindex $runs [dict size $results]]
        dict set results [dict get $run label] [$measure $path $run]
    }
    return [list $log $results]
}

# Time points and analysis seconds of each run of a session, from the rusage report that
# follows it: label -> {points seconds}. ngspice counts both from its last reset, so a run
# that had no reset of its own is the difference from the run before.
proc oscbench::run_costs {log labels} {
    set result [dict create]
    set blocks [lrange [regexp -all -inline -line -indices {^osc run (\S+)$} $log] 0 end]
    set starts {}
    foreach {line label} $blocks {
        lappend starts [list [string range $log {*}$label] [lindex $line 0]]
    }
    set previous {0 0.0}
    set end 0
    foreach start $starts next [lrange $starts 1 end] {
        lassign $start label from
        if {[regexp -line {^Reset re-loads circuit} [string range $log $end $from]]} {
            set previous {0 0.0}
        }
        set to [expr {$next eq {} ? [string length $log] : [lindex $next 1]}]
        set block [string range $log $from $to]
        if {![regexp -line {^Accepted timepoints = (\d+)\s*$} $block -> points]
            || ![regexp -line {^Total analysis time \(seconds\) = (\S+)\s*$} $block -> seconds]
            || ![measure::is_number $seconds]} {
            error "osc.tcl: no time points or analysis time after run $label in the session log"
        }
        lassign $previous lastPoints lastSeconds
        if {$points <= $lastPoints || $seconds <= $lastSeconds} {
            error "osc.tcl: run $label reports no time points or analysis time of its own in the session log"
        }
        dict set result $label [list [expr {$points - $lastPoints}] [expr {$seconds - $lastSeconds}]]
        set previous [list $points $seconds]
        set end $from
    }
    foreach label $labels {
        if {![dict exists $result $label]} {
            error "osc.tcl: run $label is missing from the session log"
        }
    }
    return $result
}

# Runs every batch and returns label -> result. measure is measure_run or measure_probe.
proc oscbench::run_all {name runs measure} {
    variable cpu
    variable points
    variable tails
    if {[llength $runs] == 0} {
        error "osc.tcl: session $name has no runs"
    }
    set jobs {}
    set index 0
    set batches [batches $runs]
    foreach batch $batches {
        set session ${name}_$index
        puts "session $session: [llength $batch] runs, [join [lmap run $batch {dict get $run label}] { }]"
        lappend jobs [list $session $batch [start_batch $session $batch]]
        incr index
    }
    set results [dict create]
    foreach entry $jobs {
        lassign $entry session batch job
        lassign [follow $session $job $batch $measure] log measured
        set tails [dict merge $tails [tail_currents $log]]
        lappend cpu [session_seconds $log]
        set costs [run_costs $log [lmap run $batch {dict get $run label}]]
        foreach run $batch {
            set label [dict get $run label]
            set result [dict get $measured $label]
            dict set result run $run
            dict set results $label $result
            lassign [dict get $costs $label] count seconds
            incr points $count
            puts "run $label [condition_of $run]: [format %.6f [expr {[dict get $result frequency] / 1e9}]] GHz,\
                kick [format %.1f [expr {[dict get $run kick] * 1e3}]] mV, first cycle [format %.3f [dict get $result first]] V[swing_note $result],\
                $count points in [format %.1f $seconds] s"
        }
    }
    return $results
}

proc oscbench::swing_note {result} {
    if {[dict exists $result swing]} {
        return ", swing [format %.3f [dict get $result swing]] V"
    }
    return ", settled [format %.3f [dict get $result settled]] V"
}

# Tail current at the operating point of each condition, by the label of the run that took it:
# label -> amperes
proc oscbench::tail_currents {log} {
    set result [dict create]
    foreach {line label value} [regexp -all -inline -line {^tail (\S+) = (.*)$} $log] {
        set value [string trim $value]
        if {![measure::is_number $value] || $value <= 0} {
            error "osc.tcl: tail current of $label is not a positive number: \"$value\""
        }
        dict set result $label $value
    }
    return $result
}

# Time of an ngspice session from its start, as its last rusage reports it. ngspice restarts
# its analysis time at every reset, so that figure would count only one run.
proc oscbench::session_seconds {log} {
    set times [regexp -all -inline -line {^Total elapsed time \(seconds\) = (\S+)} $log]
    if {[llength $times] == 0 || ![measure::is_number [lindex $times end]]} {
        error "osc.tcl: no elapsed time in the session log"
    }
    return [lindex $times end]
}

# Small-signal loop gain at the code with the most capacitance switched in, where the tank's
# loss is highest
proc oscbench::loop_gain {} {
    variable here
    variable cells
    set path [folder osc_loop_gain]
    write_file [file join $path codes.spice] [code_sources 127 $cells]
    set log [ngspice $path [file join $here osc loop_gain.sp]]
    set gain [meas $log loop_gain]
    if {[meas $log goff] <= 0} {
        error "osc.tcl: the tank with its core off shows no loss at its resonance"
    }
    return [list $gain [meas $log fres] [session_seconds $log]]
}

# The bench

proc oscbench::main {} {
    variable vdd
    variable vcc
    variable temp
    variable cells
    variable low
    variable high
    variable target
    variable seed
    variable checks
    variable tolerance_pct
    variable temps
    variable nominal_vdd
    variable nominal_vcc
    variable supply_scales
    variable half_steps
    variable probe_code
    variable probe_kick
    variable probe_stop
    variable drift_settle
    variable tmax
    variable carries
    variable limits
    variable cpu {}
    variable points 0
    variable tails [dict create]

    spice::init
    set vdd [setting SIGNOFF_VDD]
    set vcc [setting SIGNOFF_VCC]
    set temp [setting SIGNOFF_TEMP]

    # the drift conditions about the corner: -40, 27 and 125 C at the corner's supplies, and
    # both supply ends at its temperature
    set corner [condition $temp $vdd $vcc]
    set temperatureSet {}
    foreach hot $temps {
        lappend temperatureSet [condition $hot $vdd $vcc]
    }
    set supplySet [list $corner]
    foreach scale $supply_scales {
        lappend supplySet [condition $temp [expr {$scale * $nominal_vdd}] [expr {$scale * $nominal_vcc}]]
    }

    # the probe at the corner sets the kick
    set probe [run probe0 {*}$probe_code $corner $probe_kick $probe_stop]
    set probeResult [dict get [run_all probe [list $probe] measure_probe] probe0]
    if {![dict exists $tails probe0]} {
        error "osc.tcl: no tail current at the corner's operating point"
    }
    set tailCurrent [dict get $tails probe0]
    puts "tail: [format %.3f [expr {$tailCurrent * 1e3}]] mA at the operating point of the corner, before the clamp takes its share"
    set cornerFrequency [dict get $probeResult frequency]
    set kick [dict get $probeResult kick]
    set from [list $cornerFrequency {*}$probe_code]

    # each coarse bit alone, none and all, at both fine ends, and one mid-scale run for the
    # bend of the fine step
    set codes {}
    foreach coarse {0 1 2 4 8 16 32 64 127} {
        lappend codes [list $coarse 0] [list $coarse $cells]
    }
    lappend codes [list 0 [expr {$cells / 2}]]
    set runs {}
    foreach code $codes {
        lassign $code coarse fine
        set frequency [nominal_frequency $cornerFrequency $probe_code $coarse $fine]
        lappend runs [run c${coarse}_f$fine $coarse $fine $corner \
            [osc::scale_kick $kick $from [list $frequency $coarse $fine] $cells] [run_stop $frequency]]
    }
    set results [run_all bits $runs measure_run]
    set measured {}
    dict for {label result} $results {
        lappend measured [list [dict get $result run coarse] [dict get $result run fine] [dict get $result frequency]]
    }
    set model [osc::fit $measured $cells]
    set bands [osc::bands $model]

    # Second session: the sum checked at seeded codes, the codes in use at both ends of the
    # range for the swing, the fit's worst-overlap pair and the major carries at both fine ends,
    # and the drift at the code nearest the target. A code already run is not run again.
    set serving [osc::serving $bands $low $high]
    if {[llength $serving] == 0} {
        error "osc.tcl: no coarse code serves [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }
    set done [corner_codes $results]
    set second {}
    foreach code [osc::draw_codes $seed $checks $cells] {
        lappend second {*}[corner_runs check $code $model $kick $from done]
    }
    set ends [osc::end_codes $model $low $high]
    foreach code $ends {
        lappend second {*}[corner_runs end $code $model $kick $from done]
    }
    lassign [osc::worst_pair $bands] fitPair fitOverlap
    foreach coarse [lsort -unique -integer [list $fitPair {*}$carries]] {
        foreach code [list [list $coarse 0] [list $coarse $cells] [list [expr {$coarse + 1}] 0] [list [expr {$coarse + 1}] $cells]] {
            lappend second {*}[corner_runs pair $code $model $kick $from done]
        }
    }

    set middle [expr {$cells / 2}]
    set fixed [lindex $serving 0]
    foreach coarse $serving {
        if {abs([osc::predict $model $coarse $middle] - $target) < abs([osc::predict $model $fixed $middle] - $target)} {
            set fixed $coarse
        }
    }
    # The drift run at the corner's own condition goes first, so that it needs no reset.
    set drifts [dict create temp {} supply {}]
    set driftRuns {}
    set elsewhere {}
    foreach {kind members} [list temp $temperatureSet supply $supplySet] {
        foreach condition $members {
            lassign $condition t d c
            set label [format "drift_c%d_f%d_t%g_vcc%.4g" $fixed $middle $t $c]
            dict lappend drifts $kind $label
            if {$label in $driftRuns} {
                continue
            }
            lappend driftRuns $label
            set frequency [osc::predict $model $fixed $middle]
            set run [run $label $fixed $middle $condition \
                [osc::scale_kick $kick $from [list $frequency $fixed $middle] $cells] \
                [run_stop $frequency $drift_settle] $drift_settle]
            if {$condition eq $corner} {
                lappend second $run
            } else {
                lappend elsewhere $run
            }
        }
    }
    lappend second {*}$elsewhere
    set results [dict merge $results [run_all second $second measure_run]]

    # The overlap takes each pair from its simulated bands where all four ends were run, and
    # from the fit otherwise.
    set simulated [corner_frequencies $results]
    lassign [overlap_of $bands $simulated $cells] overlapPair overlap overlapSource

    # every run at the corner and the fit's step against the fit
    set errors {}
    dict for {label result} $results {
        if {[fit_run [dict get $result run]]} {
            lappend errors [list $label [osc::confirm $model [list [list [dict get $result run coarse] \
                [dict get $result run fine] [dict get $result frequency]]]]]
        }
    }
    lassign [osc::worst_case $errors max] fitWhere fitError

    # simulated ends of the range, which the fit must place at the same codes
    set simulated [corner_frequencies $results]
    lassign [osc::range_ends $bands $cells] topCode bottomCode
    foreach code [list $topCode $bottomCode] {
        if {![dict exists $simulated $code]} {
            error "osc.tcl: the fit puts an end of the range at coarse [lindex $code 0] fine [lindex $code 1], which was not run"
        }
    }
    set fmax [dict get $simulated $topCode]
    set fmin [dict get $simulated $bottomCode]
    dict for {code frequency} $simulated {
        if {$frequency < $fmin || $frequency > $fmax} {
            error "osc.tcl: the run at coarse [lindex $code 0] fine [lindex $code 1] lies outside the runs at the ends of the range"
        }
    }

    # fine step and band spacing from the fit
    lassign [osc::step_range $model $low $high] stepMin stepMax
    set band [osc::band_spacing $model $low $high $middle]

    # drift at the fixed code
    set drift 0.0
    set spans {}
    foreach kind {temp supply} {
        set frequencies [lmap label [dict get $drifts $kind] {dict get $results $label frequency}]
        set span [osc::drift $frequencies]
        dict set spans $kind $span
        set drift [expr {$drift + $span}]
    }
    set reach [osc::reach_margin $stepMin $half_steps $band $drift]

    # swing at the codes in use at both ends and at every corner run inside the range, device
    # limits over every run
    set inUse {}
    set all {}
    foreach figure {vbe_reverse vce ic_emitter vbc_forward lv_min lv_max lv_pair} {
        set pairs($figure) {}
    }
    dict for {label result} $results {
        set frequency [dict get $result frequency]
        set entry [list $label [dict get $result swing]]
        lappend all $entry
        set code [list [dict get $result run coarse] [dict get $result run fine]]
        set inRange [expr {$frequency >= $low && $frequency <= $high}]
        if {($inRange || $code in $ends) && [dict get $result run corner]} {
            lappend inUse $entry
        }
        foreach figure {vbe_reverse vce ic_emitter} {
            lappend pairs($figure) [list $label [dict get $result $figure]]
        }
        foreach figure {lv_min lv_max lv_pair} {
            lassign [dict get $result $figure] where value
            lappend pairs($figure) [list "$label $where" $value]
        }
        foreach entry [dict get $result vbc_forward] {
            lassign $entry device value
            lappend pairs(vbc_forward) [list "$label $device" $value]
        }
    }
    foreach code $ends {
        if {![dict exists $simulated $code]} {
            error "osc.tcl: the code in use coarse [lindex $code 0] fine [lindex $code 1] was not run"
        }
    }
    lassign [osc::worst_case $inUse min] swingWhere swingMin
    lassign [osc::worst_case $all max] swingMaxWhere swingMax
    lassign [osc::worst_case $pairs(vbe_reverse) max] vbeWhere vbe
    lassign [osc::worst_case $pairs(vce) max] vceWhere vce
    lassign [osc::worst_case $pairs(lv_min) min] lvLowWhere lvLow
    lassign [osc::worst_case $pairs(lv_max) max] lvHighWhere lvHigh
    lassign [osc::worst_case $pairs(ic_emitter) max] icWhere ic
    lassign [osc::worst_case $pairs(vbc_forward) max] vbcWhere vbc
    lassign [osc::worst_case $pairs(lv_pair) max] lvPairWhere lvPair

    puts "ends: [format %.6f [expr {$fmax / 1e9}]] GHz at coarse [lindex $topCode 0] fine [lindex $topCode 1], [format %.6f [expr {$fmin / 1e9}]] GHz at coarse [lindex $bottomCode 0] fine [lindex $bottomCode 1], simulated"
    set range [expr {[osc::term $model fine] + [osc::term $model fine2]}]
    set coarseSpan [expr {[::tcl::mathop::+ {*}[lmap bit {0 1 2 3 4 5 6} {osc::term $model bit$bit}]] + [osc::term $model bow]}]
    puts "fit: [format %.4f $fitError] % worst error at $fitWhere over [llength $errors] runs at the corner and [format %.3g [expr {$tmax * 1e12}]] ps; in 1/f^2 the fine range grows [format %.1f [expr {100.0 * [osc::term $model cross] / $range}]] % from coarse 0 to 127, and the bow is [format %.2f [expr {100.0 * [osc::term $model bow] / $coarseSpan}]] % of the coarse span"
    set runPairs [simulated_pairs $bands $simulated $cells]
    lassign [lindex [lsort -real -index 1 $runPairs] 0] leastPair leastShare
    puts "overlap: [format %.2f $overlap] % at coarse $overlapPair and [expr {$overlapPair + 1}] ($overlapSource); the fit's least [format %.2f $fitOverlap] % at coarse $fitPair and [expr {$fitPair + 1}]; least of the [llength $runPairs] pairs run in full [format %.2f $leastShare] % at coarse $leastPair and [expr {$leastPair + 1}]"
    puts "fine step: [format %.3f [expr {$stepMin / 1e6}]] to [format %.3f [expr {$stepMax / 1e6}]] MHz over coarse codes $serving"
    puts "drift at coarse $fixed fine $middle: [format %.2f [expr {[dict get $spans temp] / 1e6}]] MHz over $temps C, [format %.2f [expr {[dict get $spans supply] / 1e6}]] MHz over supply +-5 %"
    puts "reach [format %.2f [expr {[dict get $reach reach] / 1e6}]] MHz, residual [format %.2f [expr {[dict get $reach residual] / 1e6}]] MHz (band [format %.2f [expr {$band / 1e6}]] MHz), drift [format %.2f [expr {$drift / 1e6}]] MHz"
    puts "swing in use: least [format %.3f $swingMin] V at $swingWhere (codes at the ends: [join [lmap code $ends {format c%d_f%d {*}$code}] { }]); largest of all runs [format %.3f $swingMax] V at $swingMaxWhere"
    puts "limits: reverse Vbe [format %.3f $vbe] V at $vbeWhere, Vce [format %.3f $vce] V at $vceWhere, [format %.2f [expr {$ic * 1e3}]] mA per emitter at $icWhere"
    set groups {}
    foreach {name pattern} {pair "* xosc.xcore.xq_?" followers "* xbuf.*" "detectors and clamp" "* xosc.xcore.xq_??*"} {
        lassign [osc::worst_case [lsearch -all -inline -glob -index 0 $pairs(vbc_forward) $pattern] max] where value
        lappend groups "$name [format %.3f $value] V at $where"
    }
    puts "limits: forward Vbc [format %.3f $vbc] V at $vbcWhere ([join $groups {, }])"
    puts "limits: sg13_lv to ground [format %.3f $lvLow] V at $lvLowWhere, [format %.3f $lvHigh] V at $lvHighWhere"
    puts "limits: sg13_lv between terminals [format %.3f $lvPair] V at $lvPairWhere"
    puts "session loop_gain: AC run at coarse 127 fine $cells"
    lassign [loop_gain] gain resonance cpuGain
    lappend cpu $cpuGain
    puts "loop gain: [format %.2f $gain] at coarse 127 fine $cells, core off resonance [format %.4f [expr {$resonance / 1e9}]] GHz"
    puts "ngspice: [format %.0f [::tcl::mathop::+ {*}$cpu]] s elapsed over [llength $cpu] sessions, [dict size $results] transient runs and the probe, $points time points"

    print fmin_ghz [expr {$fmin / 1e9}]
    print fmax_ghz [expr {$fmax / 1e9}]
    print overlap_pct $overlap
    print fit_error_pct $fitError
    print step_min_mhz [expr {$stepMin / 1e6}]
    print step_max_mhz [expr {$stepMax / 1e6}]
    print drift_temp_mhz [expr {[dict get $spans temp] / 1e6}]
    print drift_supply_mhz [expr {[dict get $spans supply] / 1e6}]
    print reach_mhz [expr {[dict get $reach reach] / 1e6}]
    print reach_margin_pct [dict get $reach margin_pct]
    print swing_min_v $swingMin
    print swing_max_v $swingMax
    print vbe_reverse_v $vbe
    print vce_peak_v $vce
    print lv_min_v $lvLow
    print lv_max_v $lvHigh
    print ic_emitter_ma [expr {$ic * 1e3}]
    print vbc_forward_v $vbc
    print lv_pair_v $lvPair
    print loop_gain $gain
    print tail_ma [expr {$tailCurrent * 1e3}]

    if {$fitError > $tolerance_pct} {
        error "osc.tcl: $fitWhere misses the fit by [format %.3f $fitError] %, over $tolerance_pct %"
    }
    set misses [osc::limit_misses [dict create swing_min_v $swingMin vbe_reverse_v $vbe vce_peak_v $vce \
        ic_emitter_ma [expr {$ic * 1e3}] vbc_forward_v $vbc lv_min_v $lvLow lv_max_v $lvHigh \
        lv_pair_v $lvPair loop_gain $gain] $limits]
    if {[llength $misses] > 0} {
        error "osc.tcl: limits crossed: [join $misses {; }]"
    }
}

# Runs at the corner

# Frequencies of the runs at the corner and the fit's step: "coarse fine" -> frequency
proc oscbench::corner_frequencies {results} {
    set simulated [dict create]
    dict for {label result} $results {
        if {[fit_run [dict get $result run]]} {
            dict set simulated [list [dict get $result run coarse] [dict get $result run fine]] [dict get $result frequency]
        }
    }
    return $simulated
}

proc oscbench::corner_codes {results} {
    return [dict keys [corner_frequencies $results]]
}

# A run at the corner for a code not yet run, as a list of none or one; doneVar names the
# list of codes run or planned, which grows by this one
proc oscbench::corner_runs {kind code model kick from doneVar} {
    variable temp
    variable vdd
    variable vcc
    variable cells
    upvar 1 $doneVar done
    if {$code in $done} {
        return {}
    }
    lappend done $code
    lassign $code coarse fine
    set frequency [osc::predict $model $coarse $fine]
    return [list [run ${kind}_c${coarse}_f$fine $coarse $fine [condition $temp $vdd $vcc] \
        [osc::scale_kick $kick $from [list $frequency $coarse $fine] $cells] [run_stop $frequency]]]
}

# Pairs of adjacent codes whose four ends were all run, with their simulated overlap
proc oscbench::simulated_pairs {bands simulated cells} {
    set result {}
    foreach pair [osc::pair_overlaps [osc::simulated_bands $bands $simulated $cells]] {
        set coarse [lindex $pair 0]
        set complete 1
        foreach code [list [list $coarse 0] [list $coarse $cells] [list [expr {$coarse + 1}] 0] [list [expr {$coarse + 1}] $cells]] {
            if {![dict exists $simulated $code]} {
                set complete 0
            }
        }
        if {$complete} {
            lappend result $pair
        }
    }
    return $result
}

# Least overlap over the pairs of adjacent codes, each pair from its simulated bands where all
# four ends were run and from the fit otherwise: {coarse share source}
proc oscbench::overlap_of {bands simulated cells} {
    set shares [dict create]
    foreach pair [osc::pair_overlaps $bands] {
        dict set shares [lindex $pair 0] [list [lindex $pair 1] fit]
    }
    foreach pair [simulated_pairs $bands $simulated $cells] {
        dict set shares [lindex $pair 0] [list [lindex $pair 1] simulated]
    }
    set worst {}
    dict for {coarse entry} $shares {
        lassign $entry share source
        if {$worst eq {} || $share < [lindex $worst 1]} {
            set worst [list $coarse $share $source]
        }
    }
    return $worst
}

# An error prints its trace on stdout and its message as the last line on stderr.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {oscbench::main} message]} {
        puts $::errorInfo
        flush stdout
        puts stderr $message
        exit 1
    }
}
