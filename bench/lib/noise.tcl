# Noise budget of the loop at one corner: the decks under bench/noise and model/noise_budget.py

package require Tcl 8.6
package require spice
package provide noise 1.0

namespace eval noise {
    variable decks [file normalize [file join [file dirname [info script]] .. noise]]

    # impulse sensitivity: kicks, periods between kicks, charge of each
    variable kicks 20
    variable spacing 4
    variable charge 10e-15

    # points of the tank cycle held for .noise
    variable points 16

    # solver options of the chain deck, in the order tried where a run finds no operating point
    # Newton from the nodesets fails and gmin stepping finds the point, and every iteration
    # with 1500 nodesets costs 25 to 140 ms, so the first set skips direct Newton and solves
    # with KLU (33 s in place of 68 s at typical and 29 s in place of 89 s at slow, with waves
    # within 0.5 mV). At fast only the transient op finds a point, and it fails under KLU, so the
    # next set is the one that found it there before. The first set skips source stepping,
    # which never served it and took 10 of the 22 s that its failure cost at fast.
    variable chain_options {{itl1=100 noopiter klu srcsteps=0} itl1=100 {} gmin=1e-11 reltol=1e-4 gmin=1e-10 gmin=1e-9}

    # CML stages, one ngspice run each. The stages of one deck shared every operating point, so
    # the hardest (D5 with the sampler as load) set the iterations of all. One deck for D2 to D5
    # and the clk_fb converter took 41 s at typical, and the ten decks take 4 s with the same
    # noise within 2e-7.
    variable stages {cml_rx cml_cref cml_bb cml_buf cml_d1 cml_d2 cml_d3 cml_d4 cml_d5 cml_cfb}


    # every transient here measures phase or an edge, so it keeps this step
    variable tmax 2e-12

    # loop facts that no fit gives
    variable shift 12
    variable ratio 32
    variable fref 312.5e6
}

proc noise::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc noise::script {} {
    return [spice::need [file join $spice::root model noise_budget.py]]
}

# The budget prints its complaint on stderr and exits 1; that message is the error.
proc noise::budget_step {args} {
    if {[catch {exec [python] [script] {*}$args 2>@1} output]} {
        error "noise budget failed: [string trim $output]"
    }
    return $output
}

# Fine cells of the corner's bank_fine, from its port list
proc noise::fine_cells {path} {
    set text [spice::read_file [file join $path cells.spice]]
    if {![regexp -nocase -line {^\.subckt\s+bank_fine\s+(.*)$} $text -> ports]} {
        error "the corner's netlist has no bank_fine"
    }
    set count 0
    while {[regexp -nocase "(^|\\s)f${count}(\\s|\$)" $ports]} {
        incr count
    }
    if {$count == 0} {
        error "bank_fine has no fine code ports"
    }
    return $count
}

# Bank codes held at the logic's levels and the oscillator with every fine port named
proc noise::codes {path coarse fine} {
    set vdd [spice::setting SIGNOFF_VDD]
    set cells [fine_cells $path]
    set text ""
    for {set index 0} {$index < 7} {incr index} {
        append text "vc$index c$index 0 [expr {($coarse >> $index) & 1 ? $vdd : 0}]\n"
    }
    set ports {}
    for {set index 0} {$index < $cells} {incr index} {
        append text "vf$index f$index 0 [expr {$index < $fine ? $vdd : 0}]\n"
        lappend ports f$index
    }
    append text "xosc tp tn c0 c1 c2 c3 c4 c5 c6\n"
    foreach {a b c d e f g h} $ports {
        append text "+ [string trim "$a $b $c $d $e $f $g $h"]\n"
    }
    append text "+ vctrl vvar ib_vco vco_en vcc vdd 0 oscillator\n"
    spice::write_file [file join $path codes.spice] $text
    return $cells
}

# Node voltages at the last point of an ASCII raw file, as .nodeset lines. Branch currents,
# internal nodes and the nodes in skip are left out.
proc noise::settled_nodesets {raw skip} {
    set lines [split [spice::read_file $raw] \n]
    set count [lsearch -regexp -inline $lines {^No\. Variables:}]
    set first [lsearch -exact $lines Variables:]
    set start [lsearch -exact $lines Values:]
    if {![regexp {^No\. Variables:\s*(\d+)\s*$} $count -> count] || $first < 0 || $start < $first} {
        error "$raw is no ASCII raw file"
    }
    set names [lrange $lines [expr {$first + 1}] [expr {$start - 1}]]
    if {[llength $names] != $count} {
        error "$raw lists [llength $names] variables, expected $count"
    }
    set values [join [lrange $lines [expr {$start + 1}] end]]
    set values [regexp -all -inline {\S+} $values]
    set points [expr {[llength $values] / ($count + 1)}]
    if {$points == 0 || [llength $values] % ($count + 1) != 0} {
        error "$raw holds [llength $values] values, not whole points of $count variables"
    }
    set last [lrange $values end-[expr {$count - 1}] end]
    set nodesets ""
    foreach line $names value $last {
        if {[llength $line] != 3 || ![measure::is_number $value]} {
            error "$raw: unreadable variable \"$line\" or value \"$value\""
        }
        set name [lindex $line 1]
        if {![regexp {^v\((.*)\)$} $name -> node] || [string match *#* $node] || $node in $skip} {
            continue
        }
        append nodesets ".nodeset v($node)=$value\n"
    }
    if {$nodesets eq ""} {
        error "$raw holds no node voltage"
    }
    return $nodesets
}

# Analysis time of a deck's log, summed over its runs where the chain ran twice
proc noise::analysis_seconds {log} {
    set seconds 0.0
    foreach {line value} [regexp -all -line -inline {Total analysis time \(seconds\) = (\S+)} $log] {
        set seconds [expr {$seconds + $value}]
    }
    return $seconds
}

proc noise::time_note {log} {
    set runs [regexp -all -line {Total analysis time \(seconds\) = \S+} $log]
    if {$runs == 0} {
        return "ended without an analysis time"
    }
    set seconds [string trimright [format %.4f [analysis_seconds $log]] 0]
    if {$runs == 1} {
        return "took $seconds s of analysis"
    }
    return "took $seconds s of analysis in $runs runs"
}

# Runs: name, deck and what the deck needs before it starts
proc noise::prepare {name osc} {
    variable decks
    variable kicks
    variable spacing
    variable charge
    variable tmax
    variable points
    set path [spice::folder noise_$name]
    set coarse [dict get $osc coarse]
    set held [expr {int(round([dict get $osc fine]))}]
    switch $name {
        isf {
            codes $path $coarse $held
            budget_step kicks --folder $path --f0 [dict get $osc fpre] --count $kicks \
                --spacing $spacing --charge $charge --step $tmax
        }
        settle {
            codes $path $coarse $held
            file copy -force [file join $decks chain.spice] $path
        }
        chain {
            codes $path $coarse $held
            phase $path 1e-9 2.2e-9
            file copy -force [file join $decks chain.spice] $path
            spice::write_file [file join $path nodesets.spice] \
                [settled_nodesets [file join $spice::run noise_settle settle.raw] {tp tn}]
        }
        osc {
            codes $path $coarse $held
            budget_step held --isf [file join $spice::run noise_isf] --folder $path \
                --f0 [dict get $osc fpre] --points $points
        }
        cml_rx - cml_cref - cml_bb - cml_buf - cml_d1 - cml_d2 - cml_d3 - cml_d4 - cml_d5 - cml_cfb {
            set levels [file join $spice::run noise_cml_rx levels.spice]
            if {$name eq "cml_rx"} {
                budget_step levels --chain [file join $spice::run noise_chain] --folder $path \
                    --vdd [spice::setting SIGNOFF_VDD]
            } else {
                file copy -force [spice::need $levels] $path
            }
        }
        bank {
            spice::write_file [file join $path frequency.spice] ".csparam f0=[dict get $osc fpre]\n"
        }
        pfd {
            budget_step pfd --tran [file join $spice::run noise_pfd_tran] --folder $path \
                --vdd [spice::setting SIGNOFF_VDD]
        }
    }
    return $path
}

# The chain deck's operating point needs other solver options at some corners. The other
# decks run once under their own options.
# The budget holds bbpd's master across a feedback edge in its track phase, which ends at the
# reference's rising edge. Where no feedback edge falls in that phase after the budget's
# settling time, the master holds one level throughout, so the chain runs again with the
# reference edge placed 0.25 ns after the first feedback edge past 0.75 ns.
proc noise::finish {name job} {
    set log [spice::ngspice_finish_options $job]
    set path [lindex $job 1]
    set file [file join $path chain_waves.txt]
    if {$name ne "chain" || [master_crosses $file 0.6e-9]} {
        return $log
    }
    set waves [measure::read_waves $file]
    set difference [lmap plus [dict get $waves v(fbp)] minus [dict get $waves v(fbn)] {expr {$plus - $minus}}]
    set edges [concat [measure::crossings [dict get $waves time] $difference 0 rise] \
        [measure::crossings [dict get $waves time] $difference 0 fall]]
    set later [lsort -real [lmap edge $edges {expr {$edge > 0.75e-9 ? $edge : [continue]}}]]
    if {[llength $later] == 0} {
        error "noise budget: no feedback edge after 0.75 ns in $path"
    }
    set reference [expr {[lindex $later 0] + 0.25e-9}]
    puts "noise budget: bbpd's master holds one level in $path; running the chain again with the reference edge at [format %.3g $reference] s"
    file rename -force $file [file join $path chain_waves.held.txt]
    set first $log
    phase $path $reference [expr {max(2.2e-9, $reference + 0.45e-9)}]
    set log [spice::ngspice_finish_options [spice::ngspice_start_options $path \
        [file join $path deck.sp] [list [spice::options_used $path]]]]
    if {![master_crosses $file 0.6e-9]} {
        error "noise budget: bbpd's master holds one level in $path with the reference edge at $reference s"
    }
    return "$first\n$log"
}

proc noise::phase {path reference stop} {
    spice::write_file [file join $path phase.spice] ".param tref=$reference\n.tran 1p $stop 0 2p\n"
}

# Whether bbpd's master output crosses zero after the given time
proc noise::master_crosses {file after} {
    set waves [measure::read_waves $file]
    set times [dict get $waves time]
    set difference [lmap plus [dict get $waves v(xbb.mp)] minus [dict get $waves v(xbb.mn)] {
        expr {$plus - $minus}
    }]
    foreach sense {rise fall} {
        if {[catch {measure::crossings $times $difference 0 $sense} found]} {
            if {![string match "crossings: no *" $found]} {
                error $found
            }
            continue
        }
        foreach time $found {
            if {$time > $after} {
                return 1
            }
        }
    }
    return 0
}

proc noise::start {name path} {
    variable chain_options
    if {$name eq "chain"} {
        return [spice::ngspice_start_options $path [deck $name] $chain_options]
    }
    return [list {*}[spice::ngspice_start $path [deck $name]] {""} 0]
}

proc noise::deck {name} {
    variable decks
    if {[string match cml_* $name]} {
        return [file join $decks $name.sp]
    }
    return [file join $decks [dict get {isf osc_isf.sp settle chain_settle.sp chain chain_tran.sp osc osc_noise.sp
        pump pump_noise.sp bank bank_q.sp pfd_tran pfd_tran.sp pfd pfd_noise.sp} $name]]
}

# The budget at this corner from the block fits (pll::fits gives osc and pump), with at most
# jobs decks running at once. A wave's decks need nothing of each other, only of earlier waves.
proc noise::budget {osc pump {jobs 1}} {
    variable shift
    variable ratio
    variable fref
    variable points
    variable stages
    set seconds 0.0
    foreach wave [list {isf settle pump bank pfd_tran} {chain osc pfd} $stages] {
        set running {}
        while {[llength $wave] || [llength $running]} {
            while {[llength $wave] && [llength $running] < 2 * max($jobs, 1)} {
                set wave [lassign $wave name]
                set path [prepare $name $osc]
                puts "noise budget: $name deck starts"
                lappend running $name [start $name $path]
            }
            set running [lassign $running name job]
            set log [finish $name $job]
            puts "noise budget: $name deck [time_note $log]"
            set seconds [expr {$seconds + [analysis_seconds $log]}]
        }
    }

    set parameters [list ratio=$ratio fref=$fref shift=$shift \
        temp=[spice::setting SIGNOFF_TEMP] vdd=[spice::setting SIGNOFF_VDD] \
        cells=[fine_cells [file join $spice::run noise_isf]]]
    foreach name {kvp kfine} {
        lappend parameters $name=[dict get $osc $name]
    }
    lappend parameters npre=[dict get $osc fine]
    foreach name {ipup ipdn r cr tpfd treset} {
        lappend parameters $name=[dict get $pump $name]
    }
    set run $spice::run
    set output [budget_step budget \
        --isf [file join $run noise_isf] --osc [file join $run noise_osc] \
        --chain [file join $run noise_chain] \
        --cml {*}[lmap name $stages {file join $run noise_$name}] \
        --pump [file join $run noise_pump] --bank [file join $run noise_bank] \
        --pfd [file join $run noise_pfd] --pfd-tran [file join $run noise_pfd_tran] \
        --points $points --parameters [join $parameters] \
        --table [file join $run noise_budget.txt]]

    set result [dict create analysis_seconds $seconds report $output]
    set shares [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+): (.*)$} $line -> name text]} {
            dict set result $name $text
            continue
        }
        if {![regexp {^(\S+) = (\S+)$} $line -> name value] || ![measure::is_number $value]} {
            error "noise budget: unreadable line \"$line\""
        }
        if {[regexp {^share_(.*)_ps$} $name -> source]} {
            dict set shares $source $value
        } else {
            dict set result $name $value
        }
    }
    foreach name {jitter_ps sampler_jitter_ps} {
        if {![dict exists $result $name] || ![measure::is_number [dict get $result $name]]} {
            error "noise budget: no figure $name"
        }
    }
    if {[dict size $shares] == 0} {
        error "noise budget: no source shares"
    }
    dict set result shares $shares
    return $result
}
