# Tests of the Icarus cases of the logic bench

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root bench lib]
package require logic_icarus

set cases [file join $here cases]

proc read_case {name} {
    set file [open [file join $::cases $name] r]
    set text [read $file]
    close $file
    return $text
}

proc scratch {} {
    set folder [file join /tmp "logic_icarus.[pid].[clock clicks]"]
    file mkdir $folder
    return $folder
}

# Log parsing

test logic-icarus-1.0 {cases with their verdicts and reasons} -body {
    dict get [logic_icarus::parse [read_case logic_search_log_ok.log] ok] cases
} -result {{dr5_band_16_5 1 {worst residual 20.2 MHz at target position 104.222 bands}} {dr7_stuck_low 0 {cal_fail 0 with cause 0 (expected 1) after 38.40 us, state 9}}}

test logic-icarus-1.1 {the reset count} -body {
    dict get [logic_icarus::parse [read_case logic_reset_log_ok.log] ok 1] unknowns
} -result 14

test logic-icarus-1.2 {a log without summary fails} -body {
    logic_icarus::parse [read_case logic_search_log_no_summary.log] short
} -returnCodes error -match glob -result {*printed no summary}

test logic-icarus-1.3 {a garbled case line fails} -body {
    logic_icarus::parse [read_case logic_search_log_garbled.log] garbled
} -returnCodes error -match glob -result {*unreadable case line*}

test logic-icarus-1.4 {a summary that disagrees with the case lines fails} -body {
    logic_icarus::parse [read_case logic_search_log_mismatch.log] mismatch
} -returnCodes error -match glob -result {*1 failed*}

test logic-icarus-1.5 {a reset log without its count fails} -body {
    logic_icarus::parse [read_case logic_reset_log_no_count.log] reset 1
} -returnCodes error -match glob -result {*no RESET_UNKNOWNS*}

test logic-icarus-1.6 {an empty log fails} -body {
    logic_icarus::parse "" empty
} -returnCodes error -match glob -result {*printed no summary}

test logic-icarus-1.7 {an error line from a bench fails} -body {
    logic_icarus::parse "ERROR cannot read x.txt\nSUMMARY 0 cases 0 failed\n" error
} -returnCodes error -match glob -result {*ERROR cannot read*}

test logic-icarus-1.8 {a simulator error amid clean case lines fails} -body {
    logic_icarus::parse "CASE a PASS fine\nVVP ERROR: %cmp/u operand width mismatch\nSUMMARY 1 cases 0 failed\n" vvp
} -returnCodes error -match glob -result {*VVP ERROR*}

# Runs

set quick [list [file join $cases logic_search_dr7.txt] [file join $cases logic_reset_cases.txt]]

test logic-icarus-2.0 {a missing simulator fails} -setup {
    set path $env(PATH)
    set env(PATH) [scratch]
    array unset ::auto_execs
} -body {
    logic_icarus::run [scratch] -lists $quick
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -match glob -result {*iverilog not found*}

test logic-icarus-2.1 {a missing case list fails} -body {
    logic_icarus::run [scratch] -lists [list [file join $cases logic_search_none.txt]]
} -returnCodes error -match glob -result {*cannot be read}

test logic-icarus-2.2 {the calibration failures and the reset test pass, each list reported as it starts} -body {
    set ::started {}
    set result [logic_icarus::run [scratch] -lists $quick -jobs 2 -report {lappend ::started}]
    set verdicts {}
    foreach case [dict get $result cases] {
        lappend verdicts [lindex $case 0] [lindex $case 1]
    }
    list $verdicts [dict get $result reset_unknowns] $::started
} -result {{dr7_stuck_low 1 dr7_fixed_250 1 dr7_above_top 1 dr7_far_above_top 1 below_bottom 1 reset_power_on 1 reset_auto 1 reset_in_search 1 reset_stuck_clock 1} 0 {logic_search_dr7 logic_reset_cases}}

test logic-icarus-2.4 {an unknown option fails} -body {
    logic_icarus::run [scratch] -lists $quick -reports {lappend ::started}
} -returnCodes error -match glob -result {*options are*}

# A copy of the RTL whose sequencer leaves the coarse code unknown out of reset must show those
# 7 bits and their copy in CODES, 14 in all, in each of the three cases that run the sequencer.
test logic-icarus-2.3 {an unknown output after reset is counted} -setup {
    set copy [scratch]
    foreach file [glob -directory [file join $root rtl] *.sv] {
        file copy $file $copy
    }
    set file [open [file join $copy pll_sequencer.sv] r]
    set text [read $file]
    close $file
    set text [string map [list "coarse           <= 7'd64;\n      timer" "coarse           <= 7'bx;\n      timer"] $text]
    set file [open [file join $copy pll_sequencer.sv] w]
    puts -nonewline $file $text
    close $file
} -body {
    set result [logic_icarus::run [scratch] -lists $quick -rtl $copy]
    dict get $result reset_unknowns
} -result 42

cleanupTests
