# Run folders and ngspice runs for the command benches

package require Tcl 8.6
package require measure
package provide spice 1.0

namespace eval spice {
    namespace export setting need write_file read_file folder ngspice_start ngspice_finish \
        ngspice meas op_nodesets print cpu_note ngspice_start_options ngspice_finish_options \
        options_used bank_sources
    variable root
    variable run
    variable parents {oscillator pll}
    variable options_used [dict create]

    # seconds between progress lines of a run that is still going
    variable progress_every 60
}

# Progress lines reach the run's log as they are printed, not when the bench ends
fconfigure stdout -buffering line

# Environment and files

proc spice::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc spice::need {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    return $path
}

proc spice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::read_file {path} {
    set channel [open [need $path] r]
    set text [read $channel]
    close $channel
    return $text
}

# The run folder of the bench and a start-up file without its sourcepath line, because every
# deck includes its files from its own run folder.
proc spice::init {} {
    variable root
    variable run
    set root [pwd]
    set run [setting SIGNOFF_DIR]
    set lines {}
    # norefvalue goes too, because wait_run reads the simulated time from ngspice's
    # "Reference value" lines.
    foreach line [split [read_file [file join [setting SPICE_USERINIT_DIR] .spiceinit]] \n] {
        if {![string match -nocase "*sourcepath*" $line] && ![string match -nocase "*norefvalue*" $line]} {
            lappend lines $line
        }
    }
    set init [file join $run spiceinit]
    file mkdir $init
    write_file [file join $init .spiceinit] "[join $lines \n]\n"
    set ::env(SPICE_USERINIT_DIR) $init
    return $run
}

# A run folder holds the corner's header, the cells and the parents, so every deck includes them by name.
proc spice::folder {name} {
    variable run
    variable root
    variable parents
    set path [file join $run $name]
    file delete -force $path
    file mkdir $path
    file copy [need [setting SIGNOFF_HEADER]] [file join $path header.spice]
    file copy [need [setting SIGNOFF_NETLIST]] [file join $path cells.spice]
    set text ""
    foreach parent $parents {
        append text [read_file [file join $root circuits $parent.spice]] \n
    }
    write_file [file join $path parents.spice] $text
    return $path
}

# Bank codes held by sources at the logic's levels: binary coarse, thermometer fine
proc spice::bank_sources {coarse fine vdd cells} {
    set text ""
    for {set index 0} {$index < 7} {incr index} {
        append text "vc$index c$index 0 [expr {($coarse >> $index) & 1 ? $vdd : 0}]\n"
    }
    for {set index 0} {$index < $cells} {incr index} {
        append text "vf$index f$index 0 [expr {$index < $fine ? $vdd : 0}]\n"
    }
    return $text
}

# Running ngspice

# ngspice leaves exit status 0 after many errors, so the log is read too.
proc spice::ngspice_start {path deck} {
    set copy [file join $path deck.sp]
    if {[file normalize [need $deck]] ne [file normalize $copy]} {
        file copy -force $deck $copy
    }
    # stdin from /dev/null, so that no file of the run can take a closed descriptor 0. ngspice
    # keeps the pipe open on descriptor 3, so its end, and not its log's redirection, ends the
    # pipe that wait_run watches.
    set channel [open "|[list sh -c "cd [list $path] && exec ngspice -b deck.sp 3>&1 < /dev/null > ngspice.log 2>&1"]" r]
    return [list $channel $path]
}

# While a run goes on, its simulated time from ngspice's own progress lines, every
# progress_every seconds. The clock is called by its full name, because the loop bench's tests
# define a clock of their own.
proc spice::wait_run {channel path} {
    variable progress_every
    set started [::tcl::clock::seconds]
    set next [expr {$started + $progress_every}]
    fconfigure $channel -blocking 0
    while {1} {
        read $channel
        if {[eof $channel]} {
            break
        }
        after 1000
        if {[::tcl::clock::seconds] < $next} {
            continue
        }
        incr next $progress_every
        set minutes [expr {([::tcl::clock::seconds] - $started) / 60}]
        set simulated ""
        catch {
            set log [read_file [file join $path ngspice.log]]
            set simulated [lindex [regexp -all -inline {Reference value\s*:\s*(\S+)} $log] end]
        }
        if {[measure::is_number $simulated]} {
            puts [format "run %s: %.2f ns simulated after %d min" [file tail $path] [expr {$simulated * 1e9}] $minutes]
        } else {
            puts [format "run %s: still going after %d min" [file tail $path] $minutes]
        }
    }
    fconfigure $channel -blocking 1
}

proc spice::ngspice_finish {job {tries 2}} {
    lassign $job channel path
    wait_run $channel $path
    set failed [catch {close $channel} message]

    # ngspice 45 has crashed in some runs of decks that hold the co-simulation (the failure notes
    # tell how). A crash, a run killed by any signal, is never taken as a result: the same deck
    # runs once more.
    if {$failed && [string match "child killed*" $message] && $tries > 1} {
        puts "ngspice crashed in $path ($message); running the same deck again"
        return [ngspice_finish [ngspice_start $path [file join $path deck.sp]] [expr {$tries - 1}]]
    }
    set log [read_file [file join $path ngspice.log]]
    set bad {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|no such vector|could not find|unknown subckt|undefined parameter} $line]} {
            lappend bad [string trim $line]
        }
    }
    if {[llength $bad]} {
        error "ngspice failed in $path: [lindex $bad 0]"
    }
    if {$failed} {
        set last [lindex [split [string trim $log] \n] end]
        error "ngspice failed in $path: $message; its log ends with: $last"
    }
    return $log
}

# The operating points of decks that hold ptat's core, the PFD's flip-flops and bbpd converge
# under one set of solver options at one corner and fail under the same set at another, and a
# small change of a block moves which. Such a deck includes options.spice from its folder, and
# a run that finds no operating point is made again with the next set of the list.
proc spice::ngspice_start_options {path deck settings {index 0}} {
    set options [lindex $settings $index]
    write_file [file join $path options.spice] \
        [expr {$options eq "" ? "* solver options of the deck\n" : ".options $options\n"}]
    return [list {*}[ngspice_start $path $deck] $settings $index]
}

proc spice::ngspice_finish_options {job} {
    variable options_used
    lassign $job channel path settings index
    while {[catch {ngspice_finish [list $channel $path]} log]} {
        if {![string match -nocase "*op failed*" $log] && ![string match -nocase "*initial timepoint*" $log]} {
            error $log
        }
        if {$index + 1 >= [llength $settings]} {
            error "$log (no operating point with any of the [llength $settings] option sets)"
        }
        file rename -force [file join $path ngspice.log] [file join $path ngspice.op$index.log]
        puts "no operating point in $path with options \"[lindex $settings $index]\"; running again with \"[lindex $settings $index+1]\""
        incr index
        lassign [ngspice_start_options $path [file join $path deck.sp] $settings $index] channel
    }
    dict set options_used $path [lindex $settings $index]
    return $log
}

# The option set with which a run of ngspice_finish_options found its operating point
proc spice::options_used {path} {
    variable options_used
    if {![dict exists $options_used $path]} {
        error "no run in $path has ended with an operating point"
    }
    return [dict get $options_used $path]
}

proc spice::ngspice {path deck} {
    return [ngspice_finish [ngspice_start $path $deck]]
}

# A .meas that failed keeps an old value, so every measure is looked up and checked.
proc spice::meas {log name} {
    if {[regexp -nocase -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value]} {
        if {[measure::is_number $value]} {
            return $value
        }
    }
    error "measure $name failed or is missing"
}

# Node voltages of a run's initial transient solution, from its log, as .nodeset lines. Branch
# currents and the nodes in skip are left out.
proc spice::op_nodesets {log skip} {
    set lines [split $log \n]
    set start [lsearch -regexp $lines {^Initial Transient Solution}]
    if {$start < 0} {
        error "the log holds no initial transient solution"
    }
    set text ""
    set count 0
    set table 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {!$table} {
            set table [regexp {^Node\s+Voltage\s*$} $line]
            continue
        }
        if {[string match ----* $line]} {
            continue
        }
        if {[string trim $line] eq ""} {
            break
        }
        if {[llength $line] != 2 || ![measure::is_number [lindex $line 1]]} {
            error "unreadable line in the initial transient solution: $line"
        }
        lassign $line node value
        if {[string match *#* $node] || $node in $skip} {
            continue
        }
        append text ".nodeset v($node)=$value\n"
        incr count
    }
    if {$count == 0} {
        error "the initial transient solution lists no node voltage"
    }
    return $text
}

# Results

proc spice::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# CPU time and step count of a run, from ngspice's own report
proc spice::cpu_note {log} {
    set seconds ?
    set points ?
    regexp -line {Total analysis time \(seconds\) = (\S+)} $log -> seconds
    regexp -line {Accepted timepoints = (\S+)} $log -> points
    return "$seconds s of analysis over $points time points"
}
