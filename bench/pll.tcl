#!/usr/bin/env tclsh
# truquad-clock loop bench: block fits, the behavioural loop and the whole transistor loop

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require measure
package require spice
package require loopmodel
package require noise

namespace eval pll {
    namespace import ::spice::*
    variable root [pwd]
    variable here [file dirname [file normalize [info script]]]
    variable run
    variable vdd
    variable vcc

    # reference and division
    variable fref 312.5e6
    variable ratio 32
    variable step 40e-12

    # every transient that measures or presets a frequency uses this step
    variable tmax 2e-12

    # fine codes of the two oscillator points that give the fine step
    variable fine_low 36
    variable fine_high 44

    # fine bank
    variable cells 80

    # reference cycles of the settling run after the step, and of the run on transistors alone
    variable after_step 100
    variable cycles 10

    # reference cycles in lock ahead of the step, in the run on transistors alone and in the
    # model's step run
    variable inlock 5

    # the agreement's baseline before the step, and the edges at the end that give each slope
    variable baseline 2
    variable slope_samples 5

    # maximum step of the settling run, whose oscillator and dividers are behavioural
    # Its oscillator integrates its phase and loses no frequency at any step, so the step only
    # has to follow vctrl between the pump's pulses (R Cr about 3 ns). At typical a 100 ps step
    # gave the figures of a 50 ps one within 0.03 ps and 0.05 ns under trtol 1, but under the
    # deck's trtol of 7 (with reltol 3e-4) it stopped in ptat's core 1 ns into the run.
    variable tmax_settle 50e-12

    # gmin of the transistor decks, in the order tried where a run finds no operating point
    # The last set puts 1 Gohm from every node to ground, 2.6 nA at most, under which source
    # stepping completed for the settling deck at fast where every gmin failed.
    variable op_settings {gmin=1e-10 gmin=1e-11 gmin=1e-12 gmin=1e-9 rshunt=1e9}

    # ngspice lowers trtol to 1 wherever XSPICE devices are present, and the settling run, with
    # the logic and its bridges, ran every edge of the transistor blocks at a few picoseconds a
    # step. Its sets put back SPICE's 7 (xtrtol), which took it from 60,000 time points to 36,000
    # at typical. The bridges then find their thresholds within a longer step, which moves the
    # logic's own edges by up to that step, and every figure is read from analog waves. Under 7
    # ptat's core stopped the run at typical with a timestep too small, and under 3 the deck went
    # through at all three corners, so 3 is used. A run that still stops is made again under the
    # plain sets.
    variable settle_settings [lmap set $op_settings {string cat $set " xtrtol=3"}]

    # The transistor run solves with KLU, 17 % faster than Sparse in its transient at typical.
    # Its first set halves gmin at each step of the stepping, where ngspice divides it by ten,
    # because with tenfold steps every KLU set failed at fast. Newton from zero never converges
    # in this deck, so noopiter skips it. KLU moves which set finds an operating point, so the
    # older sets follow.
    variable cycle_settings [concat [list "gmin=1e-10 gminfactor=2 noopiter klu"] \
        [lmap set $op_settings {string cat $set " klu"}] $op_settings]
}

proc pll::logic_files {path} {
    variable root
    file copy [need [file join $root model pll_ctrl_dig.spice]] $path
    file copy [need [file join $root build cosim pll_ctrl_cosim.vvp]] $path
}

# Sources

# Register writes, one 24-bit word each: address in bits 21:16, data below. FINE holds the
# code in 7.8 fixed point.
proc pll::writes {path coarse fine ctrl} {
    variable cells
    set code [expr {int(round($fine * 256.0))}]
    if {$code < 128 || $code > $cells * 256 - 128} {
        error "pll.tcl: fine preset $fine is outside the accumulator's range"
    }
    set lines [list \
        [format %06x [expr {(0x01 << 16) | 0x8000 | $coarse}]] \
        [format %06x [expr {(0x02 << 16) | $code}]] \
        [format %06x [expr {(0x00 << 16) | $ctrl}]]]
    write_file [file join $path writes.hex] "[join $lines \n]\n"
}

# Reference from a list of rising-edge times, 30 ps edges, high for half a period.
# low and high are the open-circuit levels of each side; rows name the nodes. With a rise
# time the levels ramp up from 0 V along with the supplies.
proc pll::reference {path edges low high nodes {rise 0}} {
    variable fref
    set half [expr {0.5 / $fref}]
    set ramp 30e-12
    set positive [list 0 $low]
    set negative [list 0 $high]
    if {$rise > 0} {
        set positive [list 0 0 $rise $low]
        set negative [list 0 0 $rise $high]
    }
    foreach edge $edges {
        foreach {time level} [list [expr {$edge - $ramp / 2}] 0 [expr {$edge + $ramp / 2}] 1 \
                                  [expr {$edge + $half - $ramp / 2}] 1 [expr {$edge + $half + $ramp / 2}] 0] {
            lappend positive [format %.6e $time] [expr {$level ? $high : $low}]
            lappend negative [format %.6e $time] [expr {$level ? $low : $high}]
        }
    }
    set text ""
    lassign $nodes plus minus
    append text "vrefp ${plus}_source 0 pwl([join $positive])\n"
    append text "rrefp ${plus}_source $plus 50\n"
    if {$minus ne ""} {
        append text "vrefn ${minus}_source 0 pwl([join $negative])\n"
        append text "rrefn ${minus}_source $minus 50\n"
    }
    write_file [file join $path reference.spice] $text
}

proc pll::periodic {first count} {
    variable fref
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {$first + $index / $fref}]
    }
    return $edges
}

proc pll::reference_for {path kind edges {rise 0}} {
    variable vcc
    variable vdd
    if {$kind eq "transistor"} {
        reference $path $edges [expr {$vcc - 0.5}] [expr {$vcc - 0.3}] {refp refn} $rise
    } else {
        reference $path $edges 0 $vdd {clk_ref {}}
    }
}

# Waveforms

proc pll::column {waves name} {
    if {![dict exists $waves $name]} {
        error "pll.tcl: the waveform file has no column $name"
    }
    return [dict get $waves $name]
}

proc pll::rising {waves name level} {
    return [measure::crossings [column $waves time] [column $waves $name] $level rise]
}

# The time at which a logic output first rises, or an error. The bridges show an unknown
# logic level at vdd/2, so a logic output counts as high only from 0.75 vdd.
proc pll::first_rise {waves name} {
    variable vdd
    set edges [rising $waves $name [expr {0.75 * $vdd}]]
    return [lindex $edges 0]
}

proc pll::mean_between {waves name from to} {
    set sum 0.0
    set count 0
    foreach time [column $waves time] value [column $waves $name] {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "pll.tcl: no samples of $name between $from and $to"
    }
    return [expr {$sum / $count}]
}

proc pll::edges_between {edges from to} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    return $kept
}

# Index of the last edge at or before time
proc pll::last_before {edges time} {
    set found -1
    set index 0
    foreach edge $edges {
        if {$edge <= $time} {
            set found $index
        }
        incr index
    }
    if {$found < 0} {
        error "pll.tcl: no edge before [format %.3e $time]"
    }
    return $found
}

# Oscillator at fixed codes

proc pll::code_sources {coarse fine} {
    variable vdd
    variable cells
    return [bank_sources $coarse $fine $vdd $cells]
}

# Codes, vctrl offset from vcm, the run length and the cycles counted from 1.5 ns, for
# bench/loop/osc_fit.sp. The run leaves room for the count down to 8.4 GHz, below every band
# that the fits visit.
proc pll::osc_sources {path coarse fine tune {cycles 20}} {
    variable tmax
    set text [code_sources $coarse $fine]
    append text ".param tune=$tune\n"
    append text ".tran 1p [format %.4g [expr {1.5e-9 + ($cycles + 1) / 8.4e9}]] 0 $tmax\n"
    write_file [file join $path codes.spice] $text
    set text ".meas tran tb when v(tank)=0 rise=[expr {$cycles + 1}] td=1.5n\n"
    append text ".meas tran fosc param='$cycles/(tb-ta)'\n"
    write_file [file join $path count.spice] $text
}

# Frequencies of (coarse fine tune) points over cycles tank cycles, up to job_count runs at a
# time, or one after another with the script between evaluated after each
proc pll::osc_batch {tag points {between {}} {cycles 20}} {
    variable here
    set runs {}
    set index 0
    foreach point $points {
        lassign $point coarse fine tune
        set path [folder osc_${tag}_$index]
        osc_sources $path $coarse $fine $tune $cycles
        lappend runs [list $path "coarse $coarse, fine $fine, vctrl [format %+.3f $tune] V from vcm, $cycles cycles"]
        incr index
    }
    set results {}
    foreach log [fit_runs $runs [file join $here loop osc_fit.sp] $between] {
        lappend results [meas $log fosc]
    }
    return $results
}

# Runs of one deck in their folders ({path what}), up to job_count at a time, or one at a time
# with the script between evaluated after each. The logs come back in the runs' order.
proc pll::fit_runs {runs deck {between {}}} {
    set limit [expr {$between eq "" ? [job_count] : 1}]
    set started {}
    set logs {}
    while {[llength $logs] < [llength $runs]} {
        while {[llength $started] < [llength $runs] && [llength $started] - [llength $logs] < $limit} {
            lassign [lindex $runs [llength $started]] path what
            puts "fit: [file tail $path] starts ($what)"
            lappend started [ngspice_start $path [expr {$deck eq "" ? [file join $path deck.sp] : $deck}]]
        }
        lappend logs [ngspice_finish [lindex $started [llength $logs]]]
        if {$between ne ""} {
            uplevel #0 $between
        }
    }
    return $logs
}

# ngspice runs at a time, from PLL_JOBS; one unless asked, since signoff runs the benches side
# by side, about one a core
proc pll::job_count {} {
    if {![info exists ::env(PLL_JOBS)] || $::env(PLL_JOBS) eq ""} {
        return 1
    }
    set jobs $::env(PLL_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "pll.tcl: PLL_JOBS must be a count of runs, got \"$jobs\""
    }
    return $jobs
}

# Oscillator facts at the corner: the coarse band that holds the target, the fine preset
# that reaches it, and the gains about that point. 1/f^2 is linear in the coarse code, so
# two codes across the bank give the first guess.
proc pll::osc_fit {} {
    return [osc_band {*}[osc_coarse]]
}

# First guess of the coarse code, with the frequencies at codes 32 and 96. A band is about
# 17 MHz wide, so ten cycles serve here.
proc pll::osc_coarse {} {
    variable fref
    variable ratio
    variable cells
    set target [expr {$ratio * $fref}]
    set middle [expr {$cells / 2}]
    lassign [osc_batch coarse [list [list 32 $middle 0] [list 96 $middle 0]] {} 10] upper lower
    set slope [expr {(1.0 / $lower ** 2 - 1.0 / $upper ** 2) / 64}]
    set coarse [expr {int(round(32 + (1.0 / $target ** 2 - 1.0 / $upper ** 2) / $slope))}]
    return [list [expr {min(max($coarse, 0), 127)}] $upper $lower]
}

# The band, fine preset and gains from the first guess on. With a script in between, the
# runs go one at a time.
proc pll::osc_band {coarse upper lower {between {}}} {
    variable fref
    variable ratio
    variable fine_low
    variable fine_high
    variable cells
    set margin 8
    set top [expr {$cells - $margin}]
    set target [expr {$ratio * $fref}]

    set fine {}
    for {set tries 0} {$tries < 3} {incr tries} {
        set coarse [expr {min(max($coarse, 0), 127)}]
        lassign [osc_batch fine [list [list $coarse $fine_low 0] [list $coarse $fine_high 0]] $between] low high
        set kfine [expr {($high - $low) / ($fine_high - $fine_low)}]
        set ::pll::kfine_fit $kfine
        if {$kfine >= 0} {
            error "pll.tcl: the fine bank does not lower the frequency at coarse code $coarse"
        }
        set fine [expr {$fine_low + ($target - $low) / $kfine}]
        if {$fine >= $margin && $fine <= $top} {
            break
        }

        # a set fine bit lowers the frequency, and so does a higher coarse code
        incr coarse [expr {$fine < $margin ? -1 : 1}]
        set fine {}
    }
    if {$fine eq ""} {
        error "pll.tcl: no coarse band holds [format %.4f [expr {$target / 1e9}]] GHz with the fine code inside $margin to $top"
    }

    lassign [osc_batch kvp [list [list $coarse [expr {int(round($fine))}] -0.05] \
                                 [list $coarse [expr {int(round($fine))}] 0.05]] $between] down up
    return [dict create coarse $coarse fine $fine fpre $target kvp [expr {($up - $down) / 0.1}] \
        kfine $kfine kcoarse [expr {($lower - $upper) / 64}] cpre $coarse npre $fine]
}

# Pump and PFD at the corner

proc pll::pump_fit {{between {}}} {
    variable here
    set runs {}
    foreach name {pump_tran pump_ac var_ac} what {{PFD and pump transient} {pump AC with the varactor} {varactor AC}} {
        set path [folder $name]
        file copy [file join $here loop $name.sp] [file join $path deck.sp]
        lappend runs [list $path $what]
    }
    set logs [fit_runs $runs {} $between]
    lassign $logs tran ac load
    set fit [dict create]
    foreach name {ipup ipdn tpfd treset tnet} {
        dict set fit $name [meas $tran $name]
    }
    foreach name {r pole} {
        dict set fit $name [meas $ac $name]
    }
    dict set fit vcm [meas $ac vrest]
    dict set fit cvar [meas $load cvar]
    dict set fit cr [expr {1.0 / (2 * acos(-1) * [dict get $fit r] * [dict get $fit pole])}]
    foreach name {ipup ipdn r tpfd treset cvar} {
        if {[dict get $fit $name] <= 0} {
            error "pll.tcl: the pump fit gives $name = [dict get $fit $name]"
        }
    }
    return $fit
}

# Loops driven by the logic: the behavioural model and the settling run

proc pll::logic_parameters {osc pump} {
    variable vcc
    set parameters [dict create]
    foreach name {fpre kvp kfine kcoarse npre cpre} {
        dict set parameters $name [dict get $osc $name]
    }
    dict set parameters vpre [dict get $pump vcm]
    foreach name {ipup ipdn r cr vcm tpfd treset cvar} {
        dict set parameters $name [dict get $pump $name]
    }

    # The logic takes bb half a reference period after the sampler's edge, so any sampler
    # delay below 1.6 ns gives the same decisions.
    dict set parameters tbb 100e-12
    dict set parameters skew 0.0

    # CML levels of the behavioural divided clock in the settling run
    dict set parameters vtop $vcc
    dict set parameters vswing 0.4
    return $parameters
}

proc pll::deck_of {kind} {
    variable here
    variable root
    return [dict get [dict create \
        model [file join $root model loop.sp] \
        settle [file join $here loop pll_settle.sp] \
        whole [file join $here loop pll_tran.sp] \
        cycles [file join $here loop pll_cycles.sp] \
        step [file join $here loop model_step.sp]] $kind]
}

proc pll::pass_files {kind path coarse fine ctrl edges tstop parameters} {
    variable tmax
    variable tmax_settle
    writes $path $coarse $fine $ctrl
    reference_for $path [expr {$kind eq "model" ? "logic" : "transistor"}] $edges
    logic_files $path
    set step [expr {$kind eq "settle" ? $tmax_settle : $tmax}]
    set text ".param tstop=$tstop\n.tran 1p $tstop 0 $step\n"
    write_file [file join $path [expr {$kind eq "model" ? "tran.spice" : "run.spice"}]] $text
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    write_file [file join $path model_params.spice] "[join $lines \n]\n"
}

# ngspice can print two time points alike where a step is shorter than its digits, so only
# the later row of each such pair is kept.
proc pll::waves_of {path} {
    set waves [measure::read_waves [file join $path waves.txt]]
    set keep {}
    set previous {}
    set index 0
    foreach time [column $waves time] {
        if {$previous ne "" && $time <= $previous} {
            lset keep end $index
        } else {
            lappend keep $index
        }
        set previous $time
        incr index
    }
    if {[llength $keep] == $index} {
        return $waves
    }
    dict for {name values} $waves {
        dict set waves $name [lmap row $keep {lindex $values $row}]
    }
    return $waves
}

# Free-running pass: the logic writes the presets and leaves pfd_en low
proc pll::free_pass {kind coarse fine parameters} {
    variable fref
    set tstop 200e-9
    set edges [periodic 1e-9 [expr {int($tstop * $fref) + 2}]]
    set path [folder ${kind}_free]
    pass_files $kind $path $coarse $fine 0x0 $edges $tstop $parameters
    return [list $edges [ngspice_start $path [deck_of $kind]]]
}

proc pll::free_facts {waves} {
    variable vdd
    set half [expr {$vdd / 2}]
    return [dict create written [first_rise $waves v(wdone)] \
        ref [rising $waves v(clk_ref) $half] fb [rising $waves v(clk_fb) $half]]
}

# Delay of the reference, less than a period, that puts its edge at tref exactly the step
# ahead of a feedback edge
proc pll::delay_to_step {tref fb} {
    variable fref
    variable step
    foreach edge $fb {
        if {$edge - $step >= $tref} {
            set delta [expr {$edge - $step - $tref}]
            if {$delta >= 1.0 / $fref} {
                break
            }
            return $delta
        }
    }
    error "pll.tcl: no feedback edge within a period after [format %.4e $tref] in the free pass"
}

# The edges from index on, moved later by delta
proc pll::delayed {edges index delta} {
    set moved {}
    set count 0
    foreach edge $edges {
        lappend moved [expr {$count >= $index ? $edge + $delta : $edge}]
        incr count
    }
    return $moved
}

# Reference edges for the locked pass. The period that ends a clk_ctrl cycle before the
# CTRL write is lengthened by delta, so that the first pair of edges the PFD compares after
# pfd_en has the feedback edge late by exactly the step.
proc pll::schedule {facts source} {
    variable fref
    variable after_step
    set period [expr {1.0 / $fref}]
    set ref [dict get $facts ref]
    set write [last_before $ref [dict get $facts written]]
    set first [expr {$write + 1}]
    if {$first + 1 >= [llength $ref]} {
        error "pll.tcl: the free pass ended before its first compared edge"
    }
    set tref [lindex $ref $first]
    set delta [delay_to_step $tref [dict get $facts fb]]
    set edges [delayed $source [last_before $source [lindex $ref [expr {$write - 4}]]] $delta]
    set tstep [expr {$tref + $delta}]
    set tstop [expr {$tstep + ($after_step + 0.5) * $period}]
    while {[lindex $edges end] < $tstop + $period} {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return [dict create edges $edges tstep $tstep tstop $tstop delta $delta]
}

# Phase error at every reference edge from the first one after pfd_en, from the PFD's inputs.
# The step falls inlock edges after that one (the cycles in lock before it), and times count
# from it. An edge within 0.15 ns of the run's end may lack its feedback edge and is left out.
proc pll::response {waves {inlock 0}} {
    variable vdd
    set half [expr {$vdd / 2}]
    set end [expr {[lindex [column $waves time] end] - 0.15e-9}]
    set ref [edges_between [rising $waves v(clk_ref) $half] [first_rise $waves v(pfd_en)] 1]
    set ref [edges_between $ref 0 $end]
    if {[llength $ref] <= $inlock} {
        error "pll.tcl: the run holds [llength $ref] reference edges after pfd_en, none at the step"
    }
    set tstep [lindex $ref $inlock]
    set pairs [measure::phase_errors $ref [rising $waves v(clk_fb) $half]]
    set times {}
    set errors {}
    foreach pair $pairs {
        lassign $pair time error
        lappend times [expr {$time - $tstep}]
        lappend errors $error
    }
    return [dict create times $times errors $errors ref $ref pairs $pairs waves $waves tstep $tstep \
        inlock $inlock]
}

# Gear's frequency loss at the settling run's maximum step, from the oscillator alone, and the
# pre-warp that takes it out. The oscillator integrates its phase, so the loss should read zero,
# and the second run checks that it does.
proc pll::settle_warp {fpre} {
    variable here
    variable tmax_settle
    set warp [prewarp settle_warp [file join $here loop osc_gear.sp] $fpre $tmax_settle]
    puts "settling run: gear loses [format %.1f [expr {$warp * 1e6}]] ppm of the oscillator's frequency at a [format %.0f [expr {$tmax_settle * 1e12}]] ps step, and the run is pre-warped by as much"
    return $warp
}

# The settling run needs no free pass: its behavioural oscillator is held until a quarter period
# before the first compared edge, then released at the phase that brings its first rising edge
# late by the step. The CTRL write falls on the same reference edge as in the model's free pass.
proc pll::settle_pass {coarse fine parameters model} {
    variable settle_settings
    variable fref
    variable ratio
    variable step
    variable after_step
    set period [expr {1.0 / $fref}]
    set first [lindex [dict get $model source] [expr {[dict get $model write] + 1}]]
    set omega [expr {2 * acos(-1) * [dict get $parameters fpre] / $ratio}]
    dict set parameters tstart [expr {$first + $step - 0.25 * $period}]
    dict set parameters phase0 [expr {2 * acos(-1) - 0.25 * $omega * $period}]
    dict set parameters warp [settle_warp [dict get $parameters fpre]]
    set tstop [expr {$first + $after_step * $period + 0.3e-9}]
    set edges [periodic 1e-9 [expr {int(($tstop - 1e-9) * $fref) + 2}]]
    set path [folder settle_locked]
    pass_files settle $path $coarse $fine 0x9 $edges $tstop $parameters
    puts "settling run: starts in settle_locked, [format %.1f [expr {$tstop * 1e9}]] ns with the oscillator released at [format %.1f [expr {[dict get $parameters tstart] * 1e9}]] ns"
    return [ngspice_start_options $path [deck_of settle] $settle_settings]
}

# signoff takes a printed ngspice error as the bench's own failure, so the line names the stop
# and the log that holds it, without ngspice's words.
proc pll::settle_note {log} {
    if {![regexp -nocase {time = ([0-9.eE+-]+)} $log -> stop]} {
        set stop "an unread time"
    } else {
        set stop "$stop s"
    }
    return "settling run: stopped under trtol 3 at $stop (ngspice.trtol3.log), running again under trtol 1"
}

# The settling run's log. A timestep too small under trtol 3 runs the deck once more under the
# plain sets.
proc pll::settle_finish {job} {
    variable op_settings
    if {![catch {ngspice_finish_options $job} log]} {
        return $log
    }
    if {![string match -nocase "*timestep too small*" $log]} {
        error $log
    }
    set path [lindex $job 1]
    file rename -force [file join $path ngspice.log] [file join $path ngspice.trtol3.log]
    puts [settle_note $log]
    return [ngspice_finish_options [ngspice_start_options $path [file join $path deck.sp] $op_settings]]
}

proc pll::locked_pass {kind coarse fine parameters plan} {
    set path [folder ${kind}_locked]
    pass_files $kind $path $coarse $fine 0x9 [dict get $plan edges] [dict get $plan tstop] $parameters
    return [ngspice_start $path [deck_of $kind]]
}

# Ten reference cycles on transistors alone

# Codes held at the preset, pfd_en rising at enable, for bench/loop/pll_cycles.sp. With a start
# code, the fine bits that differ from it switch 0.1 ns into the run.
proc pll::cycle_sources {path coarse fine enable tstop {start {}}} {
    variable vdd
    variable tmax
    set text [code_sources $coarse $fine]
    if {$start ne "" && $start != $fine} {
        set moved ""
        foreach line [split [string trimright $text \n] \n] {
            if {[regexp {^vf(\d+) } $line -> index]
                && ($index < $start) != ($index < $fine)} {
                set from [expr {$index < $start ? $vdd : 0}]
                set to [expr {$index < $fine ? $vdd : 0}]
                set line "vf$index f$index 0 pwl(0 $from 0.1n $from 0.13n $to)"
            }
            append moved $line \n
        }
        set text $moved
    }
    if {$enable < $tstop} {
        append text "vpfd pfd_en 0 pwl(0 0 [format %.6e $enable] 0 [format %.6e [expr {$enable + 30e-12}]] $vdd)\n"
    } else {
        append text "vpfd pfd_en 0 0\n"
    }
    write_file [file join $path codes.spice] $text
    write_file [file join $path run.spice] ".tran 1p [format %.6e $tstop] 0 $tmax\n"
}

# The divided clock runs within a nanosecond of the start, so the free pass needs one reference
# edge and a period of feedback edges after it. Its stop time lies off the 2 ps grid: at 6.1 ns
# the last step came to 2.5e-24 s and ngspice stopped with a timestep too small.
proc pll::cycles_free {coarse fine} {
    variable cycle_settings
    variable fref
    set period [expr {1.0 / $fref}]
    set path [folder cycles_free]
    set source [periodic 2e-9 2]
    reference_for $path transistor $source
    cycle_sources $path $coarse $fine 1 [expr {[lindex $source 0] + $period + 0.9013e-9}]
    return [list $source [ngspice_start_options $path [deck_of cycles] $cycle_settings]]
}

# The locked pass delays the whole reference, so that its first edge, the first after pfd_en,
# meets a feedback edge; pfd_en rises half a period before it. The loop then runs in lock for
# inlock cycles, and the reference steps 40 ps earlier: from then on each edge is placed the step
# ahead of where the feedback edge would fall. The run ends just after the edge that closes the
# tenth cycle after the step.
proc pll::cycles_plan {waves source {scale 1.0}} {
    variable vdd
    variable fref
    variable cycles
    variable inlock
    variable step
    set period [expr {1.0 / $fref}]
    set half [expr {$vdd / 2}]
    set ref [rising $waves v(clk_ref) $half]
    set fb [lmap edge [rising $waves v(clk_fb) $half] {expr {$edge * $scale}}]
    set tref [lindex $ref 0]
    set delta [delay_to_step $tref $fb]
    set edges {}
    foreach edge [periodic [expr {[lindex $source 0] + $delta}] [expr {$inlock + $cycles + 2}]] {
        lappend edges [expr {[llength $edges] < $inlock ? $edge + $step : $edge}]
    }
    set tstep [expr {$tref + $delta + $inlock * $period}]
    set first [expr {$tref + $delta + ($inlock > 0 ? $step : 0)}]
    return [dict create edges $edges tstep $tstep enable [expr {$first - 0.5 * $period}] \
        tstop [expr {$tstep + $cycles * $period + 0.3e-9}] inlock $inlock]
}

# The fine code held in the transistor run, from the free pass of the same deck: its tank
# frequency at the fit's code, moved to the target by the fitted fine step. The divided clock's
# edges then come earlier or later in proportion, which is the scale returned with the code.
proc pll::cycles_preset {waves held kfine} {
    variable fref
    variable ratio
    variable cells
    set times [column $waves time]
    set frequency [measure::frequency [edges_between [rising $waves v(tank) 0] 1.5e-9 [expr {[lindex $times end] - 0.3e-9}]]]
    set code [expr {int(round($held + ($frequency - $ratio * $fref) / -$kfine))}]
    set code [expr {min(max($code, 0), $cells)}]
    set moved [expr {$frequency + $kfine * ($code - $held)}]
    return [list $code [expr {$frequency / $moved}] $frequency]
}


# The locked pass starts at the free pass's own codes, so its operating point is the free pass's
# and is found under the same options, and moves to the held fine code 0.1 ns in, while the tank
# is still building up. Operating points from the free pass's node voltages as nodesets cost
# 330 s at typical, because each Newton iteration with 1686 nodesets took 25 times as long.
proc pll::cycles_locked {coarse fine plan start options} {
    variable cycle_settings
    set path [folder cycles_locked]
    reference_for $path transistor [dict get $plan edges]
    cycle_sources $path $coarse $fine [dict get $plan enable] [dict get $plan tstop] $start
    set settings [concat [list $options] [lsearch -all -inline -not -exact $cycle_settings $options]]
    return [ngspice_start_options $path [deck_of cycles] $settings]
}

# Right count and right sign over the ten cycles after the step: 32 oscillator cycles in every
# reference cycle, and while the feedback edge is late, vctrl above its mean over the cycle
# before the step (the pump's net charge is up) and the phase error falling. The proportional
# path leaves no lasting step on vctrl, because R Cr is shorter than a reference period.
proc pll::cycles_verdict {result} {
    variable cycles
    variable ratio
    variable fref
    set waves [dict get $result waves]
    set inlock [dict get $result inlock]
    set last [expr {$inlock + $cycles}]
    if {[llength [dict get $result ref]] < $last + 1} {
        error "pll.tcl: the transistor run holds [llength [dict get $result ref]] reference edges after pfd_en, [expr {$last + 1}] needed"
    }
    set ref [lrange [dict get $result ref] $inlock $last]
    set counts [measure::cycle_counts $ref [rising $waves v(tank) 0]]
    set errors [lrange [dict get $result errors] $inlock $last]
    set first [lindex $ref 0]
    set before [expr {$first - ($inlock > 0 ? 1.0 / $fref : 0.2e-9)}]
    set rise [expr {[mean_between $waves v(xpll.vctrl) $first [lindex $ref end]]
                    - [mean_between $waves v(xpll.vctrl) $before $first]}]
    set count_ok [expr {[llength [lsearch -all -exact -not $counts $ratio]] == 0}]
    set sign_ok [expr {$rise > 0 && [lindex $errors end] < [lindex $errors 0]}]
    return [dict create counts $counts count_ok $count_ok sign_ok $sign_ok vctrl_rise $rise \
        first_ps [expr {[lindex $errors 0] * 1e12}] last_ps [expr {[lindex $errors end] * 1e12}] \
        enable_ps [expr {[lindex [dict get $result errors] 0] * 1e12}]]
}

# The transistor run's own frequency error in each cycle from pfd_en to the tenth after the
# step, with the loop's correction taken out: the tank's mean frequency less Kvp times vctrl's
# mean above vpre, the level at which the model's oscillator runs at its preset, against the
# target. vcm is not the reference, because the pump's current returns through R into vcm and
# moves it by a few millivolts, which is the loop's doing and not the tank's.
proc pll::open_loop_errors {result kvp vpre} {
    variable cycles
    variable fref
    variable ratio
    set waves [dict get $result waves]
    set last [expr {[dict get $result inlock] + $cycles}]
    set ref [lrange [dict get $result ref] 0 $last]
    if {[llength $ref] < $last + 1} {
        error "pll.tcl: the transistor run holds [llength $ref] reference edges after pfd_en, [expr {$last + 1}] needed"
    }
    set tank [rising $waves v(tank) 0]
    set offsets {}
    foreach start [lrange $ref 0 end-1] stop [lrange $ref 1 end] {
        set frequency [measure::frequency [edges_between $tank $start $stop]]
        set level [expr {[mean_between $waves v(xpll.vctrl) $start $stop] - $vpre}]
        lappend offsets [expr {$frequency - $kvp * $level - $ratio * $fref}]
    }
    return $offsets
}

# Verdicts

# Lock by the loop bench's definition over the last 64 reference cycles. Where the oscillator
# and dividers are behavioural, the divided clock is counted, once a reference cycle, over cycles
# centred on the reference edges.
proc pll::lock_of {result oscillator per_cycle} {
    variable step
    variable fref
    set waves [dict get $result waves]
    set fine [lmap value [column $waves v(nfine)] {expr {round($value * 1000) / 1000.0}}]
    set inputs [dict create ref_edges [dict get $result ref] phase_errors [dict get $result pairs] \
        osc_edges $oscillator fine_times [column $waves time] fine_counts $fine N $per_cycle \
        count_shift [expr {$per_cycle == 1 ? -0.5 / $fref : 0}]]
    set lock [measure::lock_verdict $inputs]
    set final [expr {[dict get $lock pfd_offset_ps] * 1e-12}]
    set settle [measure::settle_time [dict get $result times] [dict get $result errors] 0 \
        [expr {0.1 * $step}] $final]
    return [dict merge $lock [dict create settle_ns [expr {$settle * 1e9}]]]
}

# The logic takes bb on the falling edge of clk_ref. After the step the feedback edge is late,
# so bb must read 0 while the error is large; a reversed sampler still locks in a short run.
proc pll::sampler_check {result} {
    variable vdd
    variable fref
    set waves [dict get $result waves]
    set times [column $waves time]
    set values [column $waves v(bb)]
    set late {}
    set early {}
    set index 0
    set last [expr {[llength $times] - 1}]
    foreach error [dict get $result errors] tref [dict get $result ref] {
        set sample [expr {$tref + 0.5 / $fref}]
        while {$index < $last && [lindex $times $index+1] < $sample} {
            incr index
        }
        set bit [expr {[lindex $values $index] > $vdd / 2}]
        if {$error > 20e-12 && $bit} {
            error "pll.tcl: bb reads 1 at [format %.1f [expr {$error * 1e12}]] ps of PFD error with the feedback late; the sampler's sense is reversed"
        }
        lappend [expr {$bit ? "early" : "late"}] $error
    }
    if {[llength $late] == 0} {
        error "pll.tcl: bb never read 0 while the feedback edge was late"
    }
    set note "bb read 0 down to [format %.1f [expr {[measure::worst_of -min $late] * 1e12}]] ps"
    if {[llength $early]} {
        append note " and 1 up to [format %.1f [expr {[measure::worst_of $early] * 1e12}]] ps"
    }
    return "$note of PFD error"
}

# Modes

# ngspice runs at a time. Under signoff every bench already has its core, so the loop bench
# runs one; make loop can ask for two, and the transistor run then goes beside the rest.
proc pll::jobs {} {
    return [expr {min([job_count], 2)}]
}

proc pll::start {} {
    variable run
    variable vdd
    variable vcc
    set run [spice::init]
    set vdd [setting SIGNOFF_VDD]
    set vcc [setting SIGNOFF_VCC]
}

proc pll::fits {} {
    set osc [osc_fit]
    set pump [pump_fit]
    fit_lines $osc $pump
    return [list $osc $pump]
}

proc pll::fit_lines {osc pump} {
    puts "fit: coarse [dict get $osc coarse], fine preset [format %.3f [dict get $osc fine]], kfine [format %.4g [dict get $osc kfine]] Hz, kvp [format %.4g [dict get $osc kvp]] Hz/V, kcoarse [format %.4g [dict get $osc kcoarse]] Hz"
    puts "fit: Ip up [format %.4g [dict get $pump ipup]] A, down [format %.4g [dict get $pump ipdn]] A, R [format %.4g [dict get $pump r]] ohm, Cr [format %.4g [dict get $pump cr]] F, vcm [format %.4g [dict get $pump vcm]] V, varactor [format %.4g [dict get $pump cvar]] F, PFD [format %.3g [dict get $pump tpfd]] s, reset [format %.3g [dict get $pump treset]] s, net charge at zero error [format %.3g [dict get $pump tnet]] s of up current"
}

# Behavioural loop from the block fits, with its step response. Its free pass also gives the
# reference edge of the CTRL write, which the settling run shares.
proc pll::run_model {osc pump} {
    set parameters [logic_parameters $osc $pump]
    set coarse [dict get $osc coarse]
    set fine [dict get $osc fine]
    lassign [free_pass model $coarse $fine $parameters] source job
    ngspice_finish $job
    set facts [free_facts [waves_of [lindex $job 1]]]
    set plan [schedule $facts $source]
    set job [locked_pass model $coarse $fine $parameters $plan]
    ngspice_finish $job
    set write [last_before $source [dict get $facts written]]
    return [dict merge [response [waves_of [lindex $job 1]]] [dict create write $write source $source]]
}

# The model's free pass alone: the reference edge of the CTRL write, which the settling run and
# the model's step run share
proc pll::model_free {osc pump} {
    set parameters [logic_parameters $osc $pump]
    lassign [free_pass model [dict get $osc coarse] [dict get $osc fine] $parameters] source job
    ngspice_finish $job
    set facts [free_facts [waves_of [lindex $job 1]]]
    return [dict create write [last_before $source [dict get $facts written]] source $source]
}

# The model's answer to the same step, on the transistor run's own time axis: its reference
# edges at the PFD, pfd_en at the same instant, and the codes held as that run holds them, so
# the integral path is out of both loops. The oscillator is released with its first compared
# edge as late as the transistor run's, and nfine carries the tank's drift as a code offset,
# so that at vctrl = vpre the model runs where the tank would.
proc pll::model_step {parameters result coarse held drift} {
    variable fref
    variable ratio
    variable vdd
    variable tmax
    set period [expr {1.0 / $fref}]
    set half [expr {$vdd / 2}]
    set waves [dict get $result waves]
    set target [expr {$ratio * $fref}]
    dict set parameters fpre $target
    dict set parameters cpre $coarse
    dict set parameters npre $held
    set first [lindex [dict get $result ref] 0]
    set omega [expr {2 * acos(-1) * $target / $ratio}]
    dict set parameters tstart [expr {$first + [lindex [dict get $result errors] 0] - 0.25 * $period}]
    dict set parameters phase0 [expr {2 * acos(-1) - 0.25 * $omega * $period}]

    set path [folder model_step]
    reference_for $path logic [rising $waves v(clk_ref) $half]
    set enable [lindex [rising $waves v(pfd_en) $half] 0]
    set tstop [lindex [column $waves time] end]
    set kfine [dict get $parameters kfine]
    set points {}
    foreach {time offset} $drift {
        lappend points [format %.6e $time] [format %.9g [expr {$held + $offset / $kfine}]]
    }
    set text "vcoarse ncoarse 0 $coarse\n"
    append text "vfine nfine 0 pwl([join $points])\n"
    append text "vpfd pfd_en 0 pwl(0 0 [format %.6e [expr {$enable - 15e-12}]] 0 [format %.6e [expr {$enable + 15e-12}]] $vdd)\n"
    write_file [file join $path codes.spice] $text
    write_file [file join $path run.spice] ".tran 1p [format %.6e $tstop] 0 $tmax\n"
    set lines {}
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    write_file [file join $path model_params.spice] "[join $lines \n]\n"
    puts "model step run: starts in model_step, the behavioural loop with coarse $coarse and fine $held held, [format %.1f [expr {$tstop * 1e9}]] ns"
    set log [ngspice_finish [ngspice_start $path [deck_of step]]]
    puts "model step run: [cpu_note $log]"
    return [response [waves_of $path] [dict get $result inlock]]
}

# The tank's drift through the transistor run, as (time, frequency offset) points for the model:
# a straight line through the open-loop errors of the cycles in lock before the step, held from
# the first compared edge and carried on to the run's end. After the step vctrl moves with the
# loop's correction, and any error in the fitted Kvp would then leak that correction into the
# drift and hide it from the comparison, so those cycles are not used.
proc pll::drift_line {offsets ref inlock tstop} {
    if {$inlock < 1} {
        error "pll.tcl: no cycle in lock before the step to read the drift from"
    }
    set times {}
    foreach start [lrange $ref 0 [expr {$inlock - 1}]] stop [lrange $ref 1 $inlock] {
        lappend times [expr {($start + $stop) / 2}]
    }
    set values [lrange $offsets 0 [expr {$inlock - 1}]]
    if {[llength $values] != $inlock || [llength $times] != $inlock} {
        error "pll.tcl: [llength $values] open-loop errors before the step, $inlock needed"
    }
    set slope 0.0
    if {$inlock > 1} {
        set slope [measure::end_slope $times $values $inlock]
    }
    set meanTime [expr {[::tcl::mathop::+ {*}$times] / $inlock}]
    set meanValue [expr {[::tcl::mathop::+ {*}$values] / $inlock}]
    set first [lindex $ref 0]
    return [list 0 [expr {$meanValue + $slope * ($first - $meanTime)}] \
        $first [expr {$meanValue + $slope * ($first - $meanTime)}] \
        $tstop [expr {$meanValue + $slope * ($tstop - $meanTime)}]]
}

# Whether a run started with ngspice_start has ended, without waiting for it
proc pll::job_done {job} {
    set channel [lindex $job 0]
    fconfigure $channel -blocking 0
    read $channel
    set done [eof $channel]
    fconfigure $channel -blocking 1
    return $done
}

proc pll::model_mode {} {
    variable jitter
    lassign [fits] osc pump

    # The noise budget sets the sampler jitter that the transfer runs inject.
    set budget [noise::budget $osc $pump [job_count]]
    set jitter [expr {[dict get $budget sampler_jitter_ps] * 1e-12}]
    foreach line [split [string trim [dict get $budget report]] \n] {
        puts "noise budget: $line"
    }
    puts "noise budget: [format %.0f [dict get $budget analysis_seconds]] s of ngspice analysis"
    set parameters [model_parameters $osc $pump]
    set review [expr {[info exists ::env(PLL_REVIEW)] ? $::env(PLL_REVIEW) : ""}]
    if {$review ne ""} {
        model_review $review $parameters
        return
    }

    # The cold start needs nothing of the noise run, so it runs beside it where jobs allow.
    set case [dict create jitter $jitter overrides {}]
    lassign [model_batch [list [model_noise_run noise $parameters $case] [model_lock_run lock $parameters]]] noise lock
    set sigma [rms_error $noise]
    puts "model: the noise run's error at the sampler is [ps $sigma] ps rms with [ps $jitter] ps of injected jitter"
    set runs [model_tone_runs {} $parameters $case $sigma]
    set figures [model_figures $parameters [model_batch $runs] $sigma]
    model_report model $figures
    if {[lindex [dict get $figures bandwidth] 0] eq "error"} {
        error "pll.tcl: [lindex [dict get $figures bandwidth] 1]"
    }

    # The noise budget's own linear loop takes the injected jitter alone as the error.
    puts "model: the linear loop at the injected jitter alone gives [format %.2f [dict get [loopmodel::linear_figures [linear_loop $parameters] $jitter] peaking]] dB (noise budget: loop_peaking_db [format %.2f [dict get $budget loop_peaking_db]] dB)"
    print bw_mhz [expr {[dict get $figures bandwidth] / 1e6}]
    print peaking_bench_db [dict get $figures bench_peaking]
    print peaking_linear_db [dict get $figures linear_peaking]
    print peaking_db [dict get $figures peaking]
    lassign [dict get $lock digest] kind time
    if {$kind eq "lock"} {
        print lock_us [expr {$time * 1e6}]
    } else {
        puts "model: no lock from the cold start: $time"
    }

    print jitter_ps [dict get $budget jitter_ps]
}

# The whole transistor loop would take hours a corner, so two runs stand in for it: the
# settling run, with behavioural oscillator and dividers fitted at this corner and every other
# block on transistors, and ten reference cycles on transistors alone, started in lock.
# With one run at a time they go in that order after the fits. With two, the transistor run
# starts once the coarse band is known and keeps one core, while the fits, the model's free
# pass and the settling run share the other.
proc pll::loop_mode {} {
    variable step
    variable cycles
    variable inlock
    variable vdd
    variable cells
    variable transistor
    variable kfine_fit {}
    set jobs [jobs]
    set held [expr {$cells / 2}]

    puts "fits: the oscillator at fixed codes, then the pump and PFD, $jobs ngspice run[expr {$jobs > 1 ? "s" : ""}] at a time"
    lassign [osc_coarse] coarse upper lower
    set poll { }
    if {$jobs > 1} {
        cycles_begin $coarse $held
        set poll {pll::cycles_advance 0}
    }
    set osc [osc_band $coarse $upper $lower $poll]
    set pump [pump_fit $poll]
    fit_lines $osc $pump
    puts "model free pass: starts in model_free, for the reference edge of the CTRL write"
    set model [model_free $osc $pump]
    if {$jobs > 1} {
        cycles_advance 0
    }
    set parameters [logic_parameters $osc $pump]
    set settleJob [settle_pass [dict get $osc coarse] [dict get $osc fine] $parameters $model]
    if {$jobs > 1} {
        cycles_advance 1
    }

    set settleLog [settle_finish $settleJob]
    set settle [response [waves_of [lindex $settleJob 1]]]
    set start [lindex [dict get $settle errors] 0]
    if {abs($start - $step) > 20e-12} {
        error "pll.tcl: the settling run starts [format %.1f [expr {$start * 1e12}]] ps off instead of the step; its register writes no longer fall on the model's reference edges"
    }
    set lock [lock_of $settle [rising [dict get $settle waves] v(clk_fb) [expr {$vdd / 2}]] 1]
    set sampler [sampler_check $settle]
    puts "settling run: [cpu_note $settleLog], [options_used [lindex $settleJob 1]]"
    puts "settling run: PFD error [format %.1f [expr {$start * 1e12}]] ps at the step, peak-to-peak [format %.2f [dict get $lock pfd_pp_ps]] ps and fine span [dict get $lock fine_span] over the last 64 cycles, locked [dict get $lock locked]"
    puts "settling run: sampler $sampler"

    if {$jobs == 1} {
        cycles_begin [dict get $osc coarse] $held
        cycles_advance 1
    }
    set cycleJob [dict get $transistor job]
    set cycleLog [ngspice_finish_options $cycleJob]
    set result [response [waves_of [lindex $cycleJob 1]] $inlock]
    set check [cycles_verdict $result]
    set transistorSampler [sampler_check $result]
    set last [expr {$inlock + $cycles}]
    set ref [lrange [dict get $result ref] 0 $last]
    set offsets [open_loop_errors $result [dict get $osc kvp] [dict get $pump vcm]]
    puts "transistor run: its free pass runs at [format %.5f [expr {[dict get $transistor free] / 1e9}]] GHz with coarse code [dict get $transistor coarse] and fine code $held, so the run holds fine code [dict get $transistor preset]"
    puts "transistor run: [cpu_note $cycleLog]"
    puts "transistor run: sampler $transistorSampler"
    puts "transistor run: PFD error [join [lmap error [lrange [dict get $result errors] 0 $last] {format %.1f [expr {$error * 1e12}]}]] ps from pfd_en, the step at edge $inlock"
    puts "transistor run: counts [dict get $check counts], PFD error [format %.1f [dict get $check first_ps]] ps to [format %.1f [dict get $check last_ps]] ps in $cycles cycles, vctrl [format %.1f [expr {[dict get $check vctrl_rise] * 1e3}]] mV above its mean in the cycle before the step"
    puts "transistor run: the tank runs [join [lmap value $offsets {format %+.2f [expr {$value / 1e6}]}]] MHz from the target with the loop's correction taken out"
    set drift [lmap start [lrange $ref 0 end-1] stop [lrange $ref 1 end] {
        expr {[mean_between [dict get $result waves] v(xpll.vcm) $start $stop] - [dict get $pump vcm]}
    }]
    puts "transistor run: vcm [join [lmap value $drift {format %+.2f [expr {$value * 1e3}]}]] mV from the pump fit's in each cycle"

    set tstop [lindex [column [dict get $result waves] time] end]
    set line [drift_line $offsets $ref $inlock $tstop]
    puts "model step run: the tank's drift from the cycles in lock, [format %+.2f [expr {[lindex $line 3] / 1e6}]] MHz at the first compared edge and [format %+.2f [expr {[lindex $line 5] / 1e6}]] MHz at the end"
    set model [model_step $parameters $result [dict get $transistor coarse] [dict get $transistor preset] $line]
    puts "model step run: PFD error [join [lmap error [lrange [dict get $model errors] 0 $last] {format %.1f [expr {$error * 1e12}]}]] ps from pfd_en"
    set agreement [agreement $result $model]
    puts "agreement: [dict get $agreement note]"

    print settle_locked [dict get $lock locked]
    print cycles_count_ok [dict get $check count_ok]
    print cycles_sign_ok [dict get $check sign_ok]
    print locked [expr {[dict get $lock locked] && [dict get $check count_ok] && [dict get $check sign_ok]}]
    print settle_ns [dict get $lock settle_ns]
    print pfd_offset_ps [dict get $lock pfd_offset_ps]
    print step_gap_pct [dict get $agreement gap]
    print end_slope_gap_pct [dict get $agreement slope]
    print step_error_pct [dict get $agreement figure]
}

# The transistor run's free pass, started at the coarse code that the run will hold
proc pll::cycles_begin {coarse held} {
    variable transistor
    puts "transistor run: free pass starts in cycles_free, coarse code $coarse and fine code $held"
    lassign [cycles_free $coarse $held] source job
    set transistor [dict create stage free coarse $coarse held $held source $source job $job]
}

# Agreement of the two responses to the step, each taken from its own level before it: the
# largest gap over the cycles after the step, and the gap that their slopes over the last
# cycles would open over as many cycles again. The figure is the larger of the two.
proc pll::agreement {result model} {
    variable cycles
    variable step
    variable baseline
    variable slope_samples
    variable fref
    set inlock [dict get $result inlock]
    set last [expr {$inlock + $cycles}]
    set runs {}
    foreach run [list $result $model] {
        if {[llength [dict get $run times]] < $last + 1} {
            error "pll.tcl: a step run holds [llength [dict get $run times]] compared edges, [expr {$last + 1}] needed"
        }
        lappend runs [lrange [dict get $run times] 0 $last] [lrange [dict get $run errors] 0 $last]
    }
    set gap [measure::step_error_pct {*}$runs 0 $step $baseline]
    set slope [measure::slope_gap_pct {*}$runs 0 $step $slope_samples]
    set slopes {}
    foreach {times errors} $runs {
        lappend slopes [measure::end_slope [lrange $times end-[expr {$slope_samples - 1}] end] \
            [lrange $errors end-[expr {$slope_samples - 1}] end] $slope_samples]
    }
    set note [format "largest gap %.2f %% of the step from the mean of the last %d cycles before it; end slopes %+.3f ps a cycle on transistors and %+.3f ps a cycle in the model over the last %d edges, %.2f %% of the step over %d cycles" \
        $gap $baseline {*}[lmap value $slopes {expr {$value * 1e12 / $fref}}] \
        $slope_samples $slope $cycles]
    return [dict create gap $gap slope $slope figure [expr {max($gap, $slope)}] note $note]
}

# The transistor run's next pass once its free pass has ended and the fine step is known. With
# wait set, it waits for both.
proc pll::cycles_advance {wait} {
    variable transistor
    variable kfine_fit
    if {[dict get $transistor stage] ne "free"} {
        return
    }
    set job [dict get $transistor job]
    if {!$wait && ($kfine_fit eq "" || ![job_done $job])} {
        return
    }
    if {$kfine_fit eq ""} {
        error "pll.tcl: the transistor run has no fine step to set its preset with"
    }
    set log [ngspice_finish_options $job]
    set waves [waves_of [lindex $job 1]]
    lassign [cycles_preset $waves [dict get $transistor held] $kfine_fit] preset scale free
    set plan [cycles_plan $waves [dict get $transistor source] $scale]
    set options [options_used [lindex $job 1]]
    puts "transistor run: free pass [cpu_note $log], $options"
    puts "transistor run: locked pass starts in cycles_locked, fine code $preset held, [format %.1f [expr {[dict get $plan tstop] * 1e9}]] ns with the step at [format %.1f [expr {[dict get $plan tstep] * 1e9}]] ns"
    dict set transistor job [cycles_locked [dict get $transistor coarse] $preset $plan [dict get $transistor held] $options]
    dict set transistor stage locked
    dict set transistor preset $preset
    dict set transistor free $free
}

# The whole loop on transistors with the logic, from presets of its own free-running pass.
# It takes hours a corner, so it is a make target and not a sign-off bench.
proc pll::whole_mode {} {
    variable vdd
    lassign [fits] osc pump
    set coarse [dict get $osc coarse]
    set fine [dict get $osc fine]
    lassign [free_pass whole $coarse $fine {}] source job
    set log [ngspice_finish $job]
    set waves [waves_of [lindex $job 1]]
    set facts [free_facts $waves]
    set written [dict get $facts written]
    set cycles [edges_between [rising $waves v(tank) 0] [expr {$written - 30e-9}] $written]
    set measured [measure::frequency $cycles]
    set fine [expr {$fine + ($measured - [dict get $osc fpre]) / -[dict get $osc kfine]}]
    puts "whole run: free pass [cpu_note $log], [format %.6g $measured] Hz at the block fit's preset, fine preset now [format %.3f $fine]"

    set plan [schedule $facts $source]
    set job [locked_pass whole $coarse $fine {} $plan]
    set log [ngspice_finish $job]
    set result [response [waves_of [lindex $job 1]]]
    set lock [lock_of $result [rising [dict get $result waves] v(tank) 0] 32]
    puts "whole run: locked pass [cpu_note $log]; sampler [sampler_check $result]"
    puts "whole run: peak-to-peak [format %.2f [dict get $lock pfd_pp_ps]] ps, counts [dict get $lock count_min] to [dict get $lock count_max], fine span [dict get $lock fine_span]"
    print locked [dict get $lock locked]
    print settle_ns [dict get $lock settle_ns]
    print pfd_offset_ps [dict get $lock pfd_offset_ps]
}

# Tuning curves at the corner: every 16th coarse code at both fine ends, and vctrl across its
# range at mid-scale, four oscillator runs at a time. The table goes to tuning.txt.
proc pll::tuning_mode {} {
    variable run
    variable cells
    set points {}
    foreach coarse {0 16 32 48 64 80 96 112 127} {
        foreach fine [list 0 $cells] {
            lappend points [list $coarse $fine 0]
        }
    }
    foreach tune {-0.25 -0.125 0 0.125 0.25} {
        lappend points [list 64 [expr {$cells / 2}] $tune]
    }
    set rows {"coarse fine vctrl_offset_v frequency_hz"}
    for {set first 0} {$first < [llength $points]} {incr first 4} {
        set batch [lrange $points $first [expr {$first + 3}]]
        foreach point $batch frequency [osc_batch tuning_$first $batch] {
            lappend rows "$point $frequency"
        }
    }
    write_file [file join $run tuning.txt] "[join $rows \n]\n"
    print tuning_points [expr {[llength $rows] - 1}]
}

# Sampler offset

# Skews of the sweep, interleaved from both ends so that every decision follows one of the
# other sign
proc pll::sweep_skews {span step} {
    set skews {}
    set count [expr {int(round($span / $step))}]
    for {set index $count} {$index > 0} {incr index -1} {
        lappend skews [expr {-$index * $step}] [expr {$index * $step}]
    }
    lappend skews 0.0
    return $skews
}

# While the deck was changed, its operating point failed in ptat's core and the PFD's
# flip-flops at one corner or another under each single set of options. Each pass therefore
# tries these in order, and the sweep keeps the set that served the free pass.
proc pll::sampler_pass {name edges tstop {settings {}} {step ""}} {
    variable here
    variable tmax
    if {$settings eq ""} {
        set settings {"reltol=1e-4 gmin=1e-10" "reltol=1e-4 gmin=1e-11" "reltol=1e-4 gmin=1e-12" "reltol=1e-4 gmin=1e-9"}
    }
    if {$step eq ""} {
        set step $tmax
    }
    foreach options $settings {
        set path [folder $name]
        reference_for $path transistor $edges
        write_file [file join $path run.spice] ".options method=trap $options\n.tran 1p [format %.6e $tstop] 0 $step\n"
        if {![catch {ngspice $path [file join $here loop sampler.sp]} message]} {
            return [list [waves_of $path] $options $message]
        }
        if {![string match "*op failed*" $message] && ![string match "*operating point*" $message]} {
            error $message
        }
        puts "sampler: no operating point in $name with $options"
    }
    error "pll.tcl: no operating point in $name with any of the options tried"
}

# PFD error and bb (or another sampler's output) at every reference edge from index first on.
# The logic reads bb on the falling edge of clk_ref, so bb is taken half a period after each edge.
proc pll::sampler_samples {waves first {node v(bb)}} {
    variable vdd
    variable fref
    set half [expr {$vdd / 2}]
    set ref [lrange [rising $waves v(clk_ref) $half] $first end]
    set times [column $waves time]
    set values [column $waves $node]
    set last [expr {[llength $times] - 1}]
    set index 0
    set samples {}
    foreach pair [measure::phase_errors $ref [rising $waves v(clk_fb) $half]] {
        lassign $pair tref error
        set sample [expr {$tref + 0.5 / $fref}]
        if {$sample > [lindex $times end]} {
            break
        }
        while {$index < $last && [lindex $times $index+1] < $sample} {
            incr index
        }
        lappend samples [list $error [expr {[lindex $values $index] > $half}]]
    }
    return $samples
}

# Delays of the clk_ref and clk_fb converters, from the differential crossings at their
# inputs to their outputs at vdd/2, over the free pass's output edges after the first. Each
# output edge is paired with the last input crossing before it, because D5 can give a short
# pulse as it starts, which the converter does not pass.
proc pll::converter_delays {waves} {
    variable vdd
    set times [column $waves time]
    set half [expr {$vdd / 2}]
    set delays {}
    foreach {plus minus output} {v(rp) v(rn) v(clk_ref) v(fbp) v(fbn) v(clk_fb)} {
        set difference [lmap a [column $waves $plus] b [column $waves $minus] {expr {$a - $b}}]
        set inputs [measure::crossings $times $difference 0 rise]
        set lag [mean_lag $inputs [lrange [rising $waves $output $half] 1 end]]
        if {$lag eq ""} {
            error "pll.tcl: no input crossing before any $output edge"
        }
        lappend delays $lag
    }
    return $delays
}

# Delay of the clk_fb converter less that of the clk_ref converter
proc pll::converter_mismatch {waves} {
    lassign [converter_delays $waves] reference feedback
    return [expr {$feedback - $reference}]
}

# Mean time a differential CML input takes from -100 mV to +100 mV on its rising edges
proc pll::input_edge {waves plus minus} {
    set times [column $waves time]
    set difference [lmap a [column $waves $plus] b [column $waves $minus] {expr {$a - $b}}]
    set lag [mean_lag [measure::crossings $times $difference -0.1 rise] \
        [measure::crossings $times $difference 0.1 rise]]
    if {$lag eq ""} {
        error "pll.tcl: no rising edge of $plus - $minus from -100 to +100 mV"
    }
    return $lag
}

# Mean time from the last of the starts before each end to that end, or empty where no end
# has a start before it
proc pll::mean_lag {starts ends} {
    set sum 0.0
    set count 0
    foreach end $ends {
        set start ""
        foreach time $starts {
            if {$time < $end} {
                set start $time
            }
        }
        if {$start ne ""} {
            set sum [expr {$sum + $end - $start}]
            incr count
        }
    }
    return [expr {$count ? $sum / $count : ""}]
}

# Decision point from {error bit} samples: midway between the latest feedback edge that bb
# took as early (1) and the earliest it took as late (0)
proc pll::decision_point {samples} {
    if {[llength $samples] == 0} {
        error "pll.tcl: the sweep gave no samples"
    }
    set early {}
    set late {}
    foreach sample $samples {
        lassign $sample error bit
        lappend [expr {$bit ? "early" : "late"}] $error
    }
    if {[llength $early] == 0 || [llength $late] == 0} {
        error "pll.tcl: the sampler read [expr {[llength $late] ? 0 : 1}] at every skew of the sweep"
    }
    set earliestLate [measure::worst_of -min $late]
    set latestEarly [measure::worst_of $early]
    if {[measure::worst_of $late] < [measure::worst_of -min $early]} {
        error "pll.tcl: bb reads 1 with the feedback late and 0 with it early; the sampler's sense is reversed"
    }
    if {$earliestLate < $latestEarly} {
        error "pll.tcl: the sampler's decisions overlap from [format %.2f [expr {$earliestLate * 1e12}]] to [format %.2f [expr {$latestEarly * 1e12}]] ps"
    }
    return [dict create offset [expr {($earliestLate + $latestEarly) / 2}] \
        resolution [expr {$earliestLate - $latestEarly}]]
}

namespace eval pll {
    # Every probe of the sampler bench follows a setting edge whose feedback comes this much
    # early (bb reads 1) or late (bb reads 0), so that the probe decides after a known decision.
    variable setting 40e-12

    # The first round's probes sit about a guess at the source: the free pass's converter
    # mismatch plus guess_above. In the CI sign-off run of cb54d96 the decision points lay 0.85
    # to 1.04 ps above the mismatch at typical, 0.96 to 1.15 at slow and 0.12 to 0.31 at fast,
    # so three probes 0.78 ps apart bracket both within 0.78 ps, and three halvings then reach
    # 0.1 ps. A bracket left open steps out by step_out a round.
    variable guess_above 0.64e-12
    variable first_skews {-0.78e-12 0.0 0.78e-12}
    variable step_out 0.78e-12

    # probes a later round adds inside each bracket, and the search's end: both decision points
    # bracketed within resolution, in at most rounds transients
    variable round_probes 1
    variable resolution 0.1e-12
    variable rounds 10

    # The probe runs take steps of at most 8 ps, 200 a cycle of D5's clock, with trtol at 1 so
    # that the truncation error sets the step on the edges. At typical the whole bench then came
    # within 0.03 ps of its offset and 0.003 ps of its history at 2 ps steps, in 48 % of their
    # CPU time. Sparse took 20 % more time than KLU in a free pass, so KLU goes first.
    variable probe_step 8e-12
    variable probe_settings {"trtol=1 reltol=1e-4 gmin=1e-10 klu" "trtol=1 reltol=1e-4 gmin=1e-11 klu"
        "trtol=1 reltol=1e-4 gmin=1e-12 klu" "trtol=1 reltol=1e-4 gmin=1e-9 klu"
        "trtol=1 reltol=1e-4 gmin=1e-10" "trtol=1 reltol=1e-4 gmin=1e-11"
        "trtol=1 reltol=1e-4 gmin=1e-12" "trtol=1 reltol=1e-4 gmin=1e-9"}
}

# The first round's probes, after a 1 and after a 0 at each skew about the guess
proc pll::first_probes {mismatch} {
    variable guess_above
    variable first_skews
    measure::check_number first_probes mismatch $mismatch
    set probes {}
    foreach offset $first_skews {
        set skew [expr {$mismatch + $guess_above + $offset}]
        lappend probes [list 1 $skew] [list 0 $skew]
    }
    return $probes
}

# Reference edges of a probe run: warm edges in line with the feedback, then a setting edge and
# a probe edge for every {history skew} probe. A skew is how late the feedback edge comes, so
# the reference edge moves the other way.
proc pll::probe_edges {shift warm probes} {
    variable setting
    set edges [periodic [expr {2e-9 + $shift}] [expr {$warm + 2 * [llength $probes]}]]
    set index $warm
    foreach probe $probes {
        lassign $probe history skew
        if {$history ni {0 1}} {
            error "pll.tcl: a probe's history must be 0 or 1, not \"$history\""
        }
        lset edges $index [expr {[lindex $edges $index] + ($history ? $setting : -$setting)}]
        lset edges $index+1 [expr {[lindex $edges $index+1] - $skew}]
        incr index 2
    }
    return $edges
}

# {history skew error bit} of every probe, from the {error bit} samples of the setting and
# probe edges in turn. A setting edge that did not read its history leaves its probe unknown.
proc pll::probe_readings {samples probes} {
    if {[llength $samples] != 2 * [llength $probes]} {
        error "pll.tcl: the probe run gave [llength $samples] readings for [expr {2 * [llength $probes]}] setting and probe edges"
    }
    set readings {}
    foreach probe $probes {setting reading} $samples {
        lassign $probe history skew
        lassign $setting settingError settingBit
        if {$settingBit != $history || ($history ? $settingError >= 0 : $settingError <= 0)} {
            error "pll.tcl: the setting edge at [format %.1f [expr {$settingError * 1e12}]] ps of PFD error read $settingBit, so the probe after it does not follow a $history"
        }
        lappend readings [list $history $skew {*}$reading]
    }
    return $readings
}

# Bracket of one history's decision point from the readings so far: the reading at the latest
# skew that bb took as early and the one at the earliest skew it took as late, either empty
# while no probe has read it. Skews are the source's, because the sampler's kickback moves the
# converters' edges with its own decision, so the PFD errors of two probes close together at
# the source can straddle a gap (0.13 ps at fast for probes 0.12 ps apart).
proc pll::history_bracket {readings history} {
    set early ""
    set late ""
    set seen 0
    foreach reading $readings {
        lassign $reading probeHistory skew error bit
        if {$probeHistory != $history} {
            continue
        }
        incr seen
        if {$bit && ($early eq "" || $skew > [lindex $early 1])} {
            set early $reading
        }
        if {!$bit && ($late eq "" || $skew < [lindex $late 1])} {
            set late $reading
        }
    }
    if {$seen == 0} {
        error "pll.tcl: no probe followed a $history"
    }
    if {$early ne "" && $late ne "" && [lindex $late 1] < [lindex $early 1]} {
        error "pll.tcl: after a $history the sampler's decisions overlap from [format %.2f [expr {[lindex $late 1] * 1e12}]] to [format %.2f [expr {[lindex $early 1] * 1e12}]] ps of skew"
    }
    return [list $early $late]
}

proc pll::bracket_text {bracket} {
    lassign $bracket early late
    if {$early eq ""} {
        return [format "below %+.2f ps" [expr {[lindex $late 1] * 1e12}]]
    }
    if {$late eq ""} {
        return [format "above %+.2f ps" [expr {[lindex $early 1] * 1e12}]]
    }
    return [format "between %+.2f and %+.2f ps" [expr {[lindex $early 1] * 1e12}] [expr {[lindex $late 1] * 1e12}]]
}

# Skews of the next round for one history: count probes spread over the bracket, or stepped
# out beyond the last reading while one side is missing
proc pll::next_skews {bracket count {reach 6e-12}} {
    lassign $bracket early late
    set skews {}
    for {set index 1} {$index <= $count} {incr index} {
        if {$early eq ""} {
            lappend skews [expr {[lindex $late 1] - $reach * $index}]
        } elseif {$late eq ""} {
            lappend skews [expr {[lindex $early 1] + $reach * $index}]
        } else {
            set low [lindex $early 1]
            lappend skews [expr {$low + ([lindex $late 1] - $low) * $index / ($count + 1)}]
        }
    }
    return $skews
}

# The decision point after a 1 and after a 0 against the PFD's zero: midway between the PFD
# errors of the two probes that bracket it at the source, with the bracket's width at the
# source as its resolution and the gap between the two errors
proc pll::history_decisions {readings} {
    set decisions {}
    foreach history {1 0} {
        set samples {}
        foreach reading $readings {
            if {[lindex $reading 0] == $history} {
                lappend samples [list [lindex $reading 1] [lindex $reading 3]]
            }
        }
        if {[llength $samples] == 0} {
            error "pll.tcl: no probe followed a $history"
        }
        if {[catch {decision_point $samples} decision]} {
            error "$decision after a $history"
        }
        lassign [history_bracket $readings $history] early late
        dict set decisions $history [dict create \
            offset [expr {([lindex $early 2] + [lindex $late 2]) / 2}] \
            resolution [dict get $decision resolution] \
            gap [expr {[lindex $late 2] - [lindex $early 2]}]]
    }
    return $decisions
}

# bbpd's decision point against the PFD's zero, after a 1 and after a 0: a free pass finds
# where the feedback edges fall, and each probe run then moves the reference edges around them,
# every probe after a setting edge. Each round narrows both brackets.
proc pll::sampler_mode {} {
    variable fref
    variable setting
    variable first_skews
    variable round_probes
    variable resolution
    variable rounds
    variable probe_step
    variable probe_settings
    variable step_out
    set period [expr {1.0 / $fref}]
    set warm 1
    lassign [sampler_pass sampler_free [periodic 2e-9 4] [expr {2e-9 + 2.6 * $period}] $probe_settings $probe_step] free options log
    puts "sampler: free pass with $options, [cpu_note $log]"
    set errors [lmap sample [sampler_samples $free 1] {lindex $sample 0}]
    set shift [expr {[::tcl::mathop::+ {*}$errors] / [llength $errors]}]
    lassign [converter_delays $free] referenceDelay feedbackDelay
    set mismatch [expr {$feedbackDelay - $referenceDelay}]
    puts "sampler: converter delays [format %.2f [expr {$referenceDelay * 1e12}]] ps (clk_ref) and [format %.2f [expr {$feedbackDelay * 1e12}]] ps (clk_fb), input edges from -100 to +100 mV [format %.2f [expr {[input_edge $free v(rp) v(rn)] * 1e12}]] ps (reference) and [format %.2f [expr {[input_edge $free v(fbp) v(fbn)] * 1e12}]] ps (feedback)"

    set probes [first_probes $mismatch]
    set readings {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set edges [probe_edges $shift $warm $probes]
        set tstop [expr {[lindex $edges end] + 0.75 * $period}]
        set name sampler_round_$round
        puts "sampler: round $round, [llength $probes] probes at [join [lmap probe $probes {format {%+.2f ps after a %d} [expr {[lindex $probe 1] * 1e12}] [lindex $probe 0]}] {, }]"
        lassign [sampler_pass $name $edges $tstop [list $options] $probe_step] waves used log
        set fresh [probe_readings [sampler_samples $waves $warm] $probes]
        lappend readings {*}$fresh
        puts "sampler: round $round read [join [lmap reading $fresh {format {%d at %+.2f ps (%+.2f ps at the source)} [lindex $reading 3] [expr {[lindex $reading 2] * 1e12}] [expr {[lindex $reading 1] * 1e12}]}] {, }]; [cpu_note $log]"
        set probes {}
        foreach history {1 0} {
            set bracket [history_bracket $readings $history]
            puts "sampler: after a $history the decision lies [bracket_text $bracket] of skew at the source"
            lassign $bracket early late
            if {$early eq "" || $late eq "" || [lindex $late 1] - [lindex $early 1] > $resolution} {
                foreach skew [next_skews $bracket $round_probes $step_out] {
                    lappend probes [list $history $skew]
                }
            }
        }
        if {[llength $probes] == 0} {
            break
        }
    }
    if {[llength $probes]} {
        error "pll.tcl: the decision points are not resolved to [format %.2f [expr {$resolution * 1e12}]] ps after $rounds probe runs"
    }
    set decisions [history_decisions $readings]

    set one [dict get $decisions 1 offset]
    set zero [dict get $decisions 0 offset]
    set offset [expr {($one + $zero) / 2}]
    puts "sampler: feedback [format %.1f [expr {$shift * 1e12}]] ps from the reference at the PFD with the sources aligned, each probe after a setting edge [format %.0f [expr {$setting * 1e12}]] ps early or late"
    foreach history {1 0} {
        set decision [dict get $decisions $history]
        puts "sampler: after a $history bbpd decides at [format %+.2f [expr {[dict get $decision offset] * 1e12}]] ps of PFD error, resolved to [format %.2f [expr {[dict get $decision resolution] * 1e12}]] ps at the source, with the bracketing probes [format %.2f [expr {[dict get $decision gap] * 1e12}]] ps apart at the PFD"
    }
    puts "sampler: the clk_fb converter is [format %.2f [expr {$mismatch * 1e12}]] ps slower than the clk_ref converter, so bbpd alone decides at [format %.2f [expr {($offset - $mismatch) * 1e12}]] ps of skew at its inputs"
    print sampler_offset_ps [expr {$offset * 1e12}]
    print sampler_history_ps [expr {($one - $zero) * 1e12}]
}

# Phase window

# Offset of every reference edge from index first on against the nearest rising edge of
# clk_fb, with win read as the logic reads bb, half a reference period after the edge
proc pll::window_samples {waves first} {
    return [lmap sample [sampler_samples $waves $first v(win)] {
        lassign $sample error bit
        list [expr {-$error}] $bit
    }]
}

# One edge of the window from {offset bit} samples around it. sign is -1 for the early edge,
# where win rises with the offset, and +1 for the late one, where it falls.
proc pll::window_edge {samples sign} {
    set inside {}
    set outside {}
    foreach sample $samples {
        lassign $sample offset bit
        lappend [expr {$bit ? "inside" : "outside"}] [expr {$sign * $offset}]
    }
    set side [expr {$sign < 0 ? "early" : "late"}]
    if {[llength $inside] == 0 || [llength $outside] == 0} {
        error "pll.tcl: win read [expr {[llength $inside] ? 1 : 0}] at every offset around the $side edge"
    }
    set lastInside [measure::worst_of $inside]
    set firstOutside [measure::worst_of -min $outside]
    if {$firstOutside < $lastInside} {
        error "pll.tcl: win's readings around the $side edge overlap from [format %.3f [expr {$sign * $firstOutside * 1e9}]] to [format %.3f [expr {$sign * $lastInside * 1e9}]] ns"
    }
    return [dict create edge [expr {$sign * ($lastInside + $firstOutside) / 2}] \
        resolution [expr {$firstOutside - $lastInside}]]
}

# The samples below (sign -1) or above (sign +1) a given offset
proc pll::window_side {samples middle sign} {
    set side {}
    foreach sample $samples {
        if {$sign * ([lindex $sample 0] - $middle) > 0} {
            lappend side $sample
        }
    }
    return $side
}

# Reference edges at the given offsets from clk_fb's rising edges. The warm edges stay in
# lock, as in the free pass, so that D5 starts as it did there, and a period is left out after
# them, because a reference edge less than a period after the one before can end its low phase
# too soon for the converter to pass it.
proc pll::window_edges_at {shift warm offsets} {
    set edges [periodic [expr {2e-9 + $shift}] [expr {$warm + 1 + [llength $offsets]}]]
    set placed [lrange $edges 0 $warm-1]
    foreach edge [lrange $edges $warm+1 end] offset $offsets {
        lappend placed [expr {$edge + $offset}]
    }
    return $placed
}

# Offsets read back from a run, checked against those placed. D5 can start in either phase,
# and in the other one every offset would be half a feedback period off.
proc pll::window_placed {samples offsets} {
    if {[llength $samples] != [llength $offsets]} {
        error "pll.tcl: the window run gave [llength $samples] readings for [llength $offsets] reference edges"
    }
    foreach sample $samples offset $offsets {
        if {abs([lindex $sample 0] - $offset) > 0.1e-9} {
            error "pll.tcl: a reference edge placed [format %.3f [expr {$offset * 1e9}]] ns from clk_fb's edge fell at [format %.3f [expr {[lindex $sample 0] * 1e9}]] ns"
        }
    }
    return $samples
}

# The window flip-flop's edges: a free pass lines the sources up at the PFD, a coarse sweep of
# the reference's offset from clk_fb's rising edge over most of a period finds both edges, and
# finer sweeps around each resolve them. The coarse sweep runs in rising order, so that no two
# reference edges come closer than a period.
proc pll::window_mode {} {
    variable fref
    set period [expr {1.0 / $fref}]
    set warm 2

    # win is read half a period after clk_ref's edge, and at slow clk_ref comes 0.35 ns after
    # the source's edge, so every run goes on for three quarters of a period after the last.
    set tail [expr {0.75 * $period}]
    lassign [sampler_pass window_free [periodic 2e-9 4] [expr {2e-9 + 2.6 * $period}]] free options
    set errors [lmap sample [sampler_samples $free 1] {lindex $sample 0}]
    set shift [expr {[::tcl::mathop::+ {*}$errors] / [llength $errors]}]

    set offsets {}
    for {set index -6} {$index <= 6} {incr index} {
        lappend offsets [expr {$index * 0.25e-9}]
    }
    set edges [window_edges_at $shift $warm $offsets]
    set coarse [window_placed [window_samples [lindex [sampler_pass window_coarse $edges \
        [expr {[lindex $edges end] + $tail}] [list $options]] 0] $warm] $offsets]
    set lock ""
    foreach sample $coarse {
        lassign $sample offset bit
        if {$lock eq "" || abs($offset) < abs([lindex $lock 0])} {
            set lock $sample
        }
    }
    if {![lindex $lock 1]} {
        error "pll.tcl: win reads 0 at [format %.1f [expr {[lindex $lock 0] * 1e12}]] ps from clk_fb's edge, where the loop locks"
    }
    set early [window_edge [window_side $coarse 0 -1] -1]
    set late [window_edge [window_side $coarse 0 1] 1]

    foreach {span spacing} {120e-12 40e-12 30e-12 10e-12} {
        set offsets {}
        foreach centre [list [dict get $early edge] [dict get $late edge]] {
            foreach skew [sweep_skews $span $spacing] {
                lappend offsets [expr {$centre + $skew}]
            }
        }
        set edges [window_edges_at $shift $warm $offsets]
        set name window_sweep_[expr {int(round($spacing * 1e12))}]ps
        set samples [window_placed [window_samples [lindex [sampler_pass $name $edges \
            [expr {[lindex $edges end] + $tail}] [list $options]] 0] $warm] $offsets]
        set middle [expr {([dict get $early edge] + [dict get $late edge]) / 2}]
        set early [window_edge [window_side $samples $middle -1] -1]
        set late [window_edge [window_side $samples $middle 1] 1]
    }

    set earlyEdge [dict get $early edge]
    set lateEdge [dict get $late edge]
    puts "window: with the sources aligned the feedback reached the PFD [format %.1f [expr {$shift * 1e12}]] ps after the reference, win high in lock at [format %.1f [expr {[lindex $lock 0] * 1e12}]] ps, edges resolved to [format %.1f [expr {[dict get $early resolution] * 1e12}]] ps (early) and [format %.1f [expr {[dict get $late resolution] * 1e12}]] ps (late)"
    puts "window: a 1 ns reference step leaves it by [format %.3f [expr {1e9 * (1e-9 + $earlyEdge)}]] ns early and [format %.3f [expr {1e9 * (1e-9 - $lateEdge)}]] ns late, and 0.2 ns of phase error stays [format %.3f [expr {1e9 * (-0.2e-9 - $earlyEdge)}]] and [format %.3f [expr {1e9 * ($lateEdge - 0.2e-9)}]] ns inside it"
    print window_early_ns [expr {$earlyEdge * 1e9}]
    print window_late_ns [expr {$lateEdge * 1e9}]
    print window_lock_level 1
}

# Cold start of the always-on path: clk_ctrl must run before bias_en rises
proc pll::startup_mode {} {
    variable here
    variable fref
    variable vdd
    set path [folder startup]
    logic_files $path
    write_file [file join $path writes.hex] ""
    reference_for $path transistor [periodic 150e-9 [expr {int(450e-9 * $fref)}]] 100e-9
    set log [ngspice $path [file join $here loop startup.sp]]
    set waves [waves_of $path]
    set bias [first_rise $waves v(bias_en)]
    set ticks [edges_between [rising $waves v(clk_ctrl) [expr {0.75 * $vdd}]] 0 $bias]
    puts "startup: [cpu_note $log]"
    print clk_ctrl_edges_before_bias [llength $ticks]
    print bias_en_us [expr {$bias * 1e6}]
}

# Model rows

namespace eval pll {
    # The transfer runs read phase and take a 20 ps maximum step, 160 a period of the divided
    # clock. The cold start's figure is a count of clk_ctrl cycles and takes 40 ps, 80 a period,
    # which gave the same lock time within 1 ps at typical. The oscillator is pre-warped for
    # each step.
    variable tmax_model 20e-12
    variable tmax_lock 40e-12

    # Sampler jitter, injected as seeded reference timing noise. The model bench takes the
    # noise budget's figure; the review runs keep the low end of the plan's 0.25 to 0.6 ps,
    # because peaking is highest at the lowest jitter.
    variable jitter 0.25e-12

    # Phase modulation of the reference, in bins of the analysis span (125 kHz), one run a
    # seed. The low set covers the integral path's peak and its runs' error at the sampler
    # gives the linear loop its bang-bang gain. The high set reads the -3 dB point, where the
    # pump's path sets the gain. Runs of a set add their cross terms before the gain is read.
    # Then the reference cycles before and of the analysis, and of the noise run.
    variable tones {low {3 5 7 10 14 20} high {26 34 42 50 60 82}}
    variable seeds {low 1001 high 1002}
    variable noise_seed 1000
    variable settle_cycles 320
    variable span_cycles 2500
    variable noise_cycles 1250

    # Share of the noise run's rms error at the sampler that a run's tones put there together.
    # Each tone is sized from the linear loop's error gain at its frequency, up to 1 ps. Low
    # tones at half the noise weaken the bang-bang gain by about a tenth, where tones of 1 to
    # 2 ps took most of it away. The high tones are larger for their precision, because near
    # the bandwidth the gain hardly depends on the sampler (the linear loop's -3 dB point moved
    # from 4.55 to 4.52 MHz for 0.3 to 1.3 ps at typical fits).
    variable tone_share {low 0.5 high 2.0}
    variable tone_limit 1e-12
    variable gain_set low

    # GAIN's tracking shift at reset
    variable tracking_shift 12

    # bbpd's decision point after a 1 less its decision point after a 0 before the slave's
    # feedback was neutralised (sampler bench, schematic), and the plan's bound after the
    # repair. PLL_HISTORY (ps) stands in for a corner that has no figure here.
    variable history_before {typ 2.93e-12 slow 3.96e-12 fast 2.20e-12}
    variable history_bound 0.5e-12

    # The history runs are four times the transfer runs' span (32 us), because the slow triangle
    # of a 2.5 ps history came out near 0.19 MHz at typical, three periods of a 16 us span.
    variable history_cycles 10000

    # longest cold start
    variable lock_stop 14e-6
}

# Fitted parameters for the model rows. The fits give the chord of the coarse law from codes 32
# and 96, and osc.va takes the slope of 1/f^2 at the preset, so the two frequencies are solved
# for from the chord and the band at the preset.
proc pll::model_parameters {osc pump} {
    variable cells
    set parameters [logic_parameters $osc $pump]
    set fpre [dict get $osc fpre]
    set centre [expr {$fpre + [dict get $osc kfine] * ($cells / 2 - [dict get $osc npre])}]
    set cpre [dict get $osc cpre]
    set chord [expr {64 * [dict get $osc kcoarse]}]
    set base [expr {1.0 / $centre ** 2}]
    set low 0.0
    set high [expr {0.99 * $base / max($cpre - 32, 1)}]
    for {set index 0} {$index < 100} {incr index} {
        set slope [expr {($low + $high) / 2}]
        set f32 [expr {1.0 / sqrt($base + $slope * (32 - $cpre))}]
        set f96 [expr {1.0 / sqrt($base + $slope * (96 - $cpre))}]
        if {$f96 - $f32 < $chord} {
            set high $slope
        } else {
            set low $slope
        }
    }
    dict set parameters kcoarse [expr {-$fpre ** 3 * $slope / 2}]
    set top [expr {1.0 / sqrt($base - $slope * $cpre) / 1e9}]
    set bottom [expr {1.0 / sqrt($base + $slope * (127 - $cpre)) / 1e9}]
    puts "model: coarse law from [format %.3f $top] GHz at code 0 to [format %.3f $bottom] GHz at code 127, fine code [expr {$cells / 2}]"
    dict set parameters warp [model_warp $fpre]
    return $parameters
}

# Pre-warp of the behavioural oscillator in deck at its step: a run at fpre measures the loss,
# and a second run with the pre-warp must come out at fpre within 5 ppm
proc pll::prewarp {name deck fpre step} {
    set warp 0.0
    foreach pass {measure check} {
        set path [folder ${name}_$pass]
        write_file [file join $path warp.spice] ".param fpre=$fpre tstep=$step warp=$warp\n"
        set fosc [meas [ngspice $path $deck] fosc]
        if {$pass eq "measure"} {
            set warp [expr {$fpre / $fosc - 1}]
        } elseif {abs($fosc / $fpre - 1) > 5e-6} {
            error "pll.tcl: the pre-warped oscillator runs at [format %.6g $fosc] Hz for [format %.6g $fpre] Hz"
        }
    }
    return $warp
}

# Relative frequency that trapezoidal integration loses at the model's step, from the oscillator
# alone at fpre. A second run with the pre-warp must come out at fpre within 5 ppm.
proc pll::model_warp {fpre {step {}}} {
    variable here
    variable tmax_model
    if {$step eq ""} {
        set step $tmax_model
    }
    set warp [prewarp model_warp_[format %.0f [expr {$step * 1e12}]]ps [file join $here model osc_warp.sp] $fpre $step]
    puts "model: the oscillator loses [format %.2f [expr {$warp * 1e6}]] ppm at a [format %.0f [expr {$step * 1e12}]] ps step and is pre-warped by as much"
    return $warp
}

# The logic of the model rows' deck, built once a bench run from the RTL with its fine code as
# a count of cells
proc pll::count_files {path} {
    variable root
    variable here
    variable run
    set logic [file join $run count_logic pll_ctrl_cosim.vvp]
    if {![file exists $logic]} {
        file mkdir [file dirname $logic]
        set sources [concat [list [file join $root model pll_ctrl_cosim.sv] [file join $root model reg_writer.sv]] \
            [lsort [glob -directory [file join $root rtl] *.sv]]]
        if {[catch {exec iverilog -g2012 -DLOGIC_BENCH -o $logic {*}$sources 2>@1} message]} {
            file delete $logic
            error "pll.tcl: iverilog failed on the model rows' logic: $message"
        }
    }
    file copy [need $logic] [need [file join $here model ctrl_count.sp]] $path
}

# Reference edges, register writes and run files of a model run. The reference starts at 1 ns.
proc pll::model_files {path parameters edges ctrl tstop {coarse {}} {fine {}} {step {}}} {
    variable vdd
    variable fref
    variable tmax_model
    if {$step eq ""} {
        set step $tmax_model
    }
    set lines {}
    if {$coarse ne ""} {
        lappend lines [format %06x [expr {(0x01 << 16) | 0x8000 | $coarse}]] \
            [format %06x [expr {(0x02 << 16) | int(round($fine * 256.0))}]]
    }
    lappend lines [format %06x [expr {(0x00 << 16) | $ctrl}]]
    write_file [file join $path writes.hex] "[join $lines \n]\n"
    set points [loopmodel::pwl $edges $vdd 30e-12 [expr {0.5 / $fref}]]
    write_file [file join $path reference.spice] "vref clk_ref_source 0 pwl([join $points])\nrref clk_ref_source clk_ref 50\n"
    count_files $path
    write_file [file join $path tran.spice] ".param tstop=$tstop\n.tran 1p $tstop 0 $step\n"
    set text ""
    dict for {name value} $parameters {
        append text ".param $name=$value\n"
    }
    write_file [file join $path model_params.spice] $text
}

# Locked run from the presets in manual mode, with jitter and any phase modulation on the
# reference. A case holds its seed, tones {frequency amplitude}, jitter and overrides, and may
# hold its own span in reference cycles.
proc pll::model_transfer_run {name parameters case} {
    variable here
    variable fref
    variable settle_cycles
    variable span_cycles
    set period [expr {1.0 / $fref}]
    set spanCycles [expr {[dict exists $case span] ? [dict get $case span] : $span_cycles}]

    # The run stops 3.5 periods after the span, which leaves room for the last feedback edge.
    set count [expr {$settle_cycles + $spanCycles + 4}]
    set parameters [dict merge $parameters [dict get $case overrides]]
    set tones [dict get $case tones]
    set noise [loopmodel::gaussian [dict get $case seed] $count [dict get $case jitter]]
    set edges [loopmodel::edges 1e-9 $period $count $tones $noise]
    set path [folder model_$name]
    model_files $path $parameters $edges 0x9 [expr {[lindex $edges end] - 0.5 * $period}] \
        [dict get $parameters cpre] [dict get $parameters npre]
    if {[llength $tones]} {
        set amplitudes [lmap tone $tones {lindex $tone 1}]
        set what "[llength $tones] tones of [ps [::tcl::mathfunc::min {*}$amplitudes] 2] to [ps [::tcl::mathfunc::max {*}$amplitudes] 2] ps"
    } else {
        set what "no tones"
    }
    set what "locked in manual mode, $what, [ps [dict get $case jitter]] ps of jitter, seed [dict get $case seed], $count reference cycles"
    return [dict create name $name path $path deck [file join $here model loop.sp] edges $edges tones $tones \
        case $case span $spanCycles digest pll::model_feedback what $what]
}

# The same run without tones, from which the error at the sampler is read
proc pll::model_noise_run {name parameters case} {
    variable noise_seed
    variable noise_cycles
    return [model_transfer_run $name $parameters \
        [dict merge [dict create seed $noise_seed span $noise_cycles] $case [dict create tones {}]]]
}

# Tone runs of every set and seed for a case, sized against sigma, the noise run's rms error at
# the sampler. prefix names the runs.
proc pll::model_tone_runs {prefix parameters case sigma} {
    variable fref
    variable tones
    variable seeds
    variable span_cycles
    variable tone_share
    variable tone_limit
    set span [expr {$span_cycles / $fref}]
    set loop [linear_loop [dict merge $parameters [dict get $case overrides]]]
    set runs {}
    dict for {set bins} $tones {
        set frequencies [lmap bin $bins {expr {$bin / $span}}]
        set share [expr {[dict get $tone_share $set] * $sigma * sqrt(2.0 / [llength $bins])}]
        set sized {}
        foreach row [loopmodel::linear $loop $sigma $frequencies] {
            lassign $row frequency gain error
            lappend sized [list $frequency [expr {min($tone_limit, $share / 10 ** ($error / 20.0))}]]
        }
        foreach seed [dict get $seeds $set] {
            lappend runs [model_transfer_run ${prefix}transfer_${set}_$seed $parameters \
                [dict merge $case [dict create seed $seed tones $sized set $set]]]
        }
    }
    return $runs
}

# The linear loop of the model's parameters
proc pll::linear_loop {parameters} {
    variable fref
    variable ratio
    variable tracking_shift
    set loop [dict create fref $fref ratio $ratio shift $tracking_shift]
    foreach name {ipup ipdn r cr kvp kfine tpfd} {
        dict set loop $name [dict get $parameters $name]
    }
    return $loop
}

# Seconds as picoseconds, for the log
proc pll::ps {seconds {digits 3}} {
    return [format %.${digits}f [expr {$seconds * 1e12}]]
}

# Input and output deviations of a run over its analysis span, as {slot deviation}
proc pll::span_deviations {result} {
    variable fref
    variable settle_cycles
    set period [expr {1.0 / $fref}]
    set edges [lrange [dict get $result edges] $settle_cycles [expr {$settle_cycles + [dict get $result span] - 1}]]
    return [list [loopmodel::deviations $edges 1e-9 $period] \
        [loopmodel::deviations [dict get $result digest] 1e-9 $period]]
}

# rms error at the sampler over a run's span
proc pll::rms_error {result} {
    return [loopmodel::rms [loopmodel::errors {*}[span_deviations $result]]]
}

# Bandwidth and peaking from the tone runs. The bench's gain at each tone is read from the cross
# terms of all runs of its set. The linear loop takes its bang-bang gain from the whole error at
# the sampler, tones included, over the runs of the set that reads the peak. sigma is the noise
# run's error.
proc pll::model_figures {parameters results sigma} {
    variable fref
    variable gain_set
    set period [expr {1.0 / $fref}]
    set terms {}
    set squares {}
    foreach result $results {
        set frequencies [lmap tone [dict get $result tones] {lindex $tone 0}]
        set rows [loopmodel::cross {*}[span_deviations $result] $period $frequencies]
        lappend terms {*}$rows
        if {[dict get $result case set] eq $gain_set} {
            lappend squares [expr {[rms_error $result] ** 2}]
        }
    }
    if {[llength $squares] == 0} {
        error "pll.tcl: no run of the $gain_set tone set, whose error sets the linear loop's gain"
    }
    set rows [loopmodel::averaged $terms]
    set gains [lmap row $rows {lindex $row 1}]
    set frequencies [lmap row $rows {lindex $row 0}]
    set whole [expr {sqrt([::tcl::mathop::+ {*}$squares] / [llength $squares])}]
    set linear [loopmodel::linear_figures [linear_loop $parameters] $whole]
    set benchPeaking [loopmodel::peaking $gains]
    if {[catch {loopmodel::bandwidth $frequencies $gains} bandwidth]} {
        set bandwidth [list error $bandwidth]
    }

    return [dict create rows $rows bandwidth $bandwidth bench_peaking $benchPeaking \
        linear_peaking [dict get $linear peaking] linear_bandwidth [dict get $linear bandwidth] \
        peaking [expr {max($benchPeaking, [dict get $linear peaking])}] \
        noise $sigma whole $whole]
}

# The figures' log lines, each led by prefix
proc pll::model_report {prefix figures} {
    puts "$prefix: phase transfer [join [lmap row [dict get $figures rows] {format {%.3f MHz %+.2f dB} [expr {[lindex $row 0] / 1e6}] [lindex $row 1]}] {, }]"
    puts "$prefix: error at the sampler [ps [dict get $figures whole]] ps rms in the peak's runs, tones included, and [ps [dict get $figures noise]] ps in the noise run"
    puts "$prefix: linear loop with the bang-bang gain from [ps [dict get $figures whole]] ps: bandwidth [format %.2f [expr {[dict get $figures linear_bandwidth] / 1e6}]] MHz, peaking [format %.2f [dict get $figures linear_peaking]] dB"
}

# Cold start in auto mode, with the reference jitter: band search, pull-in, gain schedule and
# lock qualification. The run ends where locked rises.
proc pll::model_lock_run {name parameters} {
    variable here
    variable fref
    variable jitter
    variable lock_stop
    variable tmax_lock
    set period [expr {1.0 / $fref}]
    set count [expr {int($lock_stop * $fref)}]
    set edges [loopmodel::edges 1e-9 $period $count {} [loopmodel::gaussian 1003 $count $jitter]]
    dict set parameters warp [model_warp [dict get $parameters fpre] $tmax_lock]
    set path [folder model_$name]
    model_files $path [dict merge $parameters {lockstop 1}] $edges 0x3 $lock_stop {} {} $tmax_lock
    set what "cold start in auto mode, up to [format %.0f [expr {$lock_stop * 1e6}]] us"
    return [dict create name $name path $path deck [file join $here model loop.sp] digest pll::model_lock what $what]
}

# Every run, at most job_count at a time. Each run's waves go to its digest command as soon as it
# ends and only the digest is kept, because a dozen runs' waves would fill the memory.
proc pll::model_batch {runs} {
    set jobs [job_count]
    set started {}
    set results {}
    set next 0
    while {[llength $results] < [llength $runs]} {
        while {$next < [llength $runs] && [llength $started] - [llength $results] < $jobs} {
            set run [lindex $runs $next]
            puts "model: [dict get $run name] starts ([dict get $run what])"
            lappend started [ngspice_start [dict get $run path] [dict get $run deck]]
            incr next
        }
        set index [llength $results]
        set run [lindex $runs $index]
        set log [ngspice_finish [lindex $started $index]]
        set seconds ?
        set points ?
        regexp -line {Transient analysis time = (\S+)} $log -> seconds
        regexp -line {Transient timepoints = (\S+)} $log -> points
        puts "model: [dict get $run name] took $seconds s of analysis over $points time points"
        set digest [{*}[dict get $run digest] $run [waves_of [dict get $run path]]]
        lappend results [dict merge $run [dict create digest $digest]]
    }
    return $results
}

# Feedback edges over the analysis span of a locked run
proc pll::model_feedback {run waves} {
    variable vdd
    variable fref
    variable settle_cycles
    set period [expr {1.0 / $fref}]
    set span [dict get $run span]
    set edges [dict get $run edges]
    set first [lindex $edges $settle_cycles]
    set last [lindex $edges [expr {$settle_cycles + $span - 1}]]
    set fb [edges_between [rising $waves v(clk_fb) [expr {$vdd / 2}]] \
        [expr {$first - 0.5 * $period}] [expr {$last + 0.5 * $period}]]
    if {[llength $fb] != $span} {
        error "pll.tcl: [dict get $run name] has [llength $fb] feedback edges over $span reference cycles"
    }
    return $fb
}

# Enable to lock, or the reason there is none
proc pll::model_lock {run waves} {
    variable vdd
    set enable [first_rise $waves v(wdone)]
    if {[catch {loopmodel::lock_time [column $waves time] [column $waves v(locked)] [expr {0.75 * $vdd}] $enable} lock]} {
        if {![string match "lock_time: locked*" $lock]} {
            error $lock
        }
        return [list failed $lock]
    }
    return [list lock $lock]
}

# The corner's sampler history before the repair, from PLL_HISTORY (ps) where it is set
proc pll::history_before {} {
    variable history_before
    if {[info exists ::env(PLL_HISTORY)] && $::env(PLL_HISTORY) ne ""} {
        if {![measure::is_number $::env(PLL_HISTORY)]} {
            error "pll.tcl: PLL_HISTORY must be a history in ps, got \"$::env(PLL_HISTORY)\""
        }
        return [expr {$::env(PLL_HISTORY) * 1e-12}]
    }
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
    if {![dict exists $history_before $corner]} {
        error "pll.tcl: no sampler history is known at corner \"$corner\"; set PLL_HISTORY in ps"
    }
    return [dict get $history_before $corner]
}

# Error at the sampler and output timing of a locked run without tones: rms, mean, the largest
# line from 50 kHz to 10 MHz and the lines at a quarter and half the reference rate. A line of
# timing amplitude A at the output is a pair of sidebands at 20 log10(pi f A) dBc.
proc pll::history_figures {result fpre} {
    variable fref
    set period [expr {1.0 / $fref}]
    lassign [span_deviations $result] input output
    set errors [loopmodel::errors $input $output]
    set timing [lmap pair $output {lindex $pair 1}]
    set figures [dict create error_rms [loopmodel::rms $errors] \
        error_mean [expr {[::tcl::mathop::+ {*}$errors] / [llength $errors]}] \
        output_rms [loopmodel::rms $timing] \
        error_line [loopmodel::largest_line $errors $period 50e3 10e6] \
        output_line [loopmodel::largest_line $timing $period 50e3 10e6]]
    foreach {name divisor} {quarter 4 half 2} {
        dict set figures $name [loopmodel::line $timing $period [expr {$fref / $divisor}]]
    }
    return $figures
}

proc pll::dbc {amplitude fpre} {
    return [format %.1f [expr {20 * log10(acos(-1) * $fpre * $amplitude)}]]
}

# DR18: locked runs at the noise budget's sampler jitter with history 0, the corner's history
# before the repair and the plan's bound after it, each with the same seed
proc pll::model_history {parameters} {
    variable jitter
    variable history_bound
    variable history_cycles
    set before [history_before]
    set cases [list none 0.0 before $before bound $history_bound]
    set runs [lmap {name history} $cases {
        model_noise_run dr18_$name $parameters [dict create jitter $jitter span $history_cycles \
            overrides [dict create history $history]]
    }]
    set fpre [dict get $parameters fpre]
    foreach {name history} $cases result [model_batch $runs] {
        set figures [history_figures $result $fpre]
        lassign [dict get $figures output_line] lineFrequency lineAmplitude
        lassign [dict get $figures error_line] errorFrequency errorAmplitude
        puts "review DR18 $name (history [ps $history 2] ps, jitter [ps $jitter] ps, [dict get $result span] reference cycles): error at the sampler [ps [dict get $figures error_rms]] ps rms about [ps [dict get $figures error_mean]] ps, output [ps [dict get $figures output_rms]] ps rms"
        puts "review DR18 $name: largest line from 0.05 to 10 MHz [ps $lineAmplitude] ps at [format %.3f [expr {$lineFrequency / 1e6}]] MHz at the output ([dbc $lineAmplitude $fpre] dBc), [ps $errorAmplitude] ps at [format %.3f [expr {$errorFrequency / 1e6}]] MHz at the sampler"
        puts "review DR18 $name: output lines at fref/4 [ps [dict get $figures quarter]] ps ([dbc [dict get $figures quarter] $fpre] dBc) and at fref/2 [ps [dict get $figures half]] ps ([dbc [dict get $figures half] $fpre] dBc)"
    }
}

# Review cases at the corner's fits: DR1 forces Kvp and the ripple pole to the ends of their
# budgets, DR2 runs at the lowest sampler jitter with the lowest Kvp and the largest fine step,
# R3 skews the sampler by 10 ps either way against the PFD, and DR18 gives the sampler its
# history.
proc pll::model_review {review parameters} {
    set r [dict get $parameters r]
    set cases [dict create \
        dr1 [dict create kvp_350 {kvp 350e6} kvp_600 {kvp 600e6} \
                 pole_45 [list cr [expr {1 / (2 * acos(-1) * $r * 45e6)}]] \
                 pole_67 [list cr [expr {1 / (2 * acos(-1) * $r * 67e6)}]]] \
        dr2 [dict create kvp_350 {kvp 350e6} step_1.6 {kfine -1.6e6} \
                 kvp_350_step_1.6 {kvp 350e6 kfine -1.6e6}] \
        r3 [dict create skew_-10 {skew -10e-12} skew_+10 {skew 10e-12}]]
    set names {}
    foreach set $review {
        if {$set eq "dr18"} {
            continue
        }
        if {![dict exists $cases $set]} {
            error "pll.tcl: PLL_REVIEW names no review case set: $set (dr1, dr2, r3 or dr18)"
        }
        dict for {name overrides} [dict get $cases $set] {
            lappend names [list $set $name $overrides]
        }
    }

    # Every case's noise run first, since its error sizes the case's tones
    set noiseRuns [lmap entry $names {
        lassign $entry set name overrides
        model_noise_run ${set}_${name}_noise $parameters [dict create jitter 0.25e-12 overrides $overrides]
    }]
    set toneRuns {}
    set counts {}
    foreach entry $names noise [model_batch $noiseRuns] {
        lassign $entry set name overrides
        set case [dict create jitter 0.25e-12 overrides $overrides]
        set sigma [rms_error $noise]
        set runs [model_tone_runs ${set}_${name}_ $parameters $case $sigma]
        lappend toneRuns {*}$runs
        lappend counts [llength $runs] $sigma
    }
    set results [model_batch $toneRuns]
    foreach entry $names {count sigma} $counts {
        lassign $entry set name overrides
        set figures [model_figures [dict merge $parameters $overrides] [lrange $results 0 $count-1] $sigma]
        set results [lrange $results $count end]
        set label "review [string toupper $set] $name"
        model_report $label $figures
        if {[lindex [dict get $figures bandwidth] 0] eq "error"} {
            set bandwidth "not found ([lindex [dict get $figures bandwidth] 1])"
        } else {
            set bandwidth "[format %.2f [expr {[dict get $figures bandwidth] / 1e6}]] MHz"
        }
        set alone [dict get [loopmodel::linear_figures [linear_loop [dict merge $parameters $overrides]] 0.25e-12] peaking]
        puts "$label: the linear loop at the injected jitter alone gives [format %.2f $alone] dB"
        puts "$label ($overrides, jitter 0.25 ps): bandwidth $bandwidth, peaking [format %.2f [dict get $figures peaking]] dB, the worse of the bench's [format %.2f [dict get $figures bench_peaking]] dB and the linear loop's [format %.2f [dict get $figures linear_peaking]] dB"
    }
    if {"dr18" in $review} {
        model_history $parameters
    }
}

# Run as a script, not when sourced
# An error prints its trace on stdout and its message as the last line on stderr, which is the
# line a sign-off report quotes.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set mode [lindex $::argv 0]
    if {$mode ni {model loop startup whole tuning sampler window}} {
        puts stderr "usage: tclsh bench/pll.tcl model|loop|startup|whole|tuning|sampler|window"
        exit 2
    }
    if {[catch {pll::start; pll::${mode}_mode} message]} {
        puts $::errorInfo
        flush stdout
        puts stderr $message
        exit 1
    }
}
