# Tests of the logic bench's case files and measurements

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. bench lib]
package require logicbench
namespace import ::logicbench::*

set cases [file join $here cases]

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return 1
    }
    return "$actual, expected $expected within $tolerance"
}

# A case file with every key, from which the tests below drop or spoil one line
set good [file join $cases logic_case_dr4_step1ns]
proc case_text {{drop ""} {replace {}}} {
    global good
    set lines {}
    foreach line [split [string trim [tcltest::viewFile $good]] \n] {
        set key [lindex $line 0]
        if {$key eq $drop} {
            continue
        }
        if {[dict exists $replace $key]} {
            set line "$key [dict get $replace $key]"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# Case files

test case-read {a committed case file gives its keys} -body {
    set case [read_case $good]
    list [dict get $case name] [dict get $case step] [dict get $case step_size] [dict get $case checks]
} -result {dr4_step1ns phase 1000 {lol window_lol locked_at_end}}

test case-all-committed {every committed case file reads} -body {
    set names {}
    foreach file [lsort [glob -directory $cases logic_case_*]] {
        lappend names [dict get [read_case $file] name]
    }
    expr {[llength $names] >= 21}
} -result 1

test case-missing-key {a case file without one of its keys fails} -body {
    read_case [makeFile [case_text seed] logic_case_noseed]
} -returnCodes error -match glob -result {*has no seed}

test case-missing-checks {a case file without its checks fails} -body {
    read_case [makeFile [case_text checks] logic_case_nochecks]
} -returnCodes error -match glob -result {*has no checks}

test case-garbled-number {a value that is not a number fails} -body {
    read_case [makeFile [case_text "" {fc_mhz 4.4x}] logic_case_garbled]
} -returnCodes error -match glob -result {*fc_mhz must be a number*}

test case-unknown-key {an unknown key fails} -body {
    read_case [makeFile "[case_text]\nspeed 3" logic_case_unknown]
} -returnCodes error -match glob -result {*unknown key speed}

test case-twice {a key given twice fails} -body {
    read_case [makeFile "[case_text]\nseed 4" logic_case_twice]
} -returnCodes error -match glob -result {*gives seed twice}

test case-bad-choice {a check that does not exist fails} -body {
    read_case [makeFile [case_text "" {checks {lol lock_soon}}] logic_case_choice]
} -returnCodes error -match glob -result {*unknown item lock_soon}

test case-no-value {a key with no value fails} -body {
    read_case [makeFile [case_text "" {seed {}}] logic_case_novalue]
} -returnCodes error -match glob -result {*not a key and a value*}

test case-step-late {a step after the run's end fails} -body {
    read_case [makeFile [case_text "" {step_us 20}] logic_case_late]
} -returnCodes error -match glob -result {*after the run's end}

test case-missing-file {a missing case file fails} -body {
    read_case [file join $cases logic_case_none]
} -returnCodes error -match glob -result {*no case file*}

# Loop parameters

test kvp-slow {fc of 3.0 MHz at Ip R = 1.8 V and N = 32 needs 335.1 MHz/V} -body {
    close_to [kvp_for 3.0e6 0.9e-3 2000 32] 335.10e6 0.05e6
} -result 1

test kvp-typical {Kvp of 500 MHz/V gives fc of 4.476 MHz, the inverse} -body {
    close_to [kvp_for 4.476e6 0.9e-3 2000 32] 500.0e6 0.1e6
} -result 1

test kvp-garbled {a crossover that is not a number fails} -body {
    kvp_for 3e6x 0.9e-3 2000 32
} -returnCodes error -match glob -result {*not a number*}

# Reference

test gauss-moments {seeded Gaussian numbers have zero mean and unit spread} -body {
    set values [gauss 20000 7]
    set mean [expr {[tcl::mathop::+ {*}$values] / 20000.0}]
    list [close_to $mean 0 0.03] [close_to [rms $values] 1.0 0.03]
} -result {1 1}

test gauss-seeded {a seed always gives the same numbers and another seed others} -body {
    list [expr {[gauss 5 3] eq [gauss 5 3]}] [expr {[gauss 5 3] eq [gauss 5 4]}]
} -result {1 0}

test gauss-bad-seed {a seed that is not a positive integer fails} -body {
    gauss 5 0
} -returnCodes error -match glob -result {*seed must be*}

test edges-periodic {without jitter the edges are periodic from the first} -body {
    set edges [reference_edges 1e-9 4 312.5e6 0 1]
    list [close_to [lindex $edges 0] 1e-9 1e-18] [close_to [lindex $edges 3] [expr {1e-9 + 3 / 312.5e6}] 1e-18]
} -result {1 1}

test edges-step-later {a positive phase step moves the edges from its time later} -body {
    set plain [reference_edges 1e-9 6 312.5e6 0 1]
    set moved [reference_edges 1e-9 6 312.5e6 0 1 40e-12 8e-9]
    lmap a $plain b $moved {format %.1f [expr {($b - $a) * 1e12}]}
} -result {0.0 0.0 0.0 40.0 40.0 40.0}

test edges-jitter {the edges deviate from the grid by the jitter's rms} -body {
    set edges [reference_edges 0 5000 312.5e6 0.5e-12 11]
    set offsets {}
    set index 0
    foreach edge $edges {
        lappend offsets [expr {$edge - $index / 312.5e6}]
        incr index
    }
    close_to [rms $offsets] 0.5e-12 0.02e-12
} -result 1

test edges-step-too-large {a step of half a period or more fails} -body {
    reference_edges 0 10 312.5e6 0 1 1.7e-9 0
} -returnCodes error -match glob -result {*not within half*}

test source-edges {each edge rises at its time and falls half a nominal period later} -body {
    split [string trim [reference_source {1e-9 4.2e-9} 312.5e6]] \n
} -result {{0 0s} {1.000000000000e-09 1s} {2.600000000000e-09 0s} {4.200000000000e-09 1s} {5.800000000000e-09 0s}}

test source-jittered {a jittered edge keeps its own time to a femtosecond} -body {
    set edges [reference_edges 1e-9 3 312.5e6 0.5e-12 7]
    set lines [split [string trim [reference_source $edges 312.5e6]] \n]
    lmap {rise fall} [lrange $lines 1 end] edge $edges {
        list [lindex $rise 1] [expr {abs([lindex $rise 0] - $edge) < 1e-15}] [lindex $fall 1]
    }
} -result {{1s 1 0s} {1s 1 0s} {1s 1 0s}}

test source-garbled {edges that go back fail} -body {
    reference_source {2e-9 1e-9} 312.5e6
} -returnCodes error -match glob -result {*not increasing*}

test source-crowded {an edge within half a period of the one before fails} -body {
    reference_source {1e-9 2.5e-9} 312.5e6
} -returnCodes error -match glob -result {*within half a period*}

test source-not-number {an edge that is not a number fails} -body {
    reference_source {1e-9 x} 312.5e6
} -returnCodes error -match glob -result {*not a number*}

test source-before-start {an edge at or before time 0 fails} -body {
    reference_source {0 2e-9} 312.5e6
} -returnCodes error -match glob -result {*after time 0}

# Waveforms

set wave [makeFile "time v(clk_fb)\n0 0\n1e-9 0\n1.5e-9 1.2\n2e-9 1.2\n2.5e-9 0\n3e-9 0\n3e-9 0.3\n3.2e-9 0.9\n" logic_waves_ok.txt]

test edges-rising {rising crossings are interpolated, falling ones left out} -body {
    lmap edge [rising_edges $wave v(clk_fb) 0.6] {format %.3f [expr {$edge * 1e9}]}
} -result {1.250 3.100}

# A tanh edge of 20 ps crossing at 2 ns and at 5.2 ns, sampled 38 ps before and 0.4 ps after
# the first crossing and 5 ps before and 35 ps after the second, as a 40 ps step leaves it
proc tanh_wave {} {
    set rows {}
    foreach {time crossing} {1.0e-9 {} 1.962e-9 2.0e-9 2.0004e-9 2.0e-9 2.05e-9 2.0e-9 3.6e-9 {}
                             5.195e-9 5.2e-9 5.235e-9 5.2e-9 5.3e-9 5.2e-9} {
        set value 0.0
        if {$crossing ne ""} {
            set value [expr {0.6 * (1 + tanh(2.197 * ($time - $crossing) / 20e-12))}]
        }
        lappend rows "$time $value"
    }
    return "time v(clk_fb)\n[join $rows \n]\n"
}
set tanhWave [makeFile [tanh_wave] logic_waves_tanh.txt]

test edges-tanh-shape {a tanh edge between widely spaced rows is found exactly through its shape} -body {
    lmap edge [rising_edges $tanhWave v(clk_fb) 0.6 [list tanh_level 1.2]] {format %.5f [expr {$edge * 1e9}]}
} -result {2.00000 5.20000}

test edges-tanh-linear {the same rows interpolated as straight lines miss both crossings} -body {
    lmap edge [rising_edges $tanhWave v(clk_fb) 0.6] crossing {2.0e-9 5.2e-9} {
        format %.1f [expr {($edge - $crossing) * 1e12}]
    }
} -result {-1.2 8.3}

test tanh-level-known {the tanh shape's argument at mid-rail, one unit up and at the rail} -body {
    list [format %.6f [tanh_level 1.2 0.6]] [format %.6f [tanh_level 1.2 [expr {0.6 * (1 + tanh(1.0))}]]] \
         [expr {[tanh_level 1.2 1.2] > 15}]
} -result {0.000000 1.000000 1}

test tanh-level-garbled {a value that is not a number fails} -body {
    tanh_level 1.2 abc
} -returnCodes error -match glob -result {*}

test edges-missing-column {a column that is not there fails} -body {
    rising_edges $wave v(clk_ref) 0.6
} -returnCodes error -match glob -result {*no column v(clk_ref)}

test edges-garbled {a garbled row fails} -body {
    rising_edges [file join $cases waves_garbled.txt] v(clk_ref) 0.5
} -returnCodes error -match glob -result {*not numeric*}

test edges-short-row {a short row fails} -body {
    rising_edges [makeFile "time v(clk_fb)\n0 0\n1e-9\n" logic_waves_short.txt] v(clk_fb) 0.6
} -returnCodes error -match glob -result {*has 1 fields, expected 2}

test edges-header-only {a file with no rows fails} -body {
    rising_edges [file join $cases logic_waves_header_only.txt] v(clk_fb) 0.6
} -returnCodes error -match glob -result {*no data rows}

test edges-missing-file {a missing file fails} -body {
    rising_edges [file join $cases logic_waves_none.txt] v(clk_fb) 0.6
} -returnCodes error -match glob -result {*cannot read*}

# Trace

set trace [read_trace [file join $cases logic_trace_ok.txt]]

test trace-times {trace times are read in ps and kept in s} -body {
    format %.4f [expr {[lindex [dict get $trace time] 1] * 1e6}]
} -result 1.0128

test trace-garbled {a garbled trace fails} -body {
    read_trace [file join $cases logic_trace_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric*}

test trace-missing-column {a trace without its decisions fails} -body {
    read_trace [file join $cases logic_trace_no_bb.txt]
} -returnCodes error -match glob -result {*no column bb}

test trace-first {first row where a column takes a value} -body {
    list [format %.4f [expr {[first_time $trace state 9] * 1e6}]] [first_time $trace cal_fail 1]
} -result {1.0256 {}}

test trace-rises {rises of lol and locked} -body {
    list [lmap time [rises $trace lol] {format %.3f [expr {$time * 1e6}]}] \
         [lmap time [rises $trace locked] {format %.4f [expr {$time * 1e6}]}]
} -result {1.064 1.0512}

test trace-value-at {the value in force at a time} -body {
    list [value_at $trace coarse 1.01e-6] [value_at $trace coarse 1.02e-6]
} -result {64 63}

test trace-value-before {a time before the first row fails} -body {
    value_at $trace coarse 0.5e-6
} -returnCodes error -match glob -result {*no row*}

test trace-window {rises of the window's lol and its arming} -body {
    list [lmap time [rises $trace window_lol] {format %.3f [expr {$time * 1e6}]}] \
         [format %.4f [expr {[first_time $trace armed 1] * 1e6}]]
} -result {1.064 1.0512}

test decisions-order {each row gives four decisions, the oldest from bit 3} -body {
    decisions $trace 1.02e-6 1.04e-6
} -result {1 0 0 0 1 1 1 1}

test decisions-garbled {a pack above four bits fails} -body {
    decisions [dict create time {0 1} bb {3 16}] 0 1
} -returnCodes error -match glob -result {*not four bits}

test run-longest {the longest run, with the longer one at either end} -body {
    list [longest_run {1 1 1 0 0}] [longest_run {0 0 1 1 1}] [longest_run {0 1 0 1}] [longest_run {}]
} -result {3 3 1 0}

test run-garbled {a decision that is not 0 or 1 fails} -body {
    longest_run {0 1 x}
} -returnCodes error -match glob -result {*not a decision}

test crossed-carry {a coarse move across the carry is seen, a move beside it is not} -body {
    set moves [dict create time {0 1 2 3} coarse {9 8 7 7}]
    list [crossed $moves 0 7] [crossed $moves 0 8] [crossed $moves 2 7] [crossed $moves 0 6]
} -result {1 1 0 0}

# Lock declarations: 32 rows of four high decisions make a run of 128 in row 31, which the
# detector reads two rows later. The code is read one row before the rise.
proc lock_trace {rise {code 655360}} {
    set rows 40
    set trace [dict create time {} bb {} locked {} code {}]
    for {set row 0} {$row < $rows} {incr row} {
        dict lappend trace time [expr {$row * 12.8e-9}]
        dict lappend trace bb [expr {$row < 32 ? 15 : 0}]
        dict lappend trace locked [expr {$row >= $rise}]
        dict lappend trace code [expr {$row == $rise - 1 ? $code : 655360}]
    }
    return $trace
}

test dirty-lock-run {a lock taken on a run of 128 is found, one taken a row earlier on 124 is not} -body {
    list [lmap lock [dirty_locks [lock_trace 33]] {lrange $lock 1 2}] [dirty_locks [lock_trace 32]] \
         [dirty_locks [lock_trace 36]]
} -result {{{128 655360}} {} {}}

test dirty-lock-clamp {a lock taken with the code on either clamp is found} -body {
    list [lmap lock [dirty_locks [lock_trace 36 1302528]] {lindex $lock 2}] \
         [lmap lock [dirty_locks [lock_trace 36 8192]] {lindex $lock 2}] \
         [dirty_locks [lock_trace 36 1302527]]
} -result {1302528 8192 {}}

test dirty-lock-garbled {a pack above four bits fails} -body {
    dirty_locks [dict replace [lock_trace 33] bb [lreplace [dict get [lock_trace 33] bb] 3 3 16]]
} -returnCodes error -match glob -result {*not four bits*}

# Re-centre moves: the coarse code moves in the second row and the accumulator is loaded in
# the third. 52 - 14.5 steps at 1.25 MHz against an 18 MHz band leaves +0.125 MHz, bound 0.75.
set plain {1 2 4 8 16 32 64}
proc move_trace {from to code loaded} {
    dict create time {1e-6 2e-6 3e-6 4e-6} state {7 6 6 6} coarse [list $from $to $to $to] \
        code [list [expr {int($code * 16384)}] [expr {int($code * 16384)}] [expr {int($loaded * 16384)}] \
                   [expr {int($loaded * 16384)}]]
}
proc mhz {moves} {
    lmap move $moves {list [format %.3f [expr {[lindex $move 1] / 1e6}]] [format %.3f [expr {[lindex $move 2] / 1e6}]]}
}

test recentre-move-known {a move by BANDF leaves the band's misfit, up and down} -body {
    list [mhz [recentre_moves [move_trace 64 65 52 37.5] $plain -18e6 -1.25e6 14.5]] \
         [mhz [recentre_moves [move_trace 65 64 28 42.5] $plain -18e6 -1.25e6 14.5]]
} -result {{{0.125 0.750}} {{-0.125 0.750}}}

test recentre-move-half {a move by half of BANDF goes far past its bound} -body {
    mhz [recentre_moves [move_trace 64 65 52 44.75] $plain -18e6 -1.25e6 14.5]
} -result {{-8.938 0.750}}

test recentre-move-carry {a move across a carry 1.5 codes wide is allowed the carry's misfit} -body {
    mhz [recentre_moves [move_trace 7 8 52 37.5] {1 2 4 8.5 16 32 64} -18e6 -1.25e6 14.5]
} -result {{-8.875 9.500}}

test recentre-move-none {a coarse move outside the 2^-6 stage is not a re-centre} -body {
    recentre_moves [dict replace [move_trace 64 65 52 37.5] state {5 5 5 5}] $plain -18e6 -1.25e6 14.5
} -result {}

test recentre-move-cut {a trace that ends before the load fails} -body {
    set cut [dict create time {1e-6 2e-6} state {7 6} coarse {64 65} code {851968 851968}]
    recentre_moves $cut $plain -18e6 -1.25e6 14.5
} -returnCodes error -match glob -result {*ends before the load*}

test code-travel {accumulator span in fine steps} -body {
    code_travel $trace 1.0e-6 1.04e-6
} -result 1.0

test code-travel-empty {no rows in the span fails} -body {
    code_travel $trace 2e-6 3e-6
} -returnCodes error -match glob -result {*no rows*}

test facts-trace {facts of a trace: times of pfd_en, tracking gain and lock, run and travel in lock} -body {
    set noStep [dict create step none checks {}]
    set facts [facts $noStep $trace]
    list [format %.4f [expr {[dict get $facts pfd_en] * 1e6}]] [format %.4f [expr {[dict get $facts tracking] * 1e6}]] \
         [format %.4f [expr {[dict get $facts locked] * 1e6}]] [dict get $facts run_locked] [dict get $facts travel_locked] \
         [dict get $facts coarse_start] [dict get $facts coarse_end]
} -result {1.0128 1.0384 1.0512 8 0.25 63 63}

test facts-window {window facts of a trace, and a return to the search after pfd_en as a restart} -body {
    set noStep [dict create step none checks {}]
    set facts [facts $noStep $trace]
    set restarted [dict replace $trace state {3 4 9 2 9 9}]
    list [lmap time [dict get $facts window_lol] {format %.3f [expr {$time * 1e6}]}] \
         [dict get $facts armed_end] [dict get $facts restarts] \
         [lmap time [dict get [facts $noStep $restarted] restarts] {format %.4f [expr {$time * 1e6}]}]
} -result {1.064 0 {} 1.0384}

# PFD error and its budget

test pfd-late {a feedback edge 5 ps after the reference gives +5 ps} -body {
    set ref {1e-9 4.2e-9 7.4e-9}
    set fb {1.005e-9 4.205e-9 7.395e-9}
    lmap error [pfd_errors $ref $fb 0 1] {format %.1f [expr {$error * 1e12}]}
} -result {5.0 5.0 -5.0}

test pfd-few-edges {fewer than two reference edges in the span fails} -body {
    pfd_errors {1e-9 4.2e-9} {1e-9 4.2e-9} 2e-9 3e-9
} -returnCodes error -match glob -result {*fewer than two*}

test rms-known {rms about the mean} -body {
    list [rms {1 -1 1 -1}] [rms {0 2 0 2}] [rms {3 3 3}]
} -result {1.0 1.0 0.0}

test rms-garbled {a value that is not a number fails} -body {
    rms {1 nan 2}
} -returnCodes error -match glob -result {*not a number*}

test budget-typical {1.25 MHz step without jitter: 0.462 ps of quantisation and 0.10 ps of dither} -body {
    close_to [rms_budget 1.25e6 0] 0.4726e-12 0.0005e-12
} -result 1

test budget-slow {1.6 MHz step with 0.25 ps of jitter} -body {
    close_to [rms_budget 1.6e6 0.25e-12] 0.6496e-12 0.0005e-12
} -result 1

# Verdicts

set lolCase [read_case [file join $cases logic_case_dr4_freq5mhz]]
proc lol_facts {lock lol} {
    dict create pfd_en 4.6e-6 tracking 6.2e-6 locked $lock lol $lol cal_fail "" step 8e-6 \
        end 13.2e-6 run_after_step 600 locked_at_end 0 window_lol {} armed 7.1e-6 restarts {} \
        dirty_locks {}
}

test judge-lol-pass {lol 2 us after the step passes} -body {
    judge $lolCase [lol_facts 7e-6 10e-6]
} -result {1 {}}

test judge-lol-late {lol 5.2 us after the step fails} -body {
    lindex [judge $lolCase [lol_facts 7e-6 13.2e-6]] 0
} -result 0

test judge-lol-early {lol before the step fails} -body {
    judge $lolCase [lol_facts 7e-6 {7.5e-6 9e-6}]
} -result {0 {lol at 7.50 us, before the step}}

test judge-lol-none {no lol fails} -body {
    lindex [judge $lolCase [lol_facts 7e-6 {}]] 1
} -match glob -result {no lol within 5.20 us*}

test judge-lol-unlocked {lock after the step fails} -body {
    lindex [judge $lolCase [lol_facts 9e-6 10e-6]] 1
} -result {not locked before the step at 8.00 us}

test judge-cal-fail {cal_fail fails every case} -body {
    lindex [judge $lolCase [dict replace [lol_facts 7e-6 10e-6] cal_fail 3e-6]] 1
} -result {cal_fail at 3.00 us}

set lockCase [read_case [file join $cases logic_case_dr3_fc3_j0.1]]

test judge-lock-budget {lock 2.47 us after pfd_en passes, 2.6 us fails} -body {
    set facts [dict create pfd_en 4.6e-6 tracking 6.24e-6 locked 7.07e-6 lol {} cal_fail "" end 7.6e-6 \
        window_lol {} armed 7.08e-6]
    list [lindex [judge $lockCase $facts] 0] [lindex [judge $lockCase [dict replace $facts locked 7.2e-6]] 0] \
         [lindex [judge $lockCase [dict replace $facts tracking 6.4e-6]] 0]
} -result {1 0 0}

set holdCase [read_case [file join $cases logic_case_dr12_tracking]]

test judge-rms {PFD error over its budget fails, within it passes} -body {
    set facts [dict create pfd_en 4.6e-6 tracking 6.2e-6 locked 7e-6 lol {} cal_fail "" end 27.3e-6 \
        locked_at_end 1 rms 0.6e-12 rms_budget 0.65e-12 window_lol {} armed 7.01e-6]
    list [lindex [judge $holdCase $facts] 0] [lindex [judge $holdCase [dict replace $facts rms 1.6e-12]] 0]
} -result {1 0}

test judge-hold {a run that ends too soon after lock fails} -body {
    set facts [dict create pfd_en 4.6e-6 tracking 6.2e-6 locked 8e-6 lol {} cal_fail "" end 27.3e-6 \
        locked_at_end 1 rms 0.6e-12 rms_budget 0.65e-12 window_lol {} armed 8.01e-6]
    lindex [judge $holdCase $facts] 1
} -result {the run ends 19.30 us after lock, 20 us needed}

set residualCase [read_case [file join $cases logic_case_r2_residual26]]
proc residual_facts {} {
    dict create pfd_en 4.6e-6 tracking 7.0e-6 locked 7.8e-6 lol {} cal_fail "" end 8.0e-6 \
        locked_at_end 1 recentres 1 code_end 47.2 recentre_limit 11.0 coarse_start 64 coarse_end 65 \
        window_lol {} armed 7.81e-6 moves {{7.0e-6 1.0e5 7.5e5}}
}

test judge-recentre-no-carry {a re-centre without a carry is judged on the code it leaves} -body {
    set facts [residual_facts]
    list [lindex [judge $residualCase $facts] 0] [lindex [judge $residualCase [dict replace $facts code_end 52.5]] 1] \
         [lindex [judge $residualCase [dict replace $facts recentres 0]] 1] \
         [lindex [judge $residualCase [dict replace $facts recentres 3]] 1] \
         [lindex [judge $residualCase [dict replace $facts locked 8.0e-6]] 0]
} -result {1 {fine code 52.50 is 12.50 steps from mid-scale, limit 11.00} {no re-centre was made} {3 re-centres were made, at most two are allowed} 0}

test judge-recentre-move {a re-centre that moves the frequency past its bound fails, either way} -body {
    set facts [residual_facts]
    list [lindex [judge $residualCase [dict replace $facts moves {{7.0e-6 -8.9e6 7.5e5}}]] 1] \
         [lindex [judge $residualCase [dict replace $facts moves {{7.0e-6 1.0e5 7.5e5} {7.5e-6 9.1e6 7.5e5}}]] 1] \
         [lindex [judge $residualCase [dict replace $facts moves {}]] 1]
} -result {{the frequency moved -8.90 MHz across the coarse move at 7.00 us, bound 0.75 MHz} {the frequency moved +9.10 MHz across the coarse move at 7.50 us, bound 0.75 MHz} {no re-centre move was found in the trace}}

test judge-clean-lock {a lock declared on a long run fails a case that checks it} -body {
    set cleanCase [read_case [file join $cases logic_case_dr4_freq5mhz]]
    set facts [dict create pfd_en 4.6e-6 tracking 6.2e-6 locked 7.07e-6 lol {8.9e-6} cal_fail "" step 7.3e-6 \
        end 12.5e-6 run_after_step 600 locked_at_end 0 window_lol {} armed 7.08e-6 restarts {} \
        dirty_locks {{9.8e-6 640 720896}}]
    list [lindex [judge $cleanCase $facts] 1] [lindex [judge $cleanCase [dict replace $facts dirty_locks {}]] 0]
} -result {{lock declared at 9.80 us with a sign run of 640 decisions and the code at 44.00} 1}

# Phase window verdicts

set stepCase [read_case $good]
proc step_facts {} {
    dict create pfd_en 4.6e-6 tracking 6.2e-6 locked 7.07e-6 lol 7.33e-6 cal_fail "" step 7.3e-6 \
        end 12.5e-6 run_after_step 80 locked_at_end 1 window_lol 7.33e-6 armed 7.08e-6 restarts {}
}

test judge-window-step {a window lol after the step without restart passes, the other outcomes fail} -body {
    set facts [step_facts]
    list [judge $stepCase $facts] [lindex [judge $stepCase [dict replace $facts window_lol {}]] 1] \
         [lindex [judge $stepCase [dict replace $facts window_lol {7.2e-6} lol {7.2e-6}]] 1] \
         [lindex [judge $stepCase [dict replace $facts restarts 7.4e-6]] 1] \
         [lindex [judge $stepCase [dict replace $facts locked_at_end 0]] 1]
} -result {{1 {}} {no window lol after the step} {lol at 7.20 us, before the step} {the search restarted at 7.40 us} {not locked at the end}}

test judge-no-window-lol {a window lol or a rule never armed fails a case that forbids it} -body {
    set facts [dict create pfd_en 4.6e-6 tracking 6.24e-6 locked 7.07e-6 lol {} cal_fail "" end 7.6e-6 \
        window_lol {} armed 7.08e-6]
    list [lindex [judge $lockCase $facts] 0] [lindex [judge $lockCase [dict replace $facts window_lol 7.3e-6]] 1] \
         [lindex [judge $lockCase [dict replace $facts armed {}]] 1]
} -result {1 {window lol at 7.30 us} {the window rule was never armed}}

proc fault_case {kind} {
    global cases
    dict replace [read_case [file join $cases logic_case_window_reversed]] window $kind
}
proc fault_facts {lock search} {
    dict create pfd_en 4.6e-6 tracking 6.24e-6 locked 7.07e-6 lol {} cal_fail "" end 9e-6 locked_at_end 1 \
        window_lol {} armed "" fault_lock_end $lock fault_search_end $search restarts {}
}

test judge-window-faults {each fault of the window needs its own bits, in both orders} -body {
    list [lindex [judge [fault_case low] [fault_facts 1 1]] 0] [lindex [judge [fault_case high] [fault_facts 0 1]] 0] \
         [lindex [judge [fault_case reversed] [fault_facts 1 0]] 0] [lindex [judge [fault_case high] [fault_facts 1 0]] 1] \
         [lindex [judge [fault_case reversed] [fault_facts 0 1]] 1]
} -result {1 1 1 {fault bits lock 1 and search 0 at the end, expected 0 and 1} {fault bits lock 0 and search 1 at the end, expected 1 and 0}}

test judge-window-fault-storm {a fault case that arms, raises lol or restarts fails} -body {
    set facts [fault_facts 1 0]
    set case [fault_case reversed]
    list [lindex [judge $case [dict replace $facts armed 7.1e-6]] 1] [lindex [judge $case [dict replace $facts lol 7.5e-6]] 1] \
         [lindex [judge $case [dict replace $facts restarts 7.5e-6]] 1] \
         [lindex [judge [dict replace $case window normal] $facts] 1]
} -result {{the window rule armed at 7.10 us} {lol at 7.50 us} {the search restarted at 7.50 us} {window fault check on a case whose window is normal}}

test case-window-choice {a window that is not one of its kinds fails} -body {
    read_case [makeFile [case_text "" {window stuck}] logic_case_window_stuck]
} -returnCodes error -match glob -result {*window must be one of*}

# Worst case

test worst-both-orders {the largest figure wins whichever comes first} -body {
    list [worst_case {a 3 b 7}] [worst_case {b 7 a 3}]
} -result {{b 7} {b 7}}

test worst-garbled {an odd list or a garbled figure fails} -body {
    list [catch {worst_case {a 3 b}}] [catch {worst_case {a x}}]
} -result {1 1}

# Early stop

test lol-deadline {a lol decides no_lol and window_fault cases at any time, lol cases before the step} -body {
    set base [read_case $good]
    list [format %.3e [lol_deadline [dict replace $base checks {no_lol locked_at_end}]]] \
         [format %.3e [lol_deadline [dict replace $base checks {window_fault locked_at_end}]]] \
         [format %.3e [lol_deadline $base]] [lol_deadline [dict replace $base checks {lock no_window_lol}]] \
         [lol_deadline [dict replace $base checks {recentre window_lol}]]
} -result {1.250e-05 1.250e-05 7.270e-06 0 0}

test judge-stopped {a trace that ends short of the case's length fails even where every check passed} -body {
    set facts [lol_facts 7e-6 10e-6]
    list [lindex [judge $lolCase [dict replace $facts end 12.48e-6]] 0] [judge $lolCase [dict replace $facts end 10.1e-6]]
} -result {1 {0 {the run ended at 10.10 us of 12.5 us}}}

# CPU of a process

test stat-cpu-known {user and system time of the process and its children, in seconds} -body {
    stat_cpu "21504 (ngspice) Z 21503 21504 7689 0 -1 4227084 158 83 0 0 250 30 200 20 20 0 1 0 156299"
} -result 5.0

test stat-cpu-order {each of the four times counts once, whatever its place} -body {
    list [stat_cpu "7 (a) S 1 1 1 0 -1 0 0 0 0 0 100 0 0 0 20"] [stat_cpu "7 (a) S 1 1 1 0 -1 0 0 0 0 0 0 0 0 100 20"] \
        [stat_cpu "7 (a) S 1 1 1 0 -1 0 0 0 0 0 0 0 0 0 100"]
} -result {1.0 1.0 0.0}

test stat-cpu-name {a name with spaces and parentheses is skipped whole} -body {
    stat_cpu "7 (a) b (c)) R 1 1 1 0 -1 0 0 0 0 0 300 100 0 0 20"
} -result 4.0

test stat-cpu-garbled {a line cut short fails} -body {
    stat_cpu "7 (ngspice) Z 1 1 1 0 -1 0 0 0"
} -returnCodes error -match glob -result {*not a process status line*}

test stat-cpu-empty {an empty line fails} -body {
    stat_cpu ""
} -returnCodes error -match glob -result {*not a process status line*}

cleanupTests
