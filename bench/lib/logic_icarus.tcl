# Icarus cases of the logic bench: band search, calibration failures and the reset test

package require Tcl 8.6
package provide logic_icarus 1.0

namespace eval logic_icarus {
    namespace export run parse
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable report {}
}

proc logic_icarus::require_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "logic_icarus: $name not found on PATH"
    }
}

# Case lines of one bench log
# Returns a dict with the cases as {name passed reason} and, for the reset bench, its count of
# unknown output bits. Anything but a clean log with a matching summary is an error.
proc logic_icarus::parse {log label {reset 0}} {
    set cases {}
    set failures 0
    set summary {}
    set unknowns {}
    foreach line [split $log \n] {
        if {[string match CASE* $line]} {
            if {![regexp {^CASE (\S+) (PASS|FAIL) ?(.*)$} $line -> name verdict reason]} {
                error "logic_icarus: $label: unreadable case line \"$line\""
            }
            set passed [expr {$verdict eq "PASS"}]
            if {!$passed} {
                incr failures
            }
            lappend cases [list $name $passed [string trim $reason]]
        } elseif {[string match SUMMARY* $line]} {
            if {$summary ne "" || ![regexp {^SUMMARY ([0-9]+) cases ([0-9]+) failed$} $line -> total failed]} {
                error "logic_icarus: $label: unreadable or repeated summary \"$line\""
            }
            set summary [list $total $failed]
        } elseif {[string match RESET_UNKNOWNS* $line]} {
            if {$unknowns ne "" || ![regexp {^RESET_UNKNOWNS ([0-9]+)$} $line -> unknowns]} {
                error "logic_icarus: $label: unreadable reset count \"$line\""
            }
        } elseif {[regexp {^FAIL} $line] || [regexp -nocase {error} $line]} {
            error "logic_icarus: $label: $line"
        }
    }
    if {$summary eq ""} {
        error "logic_icarus: $label printed no summary"
    }
    lassign $summary total failed
    if {$total != [llength $cases] || $failed != $failures} {
        error "logic_icarus: $label: summary of $total cases and $failed failed, but [llength $cases] case lines and $failures failed"
    }
    if {$total == 0} {
        error "logic_icarus: $label ran no case"
    }
    if {$reset && $unknowns eq ""} {
        error "logic_icarus: $label printed no RESET_UNKNOWNS line"
    }
    return [dict create cases $cases unknowns $unknowns]
}

# Compile a bench with pll_ctrl and the behavioural oscillator
proc logic_icarus::compile {folder name rtl} {
    variable root
    set logic [file join $root bench logic]
    set sources [lsort [glob -nocomplain -directory $rtl *.sv]]
    if {[llength $sources] == 0} {
        error "logic_icarus: no RTL under $rtl"
    }
    set output [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -I $logic -o $output [file join $logic $name.sv] \
                    [file join $logic osc_model.sv] {*}$sources 2>@1} message]} {
        error "logic_icarus: $name does not compile: $message"
    }
    return $output
}

# Run the benches in the run folder, a process for each case list, at most jobs at a time
# Options: -lists FILES (default every tests/cases/logic_search_*.txt and logic_reset_*.txt),
# -jobs N (default 1), -rtl FOLDER (default rtl/, another for a planted fault), -report COMMAND
# (called with a list's name as its vvp starts). Returns a dict: cases, a list of
# {name passed reason} over every list, and reset_unknowns, the unknown output bits summed over
# the reset cases.
proc logic_icarus::run {folder args} {
    variable root
    variable report
    if {[llength $args] % 2} {
        error "logic_icarus: options come in pairs"
    }
    set options [dict merge [dict create -lists {} -jobs 1 -rtl [file join $root rtl] -report {}] $args]
    if {[dict size $options] != 4} {
        error "logic_icarus: options are -lists, -jobs, -rtl and -report"
    }
    set report [dict get $options -report]
    set lists [dict get $options -lists]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "logic_icarus: -jobs must be a positive count"
    }
    if {[llength $lists] == 0} {
        set cases [file join $root tests cases]
        set lists [concat [lsort [glob -nocomplain -directory $cases logic_search_*.txt]] \
                       [lsort [glob -nocomplain -directory $cases logic_reset_*.txt]]]
    }
    set search_lists {}
    set reset_lists {}
    foreach list $lists {
        if {![file readable $list]} {
            error "logic_icarus: case list $list cannot be read"
        }
        if {[string match logic_reset_* [file tail $list]]} {
            lappend reset_lists [file normalize $list]
        } else {
            lappend search_lists [file normalize $list]
        }
    }
    if {[llength $search_lists] == 0 || [llength $reset_lists] == 0} {
        error "logic_icarus: a search case list and a reset case list are both needed"
    }

    require_tool iverilog
    require_tool vvp
    file mkdir $folder
    set rtl [dict get $options -rtl]
    set search [compile $folder search_tb $rtl]
    set reset [compile $folder reset_tb $rtl]

    set runs {}
    foreach list $search_lists {
        lappend runs [list $search $list 0]
    }
    foreach list $reset_lists {
        lappend runs [list $reset $list 1]
    }
    set logs [run_all $folder $runs $jobs]

    set cases {}
    set unknowns 0
    foreach run $runs log $logs {
        lassign $run bench list reset
        set result [parse $log [file tail $list] $reset]
        lappend cases {*}[dict get $result cases]
        if {$reset} {
            incr unknowns [dict get $result unknowns]
        }
    }
    return [dict create cases $cases reset_unknowns $unknowns]
}

# vvp processes through pipes, at most jobs at once; a log is written for each next to the
# compiled benches, and a process that exits with an error is an error.
proc logic_icarus::run_all {folder runs jobs} {
    variable report
    variable done
    variable output
    array unset output
    set done {}
    set total [llength $runs]
    set started 0
    while {[llength $done] < $total} {
        while {$started < $total && $started - [llength $done] < $jobs} {
            lassign [lindex $runs $started] bench list
            if {[llength $report]} {
                {*}$report [file rootname [file tail $list]]
            }
            set channel [open [list | vvp -n $bench +cases=$list 2>@1] r]
            fconfigure $channel -blocking 0
            set output($started) ""
            fileevent $channel readable [list [namespace current]::collect $channel $started]
            incr started
        }
        vwait [namespace current]::done
    }
    set logs {}
    set index 0
    foreach run $runs {
        set name [file rootname [file tail [lindex $run 1]]]
        set file [open [file join $folder $name.log] w]
        puts -nonewline $file $output($index)
        close $file
        if {[info exists output(error,$index)]} {
            error "logic_icarus: vvp failed on $name: $output(error,$index)"
        }
        lappend logs $output($index)
        incr index
    }
    return $logs
}

proc logic_icarus::collect {channel index} {
    variable output
    variable done
    append output($index) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            set output(error,$index) $message
        }
        lappend done $index
    }
}
