#!/usr/bin/env tclsh
# Datasheet plots: the lock transient of the settling run and the oscillator's tuning curves.
# Reads the folders that `make loop` and the tuning bench leave at the typical corner, and
# draws with gnuplot into doc/.

lappend auto_path [file join [file dirname [file normalize [info script]]] lib]
package require measure

set root [pwd]
set runs [file join $root build signoff]
set lockRun [file join $runs truquad.sim.loop spec loop typ settle_locked]
set tuningRun [file join $runs truquad.sim.tuning spec tuning typ]

proc need {path} {
    if {![file exists $path]} {
        error "plots.tcl: $path is missing; run make loop and the tuning bench first"
    }
    return $path
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "plots.tcl: gnuplot failed: $message"
    }
}

set work [file join $root build plots]
file mkdir $work

# Lock transient
set waves [measure::read_waves [need [file join $lockRun waves.txt]]]
set times [dict get $waves time]
set half 0.6
set enable [lindex [measure::crossings $times [dict get $waves v(pfd_en)] 0.9 rise] 0]
set ref {}
foreach edge [measure::crossings $times [dict get $waves v(clk_ref)] $half rise] {
    if {$edge > $enable} {
        lappend ref $edge
    }
}
set pairs [measure::phase_errors [lrange $ref 0 end-1] [measure::crossings $times [dict get $waves v(clk_fb)] $half rise]]
set start [lindex $ref 0]

set rows {}
foreach pair $pairs {
    lassign $pair time error
    lappend rows [format "%.4f %.3f" [expr {($time - $start) * 1e9}] [expr {$error * 1e12}]]
}
write_file [file join $work phase.txt] "[join $rows \n]\n"

set rows {}
set last -1
foreach time $times vctrl [dict get $waves v(vctrl)] fine [dict get $waves v(nfine)] {
    if {$time < $start - 20e-9 || $time - $last < 0.2e-9} {
        continue
    }
    set last $time
    lappend rows [format "%.4f %.5f %.3f" [expr {($time - $start) * 1e9}] $vctrl $fine]
}
write_file [file join $work analog.txt] "[join $rows \n]\n"

gnuplot "
set terminal pngcairo size 800,700 font ',10' noenhanced
set output '[file join $root doc lock_transient.png]'
set multiplot layout 3,1 title 'Loop bench settling run at typical: 40 ps reference step at pfd_en (schematic, behavioural oscillator and dividers)'
set grid
set xrange \[-20:*\]
set ylabel 'vctrl (V)'
plot '[file join $work analog.txt]' using 1:2 with lines notitle
set ylabel 'PFD phase error (ps)'
plot '[file join $work phase.txt]' using 1:2 with linespoints pointtype 7 pointsize 0.4 notitle
set ylabel 'fine code (cells on)'
set xlabel 'time from the first compared reference edge (ns)'
plot '[file join $work analog.txt]' using 1:3 with steps notitle
unset multiplot
"

# Tuning curves
set table [split [string trim [read [set channel [open [need [file join $tuningRun tuning.txt]]]]]] \n]
close $channel
set coarseRows {0 {} 80 {}}
set tuneRows {}
foreach line [lrange $table 1 end] {
    lassign $line coarse fine tune frequency
    if {![string is double -strict $frequency]} {
        error "plots.tcl: garbled row in tuning.txt: $line"
    }
    if {$tune == 0 && $fine in {0 80}} {
        dict lappend coarseRows $fine [format "%d %.5f" $coarse [expr {$frequency / 1e9}]]
    }
    if {$coarse == 64 && $fine == 40} {
        lappend tuneRows [format "%.3f %.5f" $tune [expr {$frequency / 1e9}]]
    }
}
write_file [file join $work coarse_fine0.txt] "[join [dict get $coarseRows 0] \n]\n"
write_file [file join $work coarse_fine80.txt] "[join [dict get $coarseRows 80] \n]\n"
write_file [file join $work vctrl.txt] "[join $tuneRows \n]\n"

gnuplot "
set terminal pngcairo size 800,400 font ',10' noenhanced
set output '[file join $root doc tuning_curves.png]'
set multiplot layout 1,2 title 'Tuning bench at typical, oscillator with buffer load, 2 ps maximum step (schematic)'
set grid
set xlabel 'coarse code'
set ylabel 'frequency (GHz)'
plot '[file join $work coarse_fine0.txt]' using 1:2 with linespoints title 'fine 0', \
     '[file join $work coarse_fine80.txt]' using 1:2 with linespoints title 'fine 80', \
     9.75 dashtype 2 notitle, 10.25 dashtype 2 notitle
set xlabel 'vctrl above vcm (V), coarse 64, fine 40'
plot '[file join $work vctrl.txt]' using 1:2 with linespoints notitle
unset multiplot
"
puts "plots.tcl: doc/lock_transient.png and doc/tuning_curves.png"
