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

    # ngspice runs side by side; OSC_JOBS overrides it on a shared machine
    variable jobs 8
    if {[info exists ::env(OSC_JOBS)] && [string is integer -strict $::env(OSC_JOBS)]} {
        set jobs $::env(OSC_JOBS)
    }

    # Trapezoidal integration runs a 10 GHz tank (omega h)^2/12 slow, 0.8 MHz at this step.
    variable tmax 0.5e-12

    # The .ic offset drives a DC current through the coil halves, and its energy starts the
    # tank close to its steady swing. Cycles are counted from settle on.
    variable kick 0.045
    variable settle 1.0e-9
    variable cycles 8
    variable tstop 2.1e-9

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

    # drift conditions about the corner
    variable temps {-40 125}
    variable nominal_vdd 1.2
    variable nominal_vcc 2.5
    variable supply_scales {0.95 1.05}

    # fine reach each side of mid-scale, from code 40 to the clamps at 0.5 and 79.5
    variable half_steps 39.5
}

# Decks

proc oscbench::code_sources {coarse fine} {
    variable cells
    set text ""
    for {set bit 0} {$bit < 7} {incr bit} {
        append text "vc$bit c$bit 0 [expr {($coarse >> $bit) & 1 ? "{vdd}" : 0}]\n"
    }
    for {set index 0} {$index < $cells} {incr index} {
        append text "vf$index f$index 0 [expr {$index < $fine ? "{vdd}" : 0}]\n"
    }
    return $text
}

# A run: {label coarse fine temp vdd vcc}, the last three empty at the corner's own
proc oscbench::start_run {run} {
    variable here
    variable tmax
    variable kick
    variable settle
    variable tstop
    lassign $run label coarse fine temp supplyVdd supplyVcc
    set path [folder osc_$label]
    if {$temp ne ""} {
        set header [file join $path header.spice]
        write_file $header [osc::retarget_header [read_file $header] $temp $supplyVdd $supplyVcc]
    }
    set text [code_sources $coarse $fine]
    append text ".ic v(tp)={vcc+$kick} v(tn)={vcc-$kick}\n"
    append text ".tran $tmax $tstop $settle $tmax\n"
    write_file [file join $path codes.spice] $text
    return [ngspice_start $path [file join $here osc osc.sp]]
}

# Columns of the waves file that the device limits read
proc oscbench::limit_columns {} {
    set core xosc.xcore
    set result [dict create \
        vbe_reverse [list \
            [list v($core.emit) v($core.base_p)] [list v($core.emit) v($core.base_n)] \
            [list v($core.temit) v($core.tbase)]] \
        vce [list [list v(tp) v($core.emit)] [list v(tn) v($core.emit)] \
            [list v($core.emit) v($core.temit)]] \
        lv {}]
    for {set bit 0} {$bit < 7} {incr bit} {
        dict lappend result lv v(xosc.xcoarse.a$bit) v(xosc.xcoarse.b$bit)
    }
    foreach cell {0 79} {
        dict lappend result lv v(xosc.xfine.xcell$cell.a) v(xosc.xfine.xcell$cell.b)
    }
    return $result
}

# Frequency, swing and device limits of one finished run
proc oscbench::finish_run {job} {
    variable settle
    variable cycles
    variable emitters
    set log [ngspice_finish $job]
    set waves [measure::read_waves [file join [lindex $job 1] waves.txt]]
    set times [dict get $waves time]
    set tank [dict get $waves v(tank)]
    set result [dict create log $log \
        frequency [osc::tank_frequency $times $tank $settle $cycles] \
        swing [osc::swing $times $tank $settle]]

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
    set lows {}
    set highs {}
    foreach name [dict get $columns lv] {
        lassign [osc::window_extremes $times [dict get $waves $name] $settle] bottom top
        lappend lows $bottom
        lappend highs $top
    }
    dict set result lv_min [measure::worst_of -min $lows]
    dict set result lv_max [measure::worst_of $highs]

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

# Runs jobs at a time, in order; returns label -> result
proc oscbench::run_all {runs} {
    variable jobs
    set results [dict create]
    set pending $runs
    set active {}
    while {[llength $pending] || [llength $active]} {
        while {[llength $active] < $jobs && [llength $pending]} {
            set run [lindex $pending 0]
            set pending [lrange $pending 1 end]
            lappend active [list $run [start_run $run]]
        }
        lassign [lindex $active 0] run job
        set active [lrange $active 1 end]
        set result [finish_run $job]
        dict set result run $run
        dict set results [lindex $run 0] $result
        puts "run [lrange $run 0 2] [lrange $run 3 end]: [format %.6f [expr {[dict get $result frequency] / 1e9}]] GHz, swing [format %.3f [dict get $result swing]] V, [cpu_note [dict get $result log]]"
    }
    return $results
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
    return [list $gain [meas $log fres]]
}

proc oscbench::cpu_seconds {results} {
    set total 0.0
    dict for {label result} $results {
        if {[regexp -line {Total analysis time \(seconds\) = (\S+)} [dict get $result log] -> seconds]} {
            set total [expr {$total + $seconds}]
        }
    }
    return $total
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

    spice::init
    set vdd [setting SIGNOFF_VDD]
    set vcc [setting SIGNOFF_VCC]
    set temp [setting SIGNOFF_TEMP]

    # each coarse bit alone, none and all, at both fine ends, and one mid-scale run for the
    # bend of the fine step
    set runs {}
    foreach coarse {0 1 2 4 8 16 32 64 127} {
        foreach fine [list 0 $cells] {
            lappend runs [list c${coarse}_f$fine $coarse $fine]
        }
    }
    lappend runs [list c0_f[expr {$cells / 2}] 0 [expr {$cells / 2}]]
    set results [run_all $runs]
    set measured {}
    dict for {label result} $results {
        lassign [dict get $result run] - coarse fine
        lappend measured [list $coarse $fine [dict get $result frequency]]
    }
    set model [osc::fit $measured $cells]
    set bands [osc::bands $model]

    # the sum checked at seeded codes, the swing at both ends of the range in use, and the
    # drift at the code nearest the target
    set serving [osc::serving $bands $low $high]
    if {[llength $serving] == 0} {
        error "osc.tcl: no coarse code serves [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }
    set second {}
    foreach code [osc::draw_codes $seed $checks $cells] {
        lassign $code coarse fine
        lappend second [list check_c${coarse}_f$fine $coarse $fine]
    }
    set top [lindex $serving 0]
    set bottom [lindex $serving end]
    set topFine 0
    while {$topFine < $cells && [osc::predict $model $top $topFine] > $high} {
        incr topFine
    }
    set bottomFine $cells
    while {$bottomFine > 0 && [osc::predict $model $bottom $bottomFine] < $low} {
        incr bottomFine -1
    }
    lappend second [list edge_c${top}_f$topFine $top $topFine]
    lappend second [list edge_c${bottom}_f$bottomFine $bottom $bottomFine]

    set middle [expr {$cells / 2}]
    set fixed [lindex $serving 0]
    foreach coarse $serving {
        if {abs([osc::predict $model $coarse $middle] - $target) < abs([osc::predict $model $fixed $middle] - $target)} {
            set fixed $coarse
        }
    }
    set conditions {}
    foreach hot $temps {
        lappend conditions temp [list $hot $vdd $vcc]
    }
    foreach scale $supply_scales {
        lappend conditions supply [list $temp [expr {$scale * $nominal_vdd}] [expr {$scale * $nominal_vcc}]]
    }
    set drifts {}
    foreach {kind condition} $conditions {
        lassign $condition t d c
        set label [format "drift_c%d_f%d_t%g_vcc%.4g" $fixed $middle $t $c]
        if {[lsearch -index 0 $second $label] < 0} {
            lappend second [list $label $fixed $middle $t $d $c]
        }
        dict lappend drifts $kind $label
    }
    set results [dict merge $results [run_all $second]]

    # the check of the sum
    set checked {}
    foreach run [lrange $second 0 [expr {$checks - 1}]] {
        lappend checked [list [lindex $run 1] [lindex $run 2] [dict get $results [lindex $run 0] frequency]]
    }
    set fitError [osc::confirm $model $checked]

    # coverage, overlap and fine step
    lassign [osc::coverage $bands] fmin fmax
    set overlap [osc::overlap_pct $bands]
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

    # swing over the runs whose frequency is in use, device limits over every run
    set inUse {}
    set all {}
    foreach figure {vbe_reverse vce lv_min lv_max ic_emitter} {
        set pairs($figure) {}
    }
    dict for {label result} $results {
        set frequency [dict get $result frequency]
        set entry [list $label [dict get $result swing]]
        lappend all $entry
        set runTemp [lindex [dict get $result run] 3]
        # the edge runs are in use by their choice, even a few kHz outside the range
        set inRange [expr {$frequency >= $low && $frequency <= $high}]
        if {($inRange || [string match edge_* $label]) && $runTemp eq ""} {
            lappend inUse $entry
        }
        foreach figure {vbe_reverse vce lv_min lv_max ic_emitter} {
            lappend pairs($figure) [list $label [dict get $result $figure]]
        }
    }
    if {[llength $inUse] == 0} {
        error "osc.tcl: no run landed in [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz for the swing"
    }
    lassign [osc::worst_case $inUse min] swingWhere swingMin
    lassign [osc::worst_case $all max] swingMaxWhere swingMax
    lassign [osc::worst_case $pairs(vbe_reverse) max] vbeWhere vbe
    lassign [osc::worst_case $pairs(vce) max] vceWhere vce
    lassign [osc::worst_case $pairs(lv_min) min] lvLowWhere lvLow
    lassign [osc::worst_case $pairs(lv_max) max] lvHighWhere lvHigh
    lassign [osc::worst_case $pairs(ic_emitter) max] icWhere ic

    puts "fit: [format %.4f [expr {$fitError}]] % worst error at the seeded codes [lmap run $checked {lrange $run 0 1}]"
    puts "fine step: [format %.3f [expr {$stepMin / 1e6}]] to [format %.3f [expr {$stepMax / 1e6}]] MHz over coarse codes $serving"
    puts "drift at coarse $fixed fine $middle: [format %.2f [expr {[dict get $spans temp] / 1e6}]] MHz from -40 to 125 C, [format %.2f [expr {[dict get $spans supply] / 1e6}]] MHz over supply +-5 %"
    puts "reach [format %.2f [expr {[dict get $reach reach] / 1e6}]] MHz, residual [format %.2f [expr {[dict get $reach residual] / 1e6}]] MHz (band [format %.2f [expr {$band / 1e6}]] MHz), drift [format %.2f [expr {$drift / 1e6}]] MHz"
    puts "swing in use: least [format %.3f $swingMin] V at $swingWhere; largest of all runs [format %.3f $swingMax] V at $swingMaxWhere"
    puts "limits: reverse Vbe [format %.3f $vbe] V at $vbeWhere, Vce [format %.3f $vce] V at $vceWhere, sg13_lv [format %.3f $lvLow] V at $lvLowWhere to [format %.3f $lvHigh] V at $lvHighWhere, [format %.2f [expr {$ic * 1e3}]] mA per emitter at $icWhere"
    lassign [loop_gain] gain resonance
    puts "loop gain: [format %.2f $gain] at coarse 127 fine $cells, core off resonance [format %.4f [expr {$resonance / 1e9}]] GHz"
    puts "cpu: [format %.0f [cpu_seconds $results]] s of ngspice analysis over [dict size $results] transient runs"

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
    print loop_gain $gain

    if {$fitError > $tolerance_pct} {
        error "osc.tcl: the seeded codes miss the additive fit by [format %.3f $fitError] %, over $tolerance_pct %"
    }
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
