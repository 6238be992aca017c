#!/usr/bin/env tclsh
# truquad-clock power bench: the analog top in lock at the corner's own codes, outputs loaded

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require measure
package require spice

namespace eval power {
    namespace import ::spice::*
    variable here [file dirname [file normalize [info script]]]
    variable vdd
    variable vcc

    variable fref 312.5e6
    variable ratio 32
    variable cells 80

    # The oscillator fit follows the loop bench's, with its step and fine codes, but counts ten
    # cycles from 1.5 ns instead of thirty, which reads 0.3 MHz lower at typical (a quarter of
    # a fine step) and halves the fit's time. The transistor passes use the same step.
    variable tmax 2e-12
    variable fit_settle 1.5e-9
    variable fit_stop 2.9e-9
    variable fine_low 36
    variable fine_high 44
    variable fine_margin 8

    # where the free pass starts to look for clk_fb's first edge
    variable search 0.3e-9

    # The first compared edge is clk_fb's edge a period after the free pass's, because over the
    # cycle after the first edge the dividers' delay still grows by about 2 ps at typical and 4 ps
    # at slow. pfd_en rises a quarter period ahead of it. The window opens this far ahead of
    # it, so that it holds the PFD's pulses of that edge and not those of the next, and the
    # run ends this far after the second compared edge.
    variable enable 0.8e-9
    variable ahead 0.1e-9
    variable after 0.15e-9

    # Loop at rest, in ps: the loop bench's bound on the mean PFD error in lock, and the drift
    # over one reference cycle of a tank 6 MHz off its target. At the fit's codes the analog
    # top runs 5.6 to 6.6 MHz above the target in the window at the three corners, which the
    # loop cannot pull in within a few cycles, and its PFD error drifts 1.1 to 1.9 ps there.
    variable mean_limit 15.0
    variable drift_limit 2.0

    # Option sets of the transistor passes, in the order tried where a pass finds no operating
    # point. They are the loop bench's, with the 1 Gohm shunts moved up to second: at fast only
    # they served the free pass, after four failed tries that took six minutes. Each set is
    # tried with KLU before the default sparse solver, which took 36 % more time on the free
    # pass at typical (hand runs of the same folder, 1701 steps either way).
    variable op_settings {{gmin=1e-10 klu} gmin=1e-10 {rshunt=1e9 klu} rshunt=1e9 {gmin=1e-11 klu}
        gmin=1e-11 {gmin=1e-12 klu} gmin=1e-12 {gmin=1e-9 klu} gmin=1e-9}
}

# Codes

proc power::code_sources {coarse fine} {
    variable vdd
    variable cells
    return [spice::bank_sources $coarse $fine $vdd $cells]
}

# Oscillator fit

# First guess of the coarse code from the frequencies at codes 32 and 96, since 1/f^2 is
# linear in the coarse code
proc power::coarse_guess {upper lower target} {
    foreach name {upper lower target} {
        measure::check_number coarse_guess $name [set $name]
        if {[set $name] <= 0} {
            error "coarse_guess: $name [set $name] is not a positive frequency"
        }
    }
    if {$lower >= $upper} {
        error "coarse_guess: code 96 runs at [format %.5g $lower] Hz, not below code 32 at [format %.5g $upper] Hz"
    }
    set slope [expr {(1.0 / $lower ** 2 - 1.0 / $upper ** 2) / 64}]
    set coarse [expr {int(round(32 + (1.0 / $target ** 2 - 1.0 / $upper ** 2) / $slope))}]
    return [expr {min(max($coarse, 0), 127)}]
}

# Fine preset that reaches the target, from the frequencies at the two fine codes
proc power::fine_preset {low high target} {
    variable fine_low
    variable fine_high
    foreach name {low high target} {
        measure::check_number fine_preset $name [set $name]
        if {[set $name] <= 0} {
            error "fine_preset: $name [set $name] is not a positive frequency"
        }
    }
    set kfine [expr {($high - $low) / ($fine_high - $fine_low)}]
    if {$kfine >= 0} {
        error "fine_preset: the fine bank does not lower the frequency ([format %.5g $low] Hz at $fine_low, [format %.5g $high] Hz at $fine_high)"
    }
    return [expr {$fine_low + ($target - $low) / $kfine}]
}

# The loop bench's oscillator deck with vctrl at vcm, ten cycles counted from fit_settle
proc power::osc_run {tag coarse fine} {
    variable here
    variable tmax
    variable fit_settle
    variable fit_stop
    set path [folder osc_$tag]
    set text [code_sources $coarse $fine]
    append text ".param tune=0\n.tran 1p [off_grid $fit_stop] 0 $tmax\n"
    write_file [file join $path codes.spice] $text
    set text ".meas tran tb when v(tank)=0 rise=11 td=$fit_settle\n"
    append text ".meas tran fosc param='10/(tb-ta)'\n"
    write_file [file join $path count.spice] $text
    puts "power: fit run osc_$tag, oscillator at coarse $coarse fine $fine"
    set log [ngspice $path [file join $here loop osc_fit.sp]]
    set frequency [meas $log fosc]
    puts [format "power: osc_%s gives %.5f GHz; %s" $tag [expr {$frequency / 1e9}] [cpu_note $log]]
    return $frequency
}

# The coarse band whose fine preset lies inside the margin, as the loop bench finds it
proc power::fit {} {
    variable fref
    variable ratio
    variable cells
    variable fine_low
    variable fine_high
    variable fine_margin
    set target [expr {$ratio * $fref}]
    set middle [expr {$cells / 2}]
    set coarse [coarse_guess [osc_run coarse_32 32 $middle] [osc_run coarse_96 96 $middle] $target]
    for {set tries 0} {$tries < 3} {incr tries} {
        set low [osc_run fine_${coarse}_$fine_low $coarse $fine_low]
        set high [osc_run fine_${coarse}_$fine_high $coarse $fine_high]
        set preset [fine_preset $low $high $target]
        if {$preset >= $fine_margin && $preset <= $cells - $fine_margin} {
            return [list $coarse [expr {int(round($preset))}] $preset]
        }

        # a set fine bit lowers the frequency, and so does a higher coarse code
        set coarse [expr {min(max($coarse + ($preset < $fine_margin ? -1 : 1), 0), 127)}]
    }
    error "power.tcl: no coarse band holds [format %.4f [expr {$target / 1e9}]] GHz with the fine code inside $fine_margin to [expr {$cells - $fine_margin}]"
}

# Passes of the analog top

proc power::pass_files {path coarse fine parameters tstop measure} {
    variable here
    variable tmax
    variable fref
    set lines [list ".param tref=[format %.9e [expr {1.0 / $fref}]]"]
    dict for {name value} $parameters {
        lappend lines ".param $name=[format %.6e $value]"
    }
    lappend lines ".tran 1p [format %.6e $tstop] 0 $tmax"
    write_file [file join $path run.spice] "[join $lines \n]\n"
    write_file [file join $path codes.spice] [code_sources $coarse $fine]
    file copy -force [file join $here power $measure] [file join $path measure.spice]
}

# The stop time lies off the 2 ps grid: a run of the loop bench that stopped on it took a last
# step of 2.5e-24 s and failed with a timestep too small.
proc power::off_grid {time} {
    return [expr {round($time * 1e12) * 1e-12 + 0.9013e-12}]
}

# Free pass: clk_fb's edge, then the reference's one edge, with pfd_en low throughout. The
# deck stops once it has both.
proc power::free_pass {coarse fine} {
    variable op_settings
    variable here
    variable search
    variable fref
    set finish [off_grid [expr {$search + 3.2 / $fref}]]
    set path [folder free]
    set held [expr {2 * $finish}]
    pass_files $path $coarse $fine \
        [dict create tsearch $search tsource $held tenable $held tfinish $finish] \
        $finish free.spice
    puts [format "power: free pass of the analog top at coarse %d fine %d, to clk_fb's second rising edge after %.2f ns" \
        $coarse $fine [expr {$search * 1e9}]]
    set log [ngspice_finish_options [ngspice_start_options $path [file join $here power top.sp] $op_settings]]
    set facts [dict create options [options_used $path]]
    foreach name {fb_low fb_first fb_rise ref_source ref_rise} {
        dict set facts $name [meas $log $name]
    }
    puts [format "power: free pass: clk_fb low from %.4f ns, rising at %.4f and %.4f ns; clk_ref rising at %.4f ns; %s" \
        [expr {[dict get $facts fb_low] * 1e9}] [expr {[dict get $facts fb_first] * 1e9}] [expr {[dict get $facts fb_rise] * 1e9}] \
        [expr {[dict get $facts ref_rise] * 1e9}] [cpu_note $log]]
    return $facts
}

# Times of the locked pass from the free pass. The reference is placed so that its first edge
# meets clk_fb's edge a period after the free pass's at the PFD, through the reference path's
# delay measured on the free pass's own edge.
proc power::plan {facts} {
    variable fref
    variable enable
    variable ahead
    variable after
    foreach name {fb_low fb_rise ref_source ref_rise} {
        if {![dict exists $facts $name]} {
            error "plan: the free pass gave no $name"
        }
        measure::check_number plan $name [dict get $facts $name]
    }
    set period [expr {1.0 / $fref}]
    set first [dict get $facts fb_rise]
    if {$first <= [dict get $facts fb_low]} {
        error "plan: clk_fb's edge at [format %.4g $first] s does not follow its low level at [format %.4g [dict get $facts fb_low]] s"
    }
    set delay [expr {[dict get $facts ref_rise] - [dict get $facts ref_source]}]
    if {$delay <= 0 || $delay >= $period / 2} {
        error "plan: the reference path's delay [format %.4g $delay] s is not within half a period"
    }
    set compare [expr {$first + $period}]
    return [dict create tsource [expr {$compare - $delay}] tenable [expr {$compare - $enable}] \
        tstart [expr {$compare - $ahead}] tcompare $compare delay $delay \
        tstop [off_grid [expr {$compare + $period + $after}]]]
}

# The locked pass starts as the free pass does, so it tries first the option set that served
# the free pass. Nodesets from the free pass's solution are not given: at typical they sent the
# operating point through gmin stepping to another state of ptat, with the tank 99 MHz high.
proc power::locked_pass {coarse fine plan options} {
    variable op_settings
    variable here
    variable fref
    set path [folder locked]
    pass_files $path $coarse $fine [dict filter $plan key tsource tenable tstart] [dict get $plan tstop] window.spice
    puts [format "power: locked pass of the analog top to %.3f ns, pfd_en at %.3f ns, window %.3f to %.3f ns" \
        [expr {[dict get $plan tstop] * 1e9}] [expr {[dict get $plan tenable] * 1e9}] \
        [expr {[dict get $plan tstart] * 1e9}] [expr {([dict get $plan tstart] + 1.0 / $fref) * 1e9}]]
    set settings [concat [list $options] [lsearch -all -inline -not -exact $op_settings $options]]
    set log [ngspice_finish_options [ngspice_start_options $path [file join $here power top.sp] $settings]]
    puts "power: locked pass: [cpu_note $log]"
    return $log
}

# Results

# ngspice cuts an average's interval at the end of the data without failing, so the interval
# it printed is checked against the window. Its ends fall on time points, so they may lie up
# to a step from the window's.
proc power::window_average {log name from to} {
    variable tmax
    set value [meas $log $name]
    set number {[-+0-9.eE]+}
    if {![regexp -nocase -line "^\\s*$name\\s*=\\s*\\S+\\s+from=\\s*($number)\\s+to=\\s*($number)" $log -> first last]} {
        error "measure $name gives no interval"
    }
    foreach {label printed wanted} [list start $first $from end $last $to] {
        if {![measure::is_number $printed] || abs($printed - $wanted) > $tmax * 1.001} {
            error "measure $name: its interval's $label is $printed s, not [format %.6e $wanted] s"
        }
    }
    return $value
}

# Every figure of the locked pass, each checked for failure, and the measures they come from
proc power::results {log plan} {
    variable fref
    set from [dict get $plan tstart]
    set to [expr {$from + 1.0 / $fref}]
    set results [dict create]
    foreach name {icc idd vctrl} {
        dict set results $name [window_average $log $name $from $to]
    }
    foreach name {ref_start ref_end fb_start fb_end tank_first tank_last ip_high ip_low qp_high qp_low
                  icc_ma idd_ma vcc_mw vdd_mw total_mw pfd_error_start_ps pfd_error_end_ps
                  pfd_mean_ps pfd_drift_ps fosc_ghz i_swing q_swing} {
        dict set results $name [meas $log $name]
    }
    if {[dict get $results total_mw] <= 0 || [dict get $results icc] >= 0 || [dict get $results idd] >= 0} {
        error "power.tcl: the supplies do not deliver power in the window (icc [dict get $results icc] A, idd [dict get $results idd] A)"
    }
    return $results
}

# The loop is at rest when the PFD error's mean and its drift over the window stay within bounds.
proc power::at_rest {mean drift} {
    variable mean_limit
    variable drift_limit
    measure::check_number at_rest mean $mean
    measure::check_number at_rest drift $drift
    if {abs($mean) > $mean_limit} {
        error [format "power.tcl: the loop is not at rest: mean PFD error %+.2f ps, beyond +-%g ps" $mean $mean_limit]
    }
    if {abs($drift) > $drift_limit} {
        error [format "power.tcl: the loop is not at rest: the PFD error drifts %+.2f ps over the window, beyond +-%g ps" $drift $drift_limit]
    }
    return 1
}

proc power::main {} {
    variable vdd
    variable vcc
    spice::init
    set vdd [setting SIGNOFF_VDD]
    set vcc [setting SIGNOFF_VCC]

    lassign [fit] coarse fine preset
    puts [format "power: fit: coarse %d, fine preset %.3f, held at %d" $coarse $preset $fine]
    set facts [free_pass $coarse $fine]
    set plan [plan $facts]
    set results [results [locked_pass $coarse $fine $plan [dict get $facts options]] $plan]

    # The figures are printed ahead of the rest check, so that a run that fails it still
    # shows them in its log.
    print coarse $coarse
    print fine $fine
    foreach name {total_mw vcc_mw vdd_mw icc_ma idd_ma pfd_error_start_ps pfd_error_end_ps pfd_mean_ps
                  pfd_drift_ps fosc_ghz vctrl i_swing q_swing} {
        print $name [dict get $results $name]
    }
    at_rest [dict get $results pfd_mean_ps] [dict get $results pfd_drift_ps]
}

# Run as a script, not when sourced
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch power::main message]} {
        puts $::errorInfo
        flush stdout
        puts stderr $message
        exit 1
    }
}
