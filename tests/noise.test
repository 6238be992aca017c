# Tests of the noise budget (model/noise_budget.py) on signals with known answers

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}

# One Python check by name; a check that can't run is a failure, never a skip.
proc check {name} {
    global python root
    if {[catch {exec $python [file join $root model noise_budget_test.py] $name 2>@1} output]} {
        return [string trim $output]
    }
    return [lindex [split [string trim $output] \n] end]
}

# Known answers
test noise-1.1 {Leeson's formula at 1 MHz, and with F doubled} {check leeson_known} pass
test noise-1.2 {a sinusoidal ISF with the tank's own noise gives Leeson's figure} {check isf_matches_leeson} pass
test noise-1.3 {bank Q at codes 0, 20, 40 and 80} {check bank_q_known} pass
test noise-1.4 {bank Q refuses a code outside the bank} {check bank_q_range} pass
test noise-1.5 {cell capacitance and Q from admittance} {check cell_admittance} pass
test noise-1.6 {quantisation sigma of the fine bank} {check dsm_formula} pass
test noise-1.7 {modulator phase spectrum holds 2/3 of the sample variance} {check dsm_spectrum} pass
test noise-1.8 {edge jitter of white noise over a known slope} {check edge_white} pass
test noise-1.9 {edge jitter weights levels by time, in both orders} {check edge_weights} pass
test noise-1.10 {loop crossover and transfer limits} {check loop_crossover} pass
test noise-1.11 {ISF recovered from a tank with known phase steps} {check isf_known} pass
test noise-1.12 {a phase advance comes out positive} {check isf_sign} pass
test noise-1.13 {tail pushing of both signs over a drifting frequency} {check pushing_known} pass
test noise-1.14 {slow tail noise fed into one side reaches the tank whole, median over the held points} {check flicker_pushing} pass
test noise-1.15 {pump noise chopped by the reset pulse, white and flicker} {check pump_gating} pass
test noise-1.16 {pump flicker summed from a raw file of every device's sources} {check raw_flicker} pass
test noise-1.17 {PFD stages held on the right edge, with their slopes and the dwell inside it} {check pfd_instants} pass
test noise-1.18 {PFD stage jitter from white noise current on a known node, and the levels run} {check pfd_edge} pass
test noise-1.19 {modulator tone at a fraction of 1/2, and at twice the step} {check dsm_half} pass
test noise-1.20 {modulator lines at a fraction of 1/10 against the modulator run step by step} {check dsm_tenth} pass
test noise-1.21 {lines put on the budget's grid keep their power} {check dsm_deposit} pass
test noise-1.22 {oscillator term on Leeson's estimate, and past the bound with its noise doubled or halved} {check leeson_whole} pass

# Worst picks
test noise-2.1 {largest source and worst corner with unequal values in both orders} {check worst_both_orders} pass
test noise-2.2 {worst modulator fraction in both orders, and the sweep under a narrow pass} {check dsm_worst} pass

# Inputs that must fail
test noise-3.1 {a good .noise file is read} {check noise_ok} pass
test noise-3.2 {a missing .noise file fails} {check noise_missing} pass
test noise-3.3 {garbled .noise files fail} {check noise_garbled} pass
test noise-3.4 {garbled ISF waves and kick lists fail} {check isf_garbled} pass
test noise-3.5 {kicks that leave part of the cycle unsampled fail} {check isf_unsampled} pass
test noise-3.6 {garbled loop parameters fail} {check parameters_garbled} pass
test noise-3.7 {the budget fails when its runs are missing} {check budget_missing_run} pass
test noise-3.8 {a garbled tail step or too few cycles around it fails} {check push_garbled} pass
test noise-3.9 {a PFD run that is no transient, lacks a node or whose UP never rises fails} {check pfd_garbled} pass
test noise-3.10 {an unknown check name fails} {string match pass [check no_such_check]} 0
test noise-3.11 {a modulator fraction outside 0 to 1, a negative step or no fraction fails} {check dsm_garbled} pass
test noise-3.12 {Leeson's check fails beyond 1.5 dB either side and on a figure that is not a number} {check leeson_bound} pass

# Bank codes for the decks
lappend auto_path [file join $root bench lib]
package require noise

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] "noise_test.[pid]"]
file mkdir $scratch

proc cells_folder {name} {
    global root scratch
    set path [file join $scratch $name]
    file mkdir $path
    file copy -force [file join $root tests cases $name.spice] [file join $path cells.spice]
    return $path
}

test noise-4.1 {fine cells counted from the corner's bank_fine} {
    noise::fine_cells [cells_folder noise_cells_80]
} 80

test noise-4.2 {a netlist without bank_fine fails} {
    list [catch {noise::fine_cells [cells_folder noise_cells_none]} message] $message
} {1 {the corner's netlist has no bank_fine}}

test noise-4.3 {coarse 65 sets c0 and c6, fine 37 sets f0 to f36} {
    set ::env(SIGNOFF_VDD) 1.2
    set path [cells_folder noise_cells_80]
    noise::codes $path 65 37
    set text [spice::read_file [file join $path codes.spice]]
    list [regexp -all -line {^vc\d+ c\d+ 0 1.2$} $text] [regexp -line {^vc0 c0 0 1.2$} $text] \
        [regexp -line {^vc6 c6 0 1.2$} $text] [regexp -all -line {^vf\d+ f\d+ 0 1.2$} $text] \
        [regexp -line {^vf36 f36 0 1.2$} $text] [regexp -line {^vf37 f37 0 0$} $text] \
        [regexp -all {\mf\d+\M} [lindex [regexp -inline {xosc[^\n]*(\n\+[^\n]*)*} $text] 0]]
} {2 1 1 37 1 1 80}

test noise-5.1 {nodesets from the last point of a settling run, voltages only, tp skipped} {
    noise::settled_nodesets [file join $root tests cases noise_settle.raw] {tp tn}
} ".nodeset v(bias_en)=1.260000000000000e+00\n.nodeset v(xptat.core_a)=8.123450000000000e-01\n"

test noise-5.2 {a settling run cut off inside its last point fails} {
    list [catch {noise::settled_nodesets [file join $root tests cases noise_settle_cut.raw] {}} message] \
        [string match {*not whole points of 6 variables} $message]
} {1 1}

test noise-6.1 {bbpd's master crossing after the settling time is seen} {
    noise::master_crosses [file join $root tests cases noise_master_crossing.txt] 0.6e-9
} 1

test noise-6.2 {a crossing before the settling time does not count} {
    noise::master_crosses [file join $root tests cases noise_master_crossing.txt] 1.6e-9
} 0

test noise-6.3 {a master holding one level has no crossing} {
    noise::master_crosses [file join $root tests cases noise_master_held.txt] 0.6e-9
} 0

test noise-6.4 {a chain run without the master's nodes fails} {
    list [catch {noise::master_crosses [file join $root tests cases noise_master_nodes_missing.txt] 0.6e-9}]
} 1

# Outputs of a CML deck: the names of its noise files
proc deck_outputs {path} {
    set text [spice::read_file $path]
    set names {}
    foreach {line name} [regexp -all -line -inline {^\s*set file = (\w+)_noise_} $text] {
        lappend names $name
    }
    foreach {line runs} [regexp -all -line -inline {^\s*foreach run (.+)$} $text] {
        lappend names {*}$runs
    }
    return $names
}

test noise-7.1 {the stage decks write each CML block of the budget once} {
    set names {}
    foreach stage $noise::stages {
        lappend names {*}[deck_outputs [spice::need [noise::deck $stage]]]
    }
    set blocks [exec $python -c "import sys; sys.path.insert(0, sys.argv\[1\]); import noise_budget; print(' '.join(noise_budget.BLOCKS))" \
        [file join $root model]]
    list [llength $names] [expr {[lsort $names] eq [lsort $blocks]}]
} {11 1}

test noise-7.2 {a stage without a deck fails} {
    list [catch {spice::need [noise::deck cml_none]} message] [string match {*cml_none.sp is missing} $message]
} {1 1}

file delete -force $scratch

cleanupTests
