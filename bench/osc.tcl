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
    # tank. A probe run at each condition finds the offset that starts it at its settled
    # swing. The bases start 0.7 of that offset the other way. Otherwise the coupling
    # capacitors keep the kick's charge, and the base offset leaks away through the bias
    # resistors over about 2 ns, pulling the frequency as it goes. Cycles are counted from
    # settle on.
    variable probe_code {48 40}
    variable probe_kick 0.040
    variable probe_stop 0.5e-9
    variable settle 0.35e-9
    variable cycles 3

    # At fast and 125 C the swing grows by a quarter after the first cycle, which no kick
    # reaches, and the frequency moves 3 MHz after 0.35 ns. The drift runs, whose spans set the
    # reach margin, settle for 1 ns, within 0.2 MHz of runs of 3 ns.
    variable drift_settle 1.0e-9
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

    # drift conditions about the corner
    variable temps {-40 27 125}
    variable nominal_vdd 1.2
    variable nominal_vcc 2.5
    variable supply_scales {0.95 1.05}

    # fine reach each side of mid-scale, from code 40 to the clamps at 0.5 and 79.5
    variable half_steps 39.5
}

# Runs and decks

# A run is a dict: label coarse fine temp vdd vcc kick settle stop, and corner (1 at the
# corner's own temperature and supplies).
proc oscbench::run {label coarse fine condition kick stop {start {}}} {
    variable temp
    variable vdd
    variable vcc
    variable settle
    if {$start eq {}} {
        set start $settle
    }
    lassign $condition t d c
    return [dict create label $label coarse $coarse fine $fine temp $t vdd $d vcc $c \
        kick $kick settle $start stop $stop corner [expr {$condition eq [condition $temp $vdd $vcc]}]]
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
        v($core.tbase) v($core.temit)]
    for {set bit 0} {$bit < 7} {incr bit} {
        lappend names v(xosc.xcoarse.a$bit) v(xosc.xcoarse.b$bit)
    }
    foreach cell {0 79} {
        lappend names v(xosc.xfine.xcell$cell.a) v(xosc.xfine.xcell$cell.b)
    }
    lappend names @q.$core.xq_p.qnpn13g2\[ic\] @q.$core.xq_n.qnpn13g2\[ic\]
    return $names
}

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

# Sources at code 0 that the runs alter, and the start-up parameters
proc oscbench::batch_sources {} {
    set text [code_sources 0 0]
    append text ".param kick=0.04 vbase=1.7\n"
    append text ".ic v(tp)={vcc+kick} v(tn)={vcc-kick} v(xosc.xcore.base_p)={vbase-0.7*kick} v(xosc.xcore.base_n)={vbase+0.7*kick}\n"
    return $text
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

# One ngspice session runs a list of runs. The base voltage for the .ic comes from an
# operating point at each new condition, and every run starts from reset, because alterparam
# reaches the .ic lines only through it.
proc oscbench::control_script {runs} {
    variable tmax
    set names [join [saved] " "]
    set text ".control\nsave $names\n"
    set condition {}
    foreach run $runs {
        dict with run {
            append text "\n* $label\nalterparam vdd = $vdd\nalterparam vcc = $vcc\n"
            if {[list $temp $vdd $vcc] ne $condition} {
                set condition [list $temp $vdd $vcc]
                append text "reset\noption temp = $temp\nop\n"
                append text "let opbase = (v(xosc.xcore.base_p) + v(xosc.xcore.base_n)) / 2\n"
                append text "echo \"vbase $label = \$&opbase\"\nalterparam vbase = \$&opbase\ndestroy all\n"
            }
            append text "alterparam kick = [format %.6g $kick]\nreset\noption temp = $temp\n"
            append text [code_alters $coarse $fine $vdd]
            append text "tran $tmax [format %.6g $stop] 0 $tmax\n"
            append text "set wr_singlescale\nset wr_vecnames\nwrdata $label.txt $names\ndestroy all\n"
        }
    }
    append text "\nrusage all\nquit\n.endc\n"
    return $text
}

proc oscbench::start_batch {name runs} {
    variable here
    set path [folder osc_$name]
    write_file [file join $path codes.spice] [batch_sources]

    # The control section goes into the deck itself, because ngspice expands $& in alterparam
    # only there and not in an included file.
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

# Runs every batch side by side; returns label -> result. measure is measure_run or
# measure_probe.
proc oscbench::run_all {name runs measure} {
    variable cpu
    set jobs {}
    set index 0
    foreach batch [batches $runs] {
        lappend jobs [list $batch [start_batch ${name}_$index $batch]]
        incr index
    }
    set results [dict create]
    foreach entry $jobs {
        lassign $entry batch job
        set log [ngspice_finish $job]
        lappend cpu [session_seconds $log]
        set path [lindex $job 1]
        foreach run $batch {
            set label [dict get $run label]
            set result [$measure $path $run]
            dict set result run $run
            dict set results $label $result
            puts "run $label [condition_of $run]: [format %.6f [expr {[dict get $result frequency] / 1e9}]] GHz,\
                kick [format %.1f [expr {[dict get $run kick] * 1e3}]] mV, first cycle [format %.3f [dict get $result first]] V[swing_note $result]"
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

# Time of an ngspice session from its start, as its own rusage reports it. ngspice restarts
# its analysis time at every reset, so that figure would count only the last run.
proc oscbench::session_seconds {log} {
    if {![regexp -line {^Total elapsed time \(seconds\) = (\S+)} $log -> seconds]} {
        error "osc.tcl: no elapsed time in the session log"
    }
    return $seconds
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
    variable cpu {}

    spice::init
    set vdd [setting SIGNOFF_VDD]
    set vcc [setting SIGNOFF_VCC]
    set temp [setting SIGNOFF_TEMP]

    # the corner's own condition, then the drift conditions: -40, 27 and 125 C at the corner's
    # supplies, and both supply ends at its temperature
    set corner [condition $temp $vdd $vcc]
    set conditions [list $corner]
    set temperatureSet {}
    foreach hot $temps {
        set condition [condition $hot $vdd $vcc]
        lappend temperatureSet $condition
        if {$condition ni $conditions} {
            lappend conditions $condition
        }
    }
    set supplySet [list $corner]
    foreach scale $supply_scales {
        set condition [condition $temp [expr {$scale * $nominal_vdd}] [expr {$scale * $nominal_vcc}]]
        lappend supplySet $condition
        if {$condition ni $conditions} {
            lappend conditions $condition
        }
    }

    # a probe at each condition sets its kick
    set probes {}
    set index 0
    foreach condition $conditions {
        lappend probes [run probe$index {*}$probe_code $condition $probe_kick $probe_stop]
        incr index
    }
    set probeResults [run_all probe $probes measure_probe]
    set kicks [dict create]
    set probeFrequency [dict create]
    foreach probe $probes {
        set result [dict get $probeResults [dict get $probe label]]
        dict set kicks [condition_of $probe] [dict get $result kick]
        dict set probeFrequency [condition_of $probe] [dict get $result frequency]
    }
    set cornerFrequency [dict get $probeFrequency $corner]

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
            [osc::scale_kick [dict get $kicks $corner] [list $cornerFrequency {*}$probe_code] \
                [list $frequency $coarse $fine] $cells] [run_stop $frequency]]
    }
    set results [run_all bits $runs measure_run]
    set measured {}
    dict for {label result} $results {
        lappend measured [list [dict get $result run coarse] [dict get $result run fine] [dict get $result frequency]]
    }
    set model [osc::fit $measured $cells]
    set bands [osc::bands $model]

    # the sum checked at seeded codes, the swing at both ends of the range in use, and the
    # drift at the code nearest the target
    set serving [osc::serving $bands $low $high]
    if {[llength $serving] == 0} {
        error "osc.tcl: no coarse code serves [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }
    set codes {}
    foreach code [osc::draw_codes $seed $checks $cells] {
        lassign $code coarse fine
        lappend codes [list check_c${coarse}_f$fine $coarse $fine]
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
    lappend codes [list edge_c${top}_f$topFine $top $topFine]
    lappend codes [list edge_c${bottom}_f$bottomFine $bottom $bottomFine]
    set second {}
    foreach code $codes {
        lassign $code label coarse fine
        set frequency [osc::predict $model $coarse $fine]
        lappend second [run $label $coarse $fine $corner \
            [osc::scale_kick [dict get $kicks $corner] [list $cornerFrequency {*}$probe_code] \
                [list $frequency $coarse $fine] $cells] [run_stop $frequency]]
    }

    set middle [expr {$cells / 2}]
    set fixed [lindex $serving 0]
    foreach coarse $serving {
        if {abs([osc::predict $model $coarse $middle] - $target) < abs([osc::predict $model $fixed $middle] - $target)} {
            set fixed $coarse
        }
    }
    set drifts [dict create temp {} supply {}]
    foreach {kind members} [list temp $temperatureSet supply $supplySet] {
        foreach condition $members {
            lassign $condition t d c
            set label [format "drift_c%d_f%d_t%g_vcc%.4g" $fixed $middle $t $c]
            dict lappend drifts $kind $label
            if {[lsearch -exact [lmap run $second {dict get $run label}] $label] >= 0} {
                continue
            }
            set frequency [expr {[osc::predict $model $fixed $middle]
                * [dict get $probeFrequency $condition] / $cornerFrequency}]
            lappend second [run $label $fixed $middle $condition \
                [osc::scale_kick [dict get $kicks $condition] [list [dict get $probeFrequency $condition] {*}$probe_code] \
                    [list $frequency $fixed $middle] $cells] \
                [run_stop $frequency $drift_settle] $drift_settle]
        }
    }
    set results [dict merge $results [run_all second $second measure_run]]

    # the check of the sum
    set checked {}
    foreach run [lrange $second 0 [expr {$checks - 1}]] {
        lappend checked [list [dict get $run coarse] [dict get $run fine] \
            [dict get $results [dict get $run label] frequency]]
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
        # the edge runs are in use by their choice, even a few kHz outside the range
        set inRange [expr {$frequency >= $low && $frequency <= $high}]
        if {($inRange || [string match edge_* $label]) && [dict get $result run corner]} {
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
    puts "drift at coarse $fixed fine $middle: [format %.2f [expr {[dict get $spans temp] / 1e6}]] MHz over $temps C, [format %.2f [expr {[dict get $spans supply] / 1e6}]] MHz over supply +-5 %"
    puts "reach [format %.2f [expr {[dict get $reach reach] / 1e6}]] MHz, residual [format %.2f [expr {[dict get $reach residual] / 1e6}]] MHz (band [format %.2f [expr {$band / 1e6}]] MHz), drift [format %.2f [expr {$drift / 1e6}]] MHz"
    puts "swing in use: least [format %.3f $swingMin] V at $swingWhere; largest of all runs [format %.3f $swingMax] V at $swingMaxWhere"
    puts "limits: reverse Vbe [format %.3f $vbe] V at $vbeWhere, Vce [format %.3f $vce] V at $vceWhere, sg13_lv [format %.3f $lvLow] V at $lvLowWhere to [format %.3f $lvHigh] V at $lvHighWhere, [format %.2f [expr {$ic * 1e3}]] mA per emitter at $icWhere"
    lassign [loop_gain] gain resonance cpuGain
    lappend cpu $cpuGain
    puts "loop gain: [format %.2f $gain] at coarse 127 fine $cells, core off resonance [format %.4f [expr {$resonance / 1e9}]] GHz"
    puts "cpu: [format %.0f [::tcl::mathop::+ {*}$cpu]] s over [llength $cpu] ngspice sessions, [dict size $results] transient runs and [llength $probes] probes"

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
