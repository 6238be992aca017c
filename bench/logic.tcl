#!/usr/bin/env tclsh
# truquad-clock logic bench: pll_ctrl closed around the behavioural loop, and its Icarus cases

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require measure
package require spice
package require logicbench

namespace eval logic {
    namespace import ::spice::* ::logicbench::*
    variable root [pwd]
    variable here [file dirname [file normalize [info script]]]
    variable run
    variable vdd
    variable vcc

    # One ngspice run at a time, since signoff runs the benches side by side. LOGIC_JOBS can ask
    # for more on a machine of one's own.
    variable jobs 1

    # reference, division and the nominal oscillator
    variable fref 312.5e6
    variable ratio 32
    variable fosc 10e9

    # Typical model, from the loop bench's fits at typical: pump, R and ripple pole, PFD and reset
    # delays. The sampler's delay is immaterial because the logic takes bb half a period later.
    variable ip 0.9e-3
    variable r 2000
    variable pole 55e6
    variable vcm 0.6
    variable tpfd 200e-12
    variable treset 420e-12
    variable tbb 100e-12
    variable kcoarse -18e6

    # Coarse code of the target where a case starts from presets. A bit 3 half an LSB heavy
    # makes the steps from 7 to 8 and from 119 to 120 one and a half LSB wide. Each carry gives
    # the lower code of its wide step and the code whose band the target is set from.
    variable preset 64
    variable heavy 8.5
    variable carries {low {7 8} high {119 119}}

    # Time step. The oscillator ends the step that crosses each rising edge of clk_fb at most
    # tfine past it, which is all the PFD and the logic need, so no window of short steps is held
    # about the edge (twin 0). Trapezoidal integration runs the oscillator slow by (w h)^2 / 12
    # at its divided rate w and maximum step h, 13 MHz at 64 ps and 5.1 MHz at 40 ps, and the
    # model is pre-warped by that much. A case with jitter takes 64 ps, 50 steps a divided cycle,
    # because its checks read lock, counts and phase events. Each step also lags by
    # (w h)^3 / 12, 0.08 ps at 64 ps and 0.02 ps at 40 ps. The PFD error's rms is read at 40 ps,
    # where that lag is a small part of the margin between the figure and its budget. The spread
    # of the lag from cycle to cycle broke up the long sign runs of the noiseless cases (runs of
    # 42 at 40 ps where 20 ps gives 196), so a case without jitter keeps 20 ps. The sweep keeps
    # the 40 ps its recorded runs used.
    variable tmax 64e-12
    variable tmax_rms 40e-12
    variable tmax_noiseless 20e-12
    variable tmax_sweep 40e-12
    variable tfine 0.5e-12
    variable twin 0

    # Sweep of the band search: band steps against the nominal 18 MHz that BAND holds, targets
    # spread over four bands so that they meet the 128-cycle count at every phase of its step,
    # and two starting phases of the oscillator. The plan's worst residual is 26 MHz.
    variable sweep_steps {16.5 21.0}
    variable sweep_targets 8
    variable sweep_spacing 0.55
    variable sweep_phases 2
    variable sweep_limit 26.0
}

# Run folder of a case

proc logic::weights {case} {
    variable heavy
    set weights {1 2 4 8 16 32 64}
    if {[dict get $case carry] ne "none"} {
        lset weights 3 $heavy
    }
    return $weights
}

proc logic::weight_of {weights code} {
    set sum 0.0
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set sum [expr {$sum + [lindex $weights $bit]}]
        }
    }
    return $sum
}

# The coarse code at whose band the target sits, offset_steps fine steps from mid-scale
proc logic::target_code {case} {
    variable preset
    variable carries
    if {[dict get $case carry] eq "none"} {
        return $preset
    }
    return [lindex [dict get $carries [dict get $case carry]] 1]
}

# Maximum step of a case
proc logic::step_of {case} {
    variable tmax
    variable tmax_rms
    variable tmax_noiseless
    variable tmax_sweep
    if {[dict exists $case sweep]} {
        return $tmax_sweep
    }
    if {[dict get $case jitter_ps] == 0} {
        return $tmax_noiseless
    }
    if {"rms" in [dict get $case checks]} {
        return $tmax_rms
    }
    return $tmax
}

proc logic::parameters {case} {
    variable fosc
    variable ratio
    variable ip
    variable r
    variable pole
    variable vcm
    variable tpfd
    variable treset
    variable tbb
    variable kcoarse
    variable tfine
    variable twin
    set weights [weights $case]
    set band $kcoarse
    set fine $tfine
    set phase 0
    if {[dict exists $case sweep]} {
        lassign [dict get $case sweep] band phase fine
    }
    set kfine [expr {-[dict get $case fine_step_mhz] * 1e6}]
    set warp [expr {(2 * acos(-1) * $fosc / $ratio * [step_of $case]) ** 2 / 12}]

    # f = fpre + kfine (n - 40) + kcoarse (W - cpre) puts the target at the case's band with the
    # fine code offset_steps from 40. A residual case keeps the target on its band for the search
    # and plants the offset when pfd_en rises (see residual).
    set cpre [weight_of $weights [target_code $case]]
    if {[dict get $case start] ne "residual"} {
        set cpre [expr {$cpre + $kfine * [dict get $case offset_steps] / $band}]
    }
    set values [dict create fpre $fosc kvp [kvp_for [expr {[dict get $case fc_mhz] * 1e6}] $ip $r $ratio] \
        kfine $kfine kcoarse $band vpre $vcm npre 40 cpre $cpre \
        ipup $ip ipdn $ip r $r cr [expr {1.0 / (2 * acos(-1) * $r * $pole)}] vcm $vcm \
        tpfd $tpfd treset $treset tbb $tbb tfine $fine twin $twin warp $warp phase0 $phase \
        lolfail [lol_deadline $case]]
    foreach weight $weights bit {0 1 2 3 4 5 6} {
        dict set values w$bit $weight
    }
    if {[dict get $case start] eq "preset"} {
        dict set values searchband 1
    }
    if {[dict get $case step] eq "frequency"} {
        dict set values fstep [expr {[dict get $case step_size] * 1e6 / $kcoarse}]
        dict set values tfstep [expr {[dict get $case step_us] * 1e-6}]
    }
    return $values
}

# Register writes, one 24-bit word each: address in bits 21:16, data below. BAND keeps its
# count of 15/16 and takes BANDF in 1/16 step. A case from presets holds the coarse code and
# shortens the search windows to 32 reference cycles, since its search result is not used. A
# residual case shortens them too but keeps the search's code, so that it can re-centre.
proc logic::writes {case} {
    set bandf [expr {int(round([dict get $case bandf] * 16))}]
    set words [list [expr {(0x05 << 16) | ($bandf << 7) | 15}]]
    if {[dict get $case start] in {preset residual}} {
        lappend words [expr {(0x04 << 16) | 0x0905}]
    }
    if {[dict get $case start] eq "preset"} {
        lappend words [expr {(0x01 << 16) | 0x8000 | [target_code $case]}]
    }
    lappend words [expr {(0x00 << 16) | 0x3}]
    return "[join [lmap word $words {format %06x $word}] \n]\n"
}

# A residual case holds the coarse code that the search leaves when pfd_en rises and, while
# pfd_en stays high, moves the oscillator from that band to the target's band plus offset_steps
# fine steps. Acquisition then starts from the planted residual wherever the correction landed,
# and a later coarse move, such as a re-centre, still moves the frequency by its own bands. A
# held flag ramps with the held bits, so the move grows smoothly from zero as they settle.
proc logic::residual {case} {
    variable kcoarse
    if {[dict get $case start] ne "residual"} {
        return "* none\n"
    }
    set weights [weights $case]
    set kfine [expr {-[dict get $case fine_step_mhz] * 1e6}]
    set planted [expr {[weight_of $weights [target_code $case]] - $kfine * [dict get $case offset_steps] / $kcoarse}]
    set bits {0 1 2 3 4 5 6}
    set held [join [lmap bit $bits {format "[lindex $weights $bit]*v(held$bit)"}] +]
    set lines [list "acode \[[join [lmap bit $bits {format c$bit}]]\] \[[join [lmap bit $bits {format dcode$bit}]]\] slicer"]
    foreach bit $bits {
        lappend lines "ahold$bit dcode$bit den NULL NULL dheld$bit NULL holdflop"
    }
    lappend lines "aholdon dhigh den NULL NULL dheldon NULL holdflop" \
        ".model holdflop d_dff(clk_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)" \
        "aheld \[[join [lmap bit $bits {format dheld$bit}]] dheldon\] \[[join [lmap bit $bits {format held$bit}]] heldon\] driver" \
        "bresidual 0 ncoarse i=v(pfd_en)/{vdd}*([format %.6f $planted]*v(heldon)-($held))/{vdd}"
    return "[join $lines \n]\n"
}

# The phase window samples clk_q on the reference edge as the sampler samples clk_fb. A fault
# case ties it low or high, or takes the flip-flop's inverted output.
proc logic::window {case} {
    set model ".model windowflop d_dff(clk_delay={tbb-1p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0)"
    switch -- [dict get $case window] {
        normal {
            return "awindow dq dref NULL NULL dwin NULL windowflop\n$model\n"
        }
        reversed {
            return "awindow dq dref NULL NULL NULL dwin windowflop\n$model\n"
        }
        low {
            return "awindow dwin windowlow\n.model windowlow d_pulldown\n"
        }
        high {
            return "awindow dwin windowhigh\n.model windowhigh d_pullup\n"
        }
    }
    error "logic.tcl: unknown window [dict get $case window]"
}

proc logic::edges_of {case} {
    variable fref
    set length [expr {[dict get $case length_us] * 1e-6}]
    set count [expr {int(($length - 1e-9) * $fref) + 2}]
    set step 0
    set time inf
    if {[dict get $case step] eq "phase"} {
        set step [expr {[dict get $case step_size] * 1e-12}]
        set time [expr {[dict get $case step_us] * 1e-6}]
    }
    return [reference_edges 1e-9 $count $fref [expr {[dict get $case jitter_ps] * 1e-12}] \
        [dict get $case seed] $step $time]
}

proc logic::prepare {case} {
    variable run
    variable here
    variable fref
    variable vdd
    variable vcc
    set path [file join $run case_[dict get $case name]]
    file delete -force $path
    file mkdir $path

    # The model needs no device library, so the header holds the supplies alone.
    write_file [file join $path header.spice] ".param vdd=$vdd\n.param vcc=$vcc\n"
    set lines {}
    dict for {name value} [parameters $case] {
        lappend lines ".param $name=$value"
    }
    write_file [file join $path model_params.spice] "[join $lines \n]\n"

    # The reference reaches the PFD 1 ps after its edge, as the feedback does through its slicer.
    set edges [lmap edge [edges_of $case] {expr {$edge + 1e-12}}]
    write_file [file join $path reference.txt] [reference_source $edges $fref]
    write_file [file join $path writes.hex] [writes $case]
    write_file [file join $path residual.spice] [residual $case]
    write_file [file join $path window.spice] [window $case]
    write_file [file join $path tran.spice] ".tran 1p [dict get $case length_us]u 0 [step_of $case]\n"
    file copy [file join $here logic ctrl_dig.sp] [file join $run pll_ctrl_cosim.vvp] $path
    return $path
}

# Parallel runs

proc logic::job_limit {} {
    variable jobs
    if {[info exists ::env(LOGIC_JOBS)] && $::env(LOGIC_JOBS) ne ""} {
        if {![string is integer -strict $::env(LOGIC_JOBS)] || $::env(LOGIC_JOBS) < 1} {
            error "logic.tcl: LOGIC_JOBS must be a positive count, got \"$::env(LOGIC_JOBS)\""
        }
        return $::env(LOGIC_JOBS)
    }
    return $jobs
}

# Runs go longest first, and the loop looks at them five times a second. A run's pipe reaches
# end of file as soon as its shell hands the output to ngspice.log, so the process itself is
# watched.
proc logic::run_all {cases} {
    variable here
    set limit [job_limit]
    set queue [lsort -real -decreasing -index 1 [lmap case $cases {list $case [dict get $case length_us]}]]
    set results [dict create]
    set running [dict create]
    set started 0
    set report [expr {[clock seconds] + $spice::progress_every}]
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < $limit} {
            set case [lindex $queue 0 0]
            set queue [lrange $queue 1 end]
            set name [dict get $case name]
            incr started
            puts [format "case %s: started, %d of %d, %g us at a %g ps maximum step" $name $started \
                [llength $cases] [dict get $case length_us] [expr {[step_of $case] * 1e12}]]
            dict set running $name [ngspice_start [prepare $case] [file join $here logic loop.sp]]
        }
        after 200
        dict for {name job} $running {
            if {![ended $job]} {
                continue
            }
            set cpu [cpu_seconds $job]
            if {[catch {ngspice_finish $job} log]} {
                dict set results $name [dict create error $log]
                puts "case $name: ngspice failed"
            } else {
                dict set results $name [dict create log $log path [lindex $job 1] cpu $cpu]
                puts "case $name: finished, $cpu s CPU, [points_of $log] time points"
            }
            dict unset running $name
        }
        if {[clock seconds] >= $report} {
            incr report $spice::progress_every
            dict for {name job} $running {
                set simulated [simulated [lindex $job 1]]
                puts "case $name: [expr {$simulated eq "" ? "still starting" : "$simulated simulated"}]"
            }
        }
    }
    return $results
}

# A job's ngspice has ended when its process is a zombie. Without /proc the answer is yes, and
# ngspice_finish then waits for the exit.
proc logic::ended {job} {
    if {[catch {read_file /proc/[pid [lindex $job 0]]/stat} stat]} {
        return 1
    }
    return [regexp {^\d+ \(.*\) Z } $stat]
}

# CPU seconds of an ended job's ngspice, the co-simulated logic included, since Icarus runs
# inside its process. ngspice's own analysis time is elapsed time and grows with the machine's
# load.
proc logic::cpu_seconds {job} {
    if {[catch {stat_cpu [read_file /proc/[pid [lindex $job 0]]/stat]} seconds]} {
        return ?
    }
    return [format %.1f $seconds]
}

# Simulated time of a run so far, from ngspice's progress lines, or "" before the first
proc logic::simulated {path} {
    set simulated ""
    catch {
        set simulated [lindex [regexp -all -inline {Reference value\s*:\s*(\S+)} \
            [read_file [file join $path ngspice.log]]] end]
    }
    if {![measure::is_number $simulated]} {
        return ""
    }
    return [format "%.2f us" [expr {$simulated * 1e6}]]
}

# Verdict of a case

proc logic::analysis_of {log} {
    if {[regexp -line {Transient analysis time = (\S+)} $log -> seconds] && [measure::is_number $seconds]} {
        return $seconds
    }
    return ?
}

proc logic::points_of {log} {
    if {[regexp -line {Transient timepoints = (\S+)} $log -> points] && [string is integer -strict $points]} {
        return $points
    }
    return ?
}

proc logic::verdict {case result} {
    variable vdd
    variable carries
    variable kcoarse
    variable heavy
    if {[dict exists $result error]} {
        return [list 0 "the run failed: [dict get $result error]" {}]
    }
    set path [dict get $result path]
    set trace [read_trace [file join $path trace.txt]]
    set facts [facts $case $trace]

    if {"rms" in [dict get $case checks] && [dict get $facts locked] ne ""} {
        set ref [edges_of $case]
        set fb [rising_edges [file join $path waves.txt] v(clk_fb) [expr {$vdd / 2}] [list tanh_level $vdd]]
        set errors [pfd_errors $ref $fb [dict get $facts locked] [expr {[dict get $facts end] - 1e-9}]]
        dict set facts rms [rms $errors]
        dict set facts rms_budget [rms_budget [expr {[dict get $case fine_step_mhz] * 1e6}] \
            [expr {[dict get $case jitter_ps] * 1e-12}]]
    }
    if {"recentre" in [dict get $case checks]} {
        set width 1.0
        if {[dict get $case carry] ne "none"} {
            set low [lindex [dict get $carries [dict get $case carry]] 0]
            set start [dict get $facts pfd_en]
            dict set facts carry_crossed [expr {$start ne "" && [crossed $trace $start $low]}]
            set width [expr {$heavy - 7}]
        }

        # half the band re-centred across, in fine steps, plus two
        set wide [expr {$width * abs($kcoarse) / ([dict get $case fine_step_mhz] * 1e6)}]
        dict set facts recentre_limit [expr {$wide / 2 + 2}]
        dict set facts moves [recentre_moves $trace [weights $case] $kcoarse \
            [expr {-[dict get $case fine_step_mhz] * 1e6}] [dict get $case bandf]]
    }
    file delete [file join $path waves.txt]
    return [concat [judge $case $facts] [list $facts]]
}

proc logic::summary {case facts} {
    set parts {}
    if {[dict get $facts end] < [dict get $case length_us] * 1e-6 - 30e-9} {
        lappend parts "run stopped at [logicbench::us [dict get $facts end]] us"
    }
    foreach {key label} {pfd_en pfd_en tracking tracking locked locked} {
        if {[dict exists $facts $key] && [dict get $facts $key] ne ""} {
            lappend parts "$label [format %.2f [expr {[dict get $facts $key] * 1e6}]] us"
        }
    }
    if {[llength [dict get $facts lol]]} {
        lappend parts "lol [join [lmap time [dict get $facts lol] {format %.2f [expr {$time * 1e6}]}] {, }] us"
    }
    if {[dict exists $facts run_locked]} {
        lappend parts "longest run in lock [dict get $facts run_locked], code travel [format %.2f [dict get $facts travel_locked]] step"
    }
    if {[dict exists $facts run_after_step]} {
        lappend parts "longest run after the step [dict get $facts run_after_step]"
    }
    lappend parts "lock declared [dict get $facts lock_rises] times"
    if {[dict exists $facts moves]} {
        set moves [lmap move [dict get $facts moves] {
            format "%+.2f (bound %.2f)" [expr {[lindex $move 1] / 1e6}] [expr {[lindex $move 2] / 1e6}]
        }]
        lappend parts "frequency across the coarse moves [join $moves {, }] MHz"
    }
    if {[dict get $facts armed] eq ""} {
        lappend parts "window never armed"
    } else {
        lappend parts "window armed [logicbench::us [dict get $facts armed]] us"
    }
    if {[llength [dict get $facts window_lol]]} {
        lappend parts "window lol [join [lmap time [dict get $facts window_lol] {logicbench::us $time}] {, }] us"
    } else {
        lappend parts "no window lol"
    }
    if {[dict get $facts fault_lock_end] || [dict get $facts fault_search_end]} {
        lappend parts "window faults lock [dict get $facts fault_lock_end] search [dict get $facts fault_search_end]"
    }
    if {[llength [dict get $facts restarts]]} {
        lappend parts "search restarted [join [lmap time [dict get $facts restarts] {logicbench::us $time}] {, }] us"
    }
    if {[dict exists $facts rms]} {
        lappend parts "PFD error [format %.3f [expr {[dict get $facts rms] * 1e12}]] ps rms (budget [format %.3f [expr {[dict get $facts rms_budget] * 1e12}]])"
    }
    lappend parts "coarse [dict get $facts coarse_start] to [dict get $facts coarse_end], fine [format %.2f [dict get $facts code_end]], re-centres [dict get $facts recentres]"
    return [join $parts {; }]
}

# Icarus part

# The band-search and reset cases run in Icarus behind the package logic_icarus, which gives its
# cases as {name passed reason} and the count of unknown outputs in the reset test.
proc logic::icarus_part {limit} {
    variable run
    if {[catch {package require logic_icarus} message]} {
        return [list [list [list icarus 0 "the Icarus cases can't run: $message"]] ""]
    }
    if {[catch {logic_icarus::run [file join $run icarus] -jobs $limit \
                    -report [list apply {{name} {puts "icarus $name: started"}}]} result]} {
        return [list [list [list icarus 0 "the Icarus cases failed to run: $result"]] ""]
    }
    return [list [dict get $result cases] [dict get $result reset_unknowns]]
}

# Bench

proc logic::start {} {
    variable run
    variable vdd
    variable vcc
    variable root
    set run [spice::init]
    set vdd [setting SIGNOFF_VDD]
    set vcc [setting SIGNOFF_VCC]

    # the co-simulation with the bench's ports and its trace
    set sources [concat [list [file join $root model pll_ctrl_cosim.sv] [file join $root model reg_writer.sv]] \
        [lsort [glob -directory [file join $root rtl] *.sv]]]
    exec iverilog -g2012 -DLOGIC_BENCH -o [file join $run pll_ctrl_cosim.vvp] {*}$sources 2>@1
}

# Every case file, or the named ones while designing
proc logic::cases {names} {
    variable root
    set folder [file join $root tests cases]
    if {[llength $names]} {
        set files [lmap name $names {file join $folder logic_case_$name}]
    } else {
        set files [lsort [glob -nocomplain -directory $folder logic_case_*]]
    }
    if {[llength $files] == 0} {
        error "logic.tcl: no case files tests/cases/logic_case_*"
    }
    return [lmap file $files {read_case $file}]
}

proc logic::bench {args} {
    set cases [cases $args]
    lassign [icarus_part [job_limit]] icarus unknowns
    set results [run_all $cases]

    set failed {}
    set crashed 0
    foreach item $icarus {
        lassign $item name passed reason
        puts "icarus $name: [expr {$passed ? "pass" : "FAIL $reason"}]"
        if {!$passed} {
            lappend failed "icarus $name: $reason"
        }
    }
    set total 0.0
    set cpuTotal 0.0
    set times {}
    foreach case $cases {
        set name [dict get $case name]
        set result [dict get $results $name]
        set analysis ?
        set cpu ?
        if {[dict exists $result log]} {
            set analysis [analysis_of [dict get $result log]]
            set cpu [dict get $result cpu]
            if {$analysis ne "?"} {
                set total [expr {$total + $analysis}]
                lappend times $name $analysis
            }
            if {$cpu ne "?"} {
                set cpuTotal [expr {$cpuTotal + $cpu}]
            }
        } else {
            set crashed 1
        }
        if {[catch {verdict $case $result} outcome]} {
            set outcome [list 0 "its result could not be read: $outcome" {}]
        }
        lassign $outcome passed reason facts
        set line "case $name: [expr {$passed ? "pass" : "FAIL $reason"}] ($cpu s CPU, $analysis s of analysis)"
        if {[dict size $facts]} {
            append line "\n    [summary $case $facts]"
        }
        puts $line
        if {!$passed} {
            lappend failed "$name: $reason"
        }
    }
    foreach item $failed {
        puts "failed: $item"
    }
    puts "model runs: [llength $cases], [format %.1f [expr {$cpuTotal / 60}]] CPU minutes,\
        [format %.1f [expr {$total / 60}]] minutes of ngspice analysis"
    if {[llength $times]} {
        lassign [worst_case $times] name analysis
        puts "longest model run: $name, [format %.0f $analysis] s of analysis"
    }
    print failures [llength $failed]
    if {$unknowns ne ""} {
        print reset_unknowns $unknowns
    }
    if {$crashed || $unknowns eq ""} {
        exit 1
    }
}

# Band search and correction alone, with the PFD off, over the sweep. The residual is the
# distance from the target to the chosen band's centre, by the model's frequency law.
proc logic::sweep {} {
    variable sweep_steps
    variable sweep_targets
    variable sweep_spacing
    variable sweep_phases
    variable sweep_limit
    variable preset
    variable tmax_sweep
    set cases {}
    foreach step $sweep_steps {
        for {set target 0} {$target < $sweep_targets} {incr target} {
            set position [expr {$target * $sweep_spacing}]
            for {set phase 0} {$phase < $sweep_phases} {incr phase} {

                # The PFD is off, so the oscillator needs no short step at its edges.
                set case [dict create name sweep_${step}_${target}_$phase start search fc_mhz 4.48 \
                    fine_step_mhz 1.25 jitter_ps 0 seed 1 bandf 14.5 carry none \
                    offset_steps [expr {$position * $step / 1.25}] step none step_size 0 step_us 0 \
                    length_us 7.2 checks {} window normal \
                    sweep [list [expr {-$step * 1e6}] [expr {2 * acos(-1) * $phase / $sweep_phases}] $tmax_sweep]]
                lappend cases $case
            }
        }
    }
    set results [run_all $cases]

    set residuals {}
    set outside 0
    set total 0.0
    foreach case $cases {
        set name [dict get $case name]
        set result [dict get $results $name]
        lassign [dict get $case sweep] band
        set target [expr {$preset + [dict get $case offset_steps] * 1.25e6 / abs($band)}]
        if {[dict exists $result error]} {
            puts "sweep $name: FAIL the run failed: [dict get $result error]"
            incr outside
            continue
        }
        set analysis [analysis_of [dict get $result log]]
        if {$analysis ne "?"} {
            set total [expr {$total + $analysis}]
        }
        set trace [read_trace [file join [dict get $result path] trace.txt]]
        file delete [file join [dict get $result path] waves.txt]
        set start [first_time $trace pfd_en 1]
        if {$start eq "" || [first_time $trace cal_fail 1] ne ""} {
            puts "sweep $name: FAIL the search did not end in pull-in"
            incr outside
            continue
        }
        set coarse [value_at $trace coarse $start]
        set residual [expr {abs($band) * ($coarse - $target) / 1e6}]
        lappend residuals $name [expr {abs($residual)}]
        if {abs($residual) > $sweep_limit} {
            incr outside
        }
        puts [format "sweep %s: band step %.1f MHz, target at code %.2f, coarse %d, residual %+.1f MHz" \
            $name [expr {abs($band) / 1e6}] $target $coarse $residual]
    }
    lassign [worst_case $residuals] worst figure
    puts "sweep: worst residual at $worst; [format %.1f [expr {$total / 60}]] minutes of ngspice analysis"
    print sweep_worst_residual_mhz $figure
    print sweep_outside $outside
}

# Run as a script, not when sourced
# An error prints its trace on stdout and its message as the last line on stderr.
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set mode [lindex $::argv 0]
    if {$mode ni {bench sweep}} {
        puts stderr "usage: tclsh bench/logic.tcl bench ?case ...?|sweep"
        exit 2
    }
    if {[catch {logic::start; logic::${mode} {*}[lrange $::argv 1 end]} message]} {
        puts $::errorInfo
        flush stdout
        puts stderr $message
        exit 1
    }
}
