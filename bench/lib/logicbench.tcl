# Case files, reference edges and measurements of the logic bench

package require Tcl 8.6
package require measure
package provide logicbench 1.0

namespace eval logicbench {
    namespace export read_case kvp_for gauss reference_edges reference_source rising_edges tanh_level \
        read_trace first_time rises value_at decisions longest_run pfd_errors rms \
        rms_budget crossed code_travel dirty_locks recentre_moves facts judge worst_case stat_cpu \
        lol_deadline

    # Every case file carries every key, and its kind says how it is read.
    variable keys {
        start         {choice preset search residual}
        fc_mhz        positive
        fine_step_mhz positive
        jitter_ps     nonnegative
        seed          integer
        bandf         positive
        carry         {choice none low high}
        offset_steps  number
        step          {choice none phase frequency}
        step_size     number
        step_us       nonnegative
        length_us     positive
        checks        {list lock no_lol lol clean_lock rms recentre locked_at_end window_lol no_window_lol window_fault}
        window        {choice normal low high reversed}
        tracking_us   nonnegative
        lock_us       nonnegative
        hold_us       nonnegative
        lol_us        nonnegative
    }

    # States of the sequencer as STATUS gives them
    variable search_state 2
    variable gain4_state 6
    variable gain6_state 7
    variable track_state 9

    # The accumulator's clamps at 0.5 and 79.5, in its units of 2^-14 step
    variable clamp_codes {8192 1302528}

    # Fault bits that each fault of the window must leave in PHASE, as {lock search}
    variable window_faults {low {1 1} high {0 1} reversed {1 0}}

    # clk_ctrl and the oscillator at the nominal reference
    variable control_hz 78.125e6
    variable osc_hz 10e9

    # The plan's jitter budget gives bang-bang dither and limit cycles 0.10 ps on top of the
    # fine bank's quantisation.
    variable dither_ps 0.10
}

# Case files

proc logicbench::read_case {path} {
    variable keys
    if {![file isfile $path]} {
        error "read_case: no case file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set case [dict create name [string map {logic_case_ ""} [file tail $path]]]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "read_case: $path line $number is not a key and a value: \"$line\""
        }
        set key [lindex $line 0]
        set value [lrange $line 1 end]
        if {![dict exists $keys $key]} {
            error "read_case: $path line $number has an unknown key $key"
        }
        if {[dict exists $case $key]} {
            error "read_case: $path gives $key twice"
        }
        set kind [dict get $keys $key]
        switch -- [lindex $kind 0] {
            choice {
                if {[llength $value] != 1 || $value ni [lrange $kind 1 end]} {
                    error "read_case: $path: $key must be one of [lrange $kind 1 end], got \"$value\""
                }
            }
            list {
                foreach item $value {
                    if {$item ni [lrange $kind 1 end]} {
                        error "read_case: $path: $key holds an unknown item $item"
                    }
                }
            }
            integer {
                if {[llength $value] != 1 || ![string is integer -strict $value]} {
                    error "read_case: $path: $key must be an integer, got \"$value\""
                }
            }
            default {
                if {[llength $value] != 1 || ![measure::is_number $value]} {
                    error "read_case: $path: $key must be a number, got \"$value\""
                }
                if {($kind eq "positive" && $value <= 0) || ($kind eq "nonnegative" && $value < 0)} {
                    error "read_case: $path: $key must be $kind, got $value"
                }
            }
        }
        dict set case $key $value
    }
    foreach key [dict keys $keys] {
        if {![dict exists $case $key]} {
            error "read_case: $path has no $key"
        }
    }
    if {[dict get $case step] ne "none" && [dict get $case step_us] >= [dict get $case length_us]} {
        error "read_case: $path: the step at [dict get $case step_us] us falls after the run's end"
    }
    return $case
}

# Loop parameters

# Kvp in Hz/V that puts the proportional crossover at fc: fc = Ip R Kvp / (2 pi N)
proc logicbench::kvp_for {fc ip r ratio} {
    foreach name {fc ip r ratio} {
        measure::check_number kvp_for $name [set $name]
        if {[set $name] <= 0} {
            error "kvp_for: $name must be positive"
        }
    }
    return [expr {$fc * 2 * acos(-1) * $ratio / ($ip * $r)}]
}

# Reference

# Gaussian numbers of unit variance by Box and Muller from Tcl's seeded generator, so a seed
# always gives the same edges.
proc logicbench::gauss {count seed} {
    if {![string is integer -strict $count] || $count < 0} {
        error "gauss: count must be a whole number, got \"$count\""
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "gauss: seed must be a positive integer, got \"$seed\""
    }
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2 * acos(-1) * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# Rising edges of the reference: periodic from first, each moved by seeded Gaussian jitter of
# rms sigma, and every edge from time on moved later by a phase step.
proc logicbench::reference_edges {first count fref sigma seed {step 0} {time inf}} {
    foreach name {first fref sigma step} {
        measure::check_number reference_edges $name [set $name]
    }
    if {$fref <= 0 || $sigma < 0} {
        error "reference_edges: fref must be positive and sigma not negative"
    }
    set period [expr {1.0 / $fref}]
    if {abs($step) >= 0.5 * $period} {
        error "reference_edges: a step of $step s is not within half a reference period"
    }
    if {$sigma > 0.05 * $period} {
        error "reference_edges: jitter of $sigma s would disorder the edges"
    }
    set offsets [gauss $count $seed]
    set edges {}
    set index 0
    foreach offset $offsets {
        set edge [expr {$first + $index * $period}]
        set moved [expr {$edge + $sigma * $offset}]
        if {$edge >= $time} {
            set moved [expr {$moved + $step}]
        }
        lappend edges $moved
        incr index
    }
    return $edges
}

# The reference as an XSPICE d_source file, high from each rising edge for half a nominal period
proc logicbench::reference_source {edges fref} {
    measure::check_series reference_source edges $edges 1
    measure::check_number reference_source fref $fref
    if {$fref <= 0} {
        error "reference_source: fref must be positive"
    }
    if {[lindex $edges 0] <= 0} {
        error "reference_source: the first edge must come after time 0"
    }
    set half [expr {0.5 / $fref}]
    set lines [list "0 0s"]
    set last ""
    foreach edge $edges {
        if {$last ne "" && $edge <= $last + $half} {
            error "reference_source: the edge at $edge s comes within half a period of the one before"
        }
        lappend lines [format "%.12e 1s" $edge] [format "%.12e 0s" [expr {$edge + $half}]]
        set last $edge
    }
    return "[join $lines \n]\n"
}

# Waveforms

# Rising crossings of level in one column of a wrdata file, read a line at a time, because a
# run of 20 us holds millions of rows. Rows with the time of the row before are ngspice's
# rounding of a short step, and the later one is kept. A shape command, when given, maps the
# two values about each crossing and the level before they are interpolated, so that an edge
# known to follow that shape is found exactly between widely spaced rows.
proc logicbench::rising_edges {path column level {shape {}}} {
    measure::check_number rising_edges level $level
    if {![file isfile $path] || ![file readable $path]} {
        error "rising_edges: cannot read $path"
    }
    set channel [open $path r]
    try {
        if {[gets $channel header] < 0} {
            error "rising_edges: $path is empty"
        }
        set names [regexp -all -inline {\S+} $header]
        if {[lindex $names 0] ne "time"} {
            error "rising_edges: $path has no header with time first"
        }
        set index [lsearch -exact $names $column]
        if {$index < 1} {
            error "rising_edges: $path has no column $column"
        }
        set width [llength $names]
        set edges {}
        set previous {}
        set rows 0
        set number 1
        while {[gets $channel line] >= 0} {
            incr number
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                error "rising_edges: $path line $number has [llength $fields] fields, expected $width"
            }
            set time [lindex $fields 0]
            set value [lindex $fields $index]
            if {![measure::is_number $time] || ![measure::is_number $value]} {
                error "rising_edges: $path line $number is not numeric"
            }
            incr rows
            if {$previous ne {}} {
                lassign $previous lastTime lastValue
                if {$time < $lastTime} {
                    error "rising_edges: $path goes back in time at line $number"
                }
                if {$time == $lastTime} {
                    set previous [list $time $value]
                    continue
                }
                if {$lastValue < $level && $value >= $level} {
                    set from $lastValue
                    set to $value
                    set mark $level
                    if {[llength $shape]} {
                        set from [{*}$shape $lastValue]
                        set to [{*}$shape $value]
                        set mark [{*}$shape $level]
                    }
                    lappend edges [expr {$lastTime + ($mark - $from) * ($time - $lastTime) / ($to - $from)}]
                }
            }
            set previous [list $time $value]
        }
    } finally {
        close $channel
    }
    if {$rows < 2} {
        error "rising_edges: $path has no data rows"
    }
    return $edges
}

# The model's clk_fb is high (1 + tanh(u)) / 2 with u linear in time about each edge, so u
# interpolates exactly where the level itself does not. Values at the rails are held just
# inside them.
proc logicbench::tanh_level {high value} {
    measure::check_number tanh_level high $high
    measure::check_number tanh_level value $value
    if {$high <= 0} {
        error "tanh_level: the high level must be positive"
    }
    set x [expr {min(max(2.0 * $value / $high - 1.0, -1.0 + 1e-15), 1.0 - 1e-15)}]
    return [expr {0.5 * log((1.0 + $x) / (1.0 - $x))}]
}

# The trace of the co-simulated logic, a row a clk_ctrl cycle with its time in ps, as columns
proc logicbench::read_trace {path} {
    set trace [measure::read_waves $path]
    foreach name {time state locked lol cal_fail cause lol_cause recentres run_long shift code coarse pfd_en bb
                  win window_lol armed fault_lock fault_search} {
        if {![dict exists $trace $name]} {
            error "read_trace: $path has no column $name"
        }
    }
    dict set trace time [lmap value [dict get $trace time] {expr {$value * 1e-12}}]
    measure::check_series read_trace time [dict get $trace time] 2
    return $trace
}

# Time of the first row at or after from where column equals value, or "" if none
proc logicbench::first_time {trace column value {from -inf}} {
    foreach time [dict get $trace time] item [dict get $trace $column] {
        if {$time >= $from && $item == $value} {
            return $time
        }
    }
    return ""
}

# Times at which column moves from 0 to 1
proc logicbench::rises {trace column} {
    set times {}
    set last 0
    foreach time [dict get $trace time] item [dict get $trace $column] {
        if {$item && !$last} {
            lappend times $time
        }
        set last $item
    }
    return $times
}

# Column's value in the last row at or before time
proc logicbench::value_at {trace column time} {
    set found ""
    foreach row [dict get $trace time] item [dict get $trace $column] {
        if {$row > $time} {
            break
        }
        set found $item
    }
    if {$found eq ""} {
        error "value_at: no row of the trace at or before $time"
    }
    return $found
}

# Bang-bang decisions of the rows from from to to, oldest first; each row packs four, the
# oldest in bit 3.
proc logicbench::decisions {trace from to} {
    set bits {}
    foreach time [dict get $trace time] pack [dict get $trace bb] {
        if {$time < $from || $time > $to} {
            continue
        }
        if {![string is integer -strict $pack] || $pack < 0 || $pack > 15} {
            error "decisions: packed decisions \"$pack\" at $time are not four bits"
        }
        foreach shift {3 2 1 0} {
            lappend bits [expr {($pack >> $shift) & 1}]
        }
    }
    return $bits
}

proc logicbench::longest_run {bits} {
    set longest 0
    set run 0
    set last ""
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "longest_run: \"$bit\" is not a decision"
        }
        set run [expr {$bit eq $last ? $run + 1 : 1}]
        set last $bit
        set longest [expr {max($longest, $run)}]
    }
    return $longest
}

# PFD error, feedback edge less reference edge, at each reference edge from from to to
proc logicbench::pfd_errors {ref fb from to} {
    set kept {}
    foreach edge $ref {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    if {[llength $kept] < 2} {
        error "pfd_errors: fewer than two reference edges between $from and $to"
    }
    return [lmap pair [measure::phase_errors $kept $fb] {lindex $pair 1}]
}

# Spread about the mean
proc logicbench::rms {values} {
    measure::check_values rms values $values [llength $values]
    if {[llength $values] < 2} {
        error "rms: at least two values needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# PFD error rms allowed in tracking: the fine bank's quantisation, step / (fs f0 sqrt 12), the
# injected reference jitter and the budget's dither, in quadrature
proc logicbench::rms_budget {fine_step jitter} {
    variable control_hz
    variable osc_hz
    variable dither_ps
    measure::check_number rms_budget "fine step" $fine_step
    measure::check_number rms_budget jitter $jitter
    set quantisation [expr {abs($fine_step) / ($control_hz * $osc_hz * sqrt(12))}]
    return [expr {sqrt($quantisation ** 2 + $jitter ** 2 + ($dither_ps * 1e-12) ** 2)}]
}

# Whether the coarse code steps between low and low + 1 at or after from
proc logicbench::crossed {trace from low} {
    set last ""
    foreach time [dict get $trace time] coarse [dict get $trace coarse] {
        if {$time >= $from} {
            if {$last ne "" && [lsort -integer [list $last $coarse]] eq [list $low [expr {$low + 1}]]} {
                return 1
            }
            set last $coarse
        }
    }
    return 0
}

# Span of the accumulator between two times, in fine steps
proc logicbench::code_travel {trace from to} {
    set codes {}
    foreach time [dict get $trace time] code [dict get $trace code] {
        if {$time >= $from && $time <= $to} {
            lappend codes $code
        }
    }
    if {[llength $codes] == 0} {
        error "code_travel: no rows between $from and $to"
    }
    return [expr {([tcl::mathfunc::max {*}$codes] - [tcl::mathfunc::min {*}$codes]) / 16384.0}]
}

# Lock declarations made with a sign run of 128 decisions or more, or with the accumulator on a
# clamp, as {time run code}. The row that first reads locked follows the edge that declared it,
# which took the run from the decisions up to two rows back and the code from the row before.
# The run counted here is never cleared, but lock needs 64 cycles of tracking after a clear, so a
# run that reaches back past one is long in the detector too.
proc logicbench::dirty_locks {trace} {
    variable clamp_codes
    set runs {}
    set run 0
    set sign ""
    foreach time [dict get $trace time] pack [dict get $trace bb] {
        if {![string is integer -strict $pack] || $pack < 0 || $pack > 15} {
            error "dirty_locks: packed decisions \"$pack\" at $time are not four bits"
        }
        foreach shift {3 2 1 0} {
            set bit [expr {($pack >> $shift) & 1}]
            set run [expr {$bit eq $sign ? $run + 1 : 1}]
            set sign $bit
        }
        lappend runs $run
    }
    set found {}
    set last 0
    set index 0
    foreach time [dict get $trace time] locked [dict get $trace locked] {
        if {$locked && !$last} {
            if {$index < 2} {
                error "dirty_locks: lock declared in the first rows of the trace, at $time"
            }
            set run [lindex $runs [expr {$index - 2}]]
            set code [lindex [dict get $trace code] [expr {$index - 1}]]
            if {$run >= 128 || $code in $clamp_codes} {
                lappend found [list $time $run $code]
            }
        }
        set last $locked
        incr index
    }
    return $found
}

# Frequency moves across each re-centre and undo by the model's law, f = kfine n + kcoarse W, with
# W the coarse code's weight, as {time moved bound} in Hz. The coarse code moves between a row of
# the 2^-6 stage and the next row of the 2^-4 stage, and the accumulator is loaded one row later,
# so the row before the move and the row after the load are compared. The bound is the move's
# own misfit, the band's weight against BANDF fine steps, plus half a step for the one update of
# the accumulator between the rows and the load's rounding.
proc logicbench::recentre_moves {trace weights kcoarse kfine bandf} {
    variable gain4_state
    variable gain6_state
    foreach name {kcoarse kfine bandf} {
        measure::check_number recentre_moves $name [set $name]
    }
    if {[llength $weights] != 7} {
        error "recentre_moves: seven coarse weights needed"
    }
    set times [dict get $trace time]
    set states [dict get $trace state]
    set coarse [dict get $trace coarse]
    set codes [dict get $trace code]
    set moves {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set before [expr {$index - 1}]
        if {[lindex $states $before] != $gain6_state || [lindex $states $index] != $gain4_state
            || [lindex $coarse $index] == [lindex $coarse $before]} {
            continue
        }
        set after [expr {$index + 1}]
        if {$after >= [llength $times]} {
            error "recentre_moves: the trace ends before the load of the move at [lindex $times $index]"
        }
        set from [lindex $coarse $before]
        set to [lindex $coarse $after]
        set shift [expr {[code_weight $weights $to] - [code_weight $weights $from]}]
        set side [expr {$to > $from ? 1 : -1}]
        set steps [expr {([lindex $codes $after] - [lindex $codes $before]) / 16384.0}]
        set moved [expr {$kfine * $steps + $kcoarse * $shift}]
        set misfit [expr {$kcoarse * $shift - $kfine * $bandf * $side}]
        lappend moves [list [lindex $times $index] $moved [expr {abs($misfit) + 0.5 * abs($kfine)}]]
    }
    return $moves
}

proc logicbench::code_weight {weights code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 127} {
        error "code_weight: \"$code\" is not a coarse code"
    }
    set sum 0.0
    for {set bit 0} {$bit < 7} {incr bit} {
        if {($code >> $bit) & 1} {
            set sum [expr {$sum + [lindex $weights $bit]}]
        }
    }
    return $sum
}

# Verdicts

# What a run showed, from its trace, for the case's checks; times in seconds. The tracking gain
# counts as reached in the first row of the tracking state whose gain is not moved by a long run.
proc logicbench::facts {case trace} {
    variable track_state
    variable search_state
    set facts [dict create end [lindex [dict get $trace time] end]]
    dict set facts pfd_en [first_time $trace pfd_en 1]
    set tracking ""
    foreach time [dict get $trace time] state [dict get $trace state] runLong [dict get $trace run_long] {
        if {$state == $track_state && !$runLong} {
            set tracking $time
            break
        }
    }
    dict set facts tracking $tracking
    dict set facts locked [first_time $trace locked 1]
    dict set facts lol [rises $trace lol]
    dict set facts cal_fail [first_time $trace cal_fail 1]
    dict set facts locked_at_end [lindex [dict get $trace locked] end]
    dict set facts recentres [lindex [dict get $trace recentres] end]
    dict set facts code_end [expr {[lindex [dict get $trace code] end] / 16384.0}]
    dict set facts coarse_end [lindex [dict get $trace coarse] end]
    set start [dict get $facts pfd_en]
    dict set facts coarse_start [expr {$start eq "" ? "" : [value_at $trace coarse $start]}]
    set quiet [dict get $facts end]
    if {[dict get $case step] ne "none"} {
        set step [expr {[dict get $case step_us] * 1e-6}]
        dict set facts step $step
        dict set facts run_after_step [longest_run [decisions $trace $step [dict get $facts end]]]
        set quiet $step
    }
    dict set facts lock_rises [llength [rises $trace locked]]
    if {"clean_lock" in [dict get $case checks]} {
        dict set facts dirty_locks [dirty_locks $trace]
    }
    set locked [dict get $facts locked]
    if {$locked ne "" && $locked < $quiet} {
        dict set facts run_locked [longest_run [decisions $trace $locked $quiet]]
        dict set facts travel_locked [code_travel $trace $locked $quiet]
    }

    # Phase window
    dict set facts window_lol [rises $trace window_lol]
    dict set facts armed [first_time $trace armed 1]
    foreach name {armed fault_lock fault_search} {
        dict set facts ${name}_end [lindex [dict get $trace $name] end]
    }
    set restarts {}
    if {$start ne ""} {
        foreach time [rises [dict create time [dict get $trace time] \
                                 searching [lmap state [dict get $trace state] {expr {$state == $search_state}}]] searching] {
            if {$time > $start} {
                lappend restarts $time
            }
        }
    }
    dict set facts restarts $restarts
    return $facts
}

# Time before which a lol decides that the case fails, so that its run can stop there, or 0
# where no lol does. A lol fails a case with no_lol or window_fault at any time in the run,
# and a case with lol before its step. The last 30 ns before the step are left to the trace,
# which dates a lol up to one clk_ctrl cycle after the bridge shows it.
proc logicbench::lol_deadline {case} {
    set checks [dict get $case checks]
    if {"no_lol" in $checks || "window_fault" in $checks} {
        return [expr {[dict get $case length_us] * 1e-6}]
    }
    if {"lol" in $checks} {
        return [expr {max([dict get $case step_us] * 1e-6 - 30e-9, 0.0)}]
    }
    return 0
}

# A case passes when every one of its checks does. The reason names the first that failed. A
# trace that ends more than 30 ns short of the case's length, two clk_ctrl rows, comes from a
# run that stopped on a decided failure or broke off, and never passes.
proc logicbench::judge {case facts} {
    set start [dict get $facts pfd_en]
    set locked [dict get $facts locked]
    set lol [dict get $facts lol]
    if {[dict get $facts cal_fail] ne ""} {
        return [list 0 "cal_fail at [us [dict get $facts cal_fail]] us"]
    }
    foreach check [dict get $case checks] {
        switch -- $check {
            lock {
                if {$start eq "" || $locked eq ""} {
                    return [list 0 "lock never declared"]
                }
                set tracking [dict get $facts tracking]
                if {$tracking eq "" || $tracking - $start > [dict get $case tracking_us] * 1e-6} {
                    return [list 0 "tracking gain [expr {$tracking eq "" ? "never reached" : "reached [us [expr {$tracking - $start}]] us"}] after pfd_en, budget [dict get $case tracking_us] us"]
                }
                if {$locked - $start > [dict get $case lock_us] * 1e-6} {
                    return [list 0 "lock declared [us [expr {$locked - $start}]] us after pfd_en, budget [dict get $case lock_us] us"]
                }
            }
            no_lol {
                if {$locked eq ""} {
                    return [list 0 "lock never declared"]
                }
                if {[dict exists $facts step] && $locked > [dict get $facts step]} {
                    return [list 0 "not locked before the step at [us [dict get $facts step]] us"]
                }
                if {[llength $lol]} {
                    return [list 0 "lol at [us [lindex $lol 0]] us"]
                }
                set held [expr {[dict get $facts end] - $locked}]
                if {$held < [dict get $case hold_us] * 1e-6} {
                    return [list 0 "the run ends [us $held] us after lock, [dict get $case hold_us] us needed"]
                }
            }
            lol {
                set step [dict get $facts step]
                if {$locked eq "" || $locked > $step} {
                    return [list 0 "not locked before the step at [us $step] us"]
                }
                set after {}
                foreach time $lol {
                    if {$time < $step} {
                        return [list 0 "lol at [us $time] us, before the step"]
                    }
                    lappend after $time
                }
                if {[llength $after] == 0} {
                    return [list 0 "no lol within [us [expr {[dict get $facts end] - $step}]] us of the step (longest run [dict get $facts run_after_step])"]
                }
                if {[lindex $after 0] - $step > [dict get $case lol_us] * 1e-6} {
                    return [list 0 "lol [us [expr {[lindex $after 0] - $step}]] us after the step, limit [dict get $case lol_us] us"]
                }
            }
            clean_lock {
                set dirty [dict get $facts dirty_locks]
                if {[llength $dirty]} {
                    lassign [lindex $dirty 0] time run code
                    return [list 0 "lock declared at [us $time] us with a sign run of $run decisions and the code at [format %.2f [expr {$code / 16384.0}]]"]
                }
            }
            rms {
                if {![dict exists $facts rms]} {
                    return [list 0 "no PFD error was measured"]
                }
                if {[dict get $facts rms] > [dict get $facts rms_budget]} {
                    return [list 0 "PFD error [format %.3f [expr {[dict get $facts rms] * 1e12}]] ps rms over the budget of [format %.3f [expr {[dict get $facts rms_budget] * 1e12}]] ps"]
                }
            }
            recentre {
                if {$locked eq ""} {
                    return [list 0 "lock never declared"]
                }
                if {[dict get $facts recentres] < 1} {
                    return [list 0 "no re-centre was made"]
                }
                if {[dict get $facts recentres] > 2} {
                    return [list 0 "[dict get $facts recentres] re-centres were made, at most two are allowed"]
                }
                if {[llength [dict get $facts moves]] == 0} {
                    return [list 0 "no re-centre move was found in the trace"]
                }
                foreach move [dict get $facts moves] {
                    lassign $move time moved bound
                    if {abs($moved) > $bound} {
                        return [list 0 "the frequency moved [format %+.2f [expr {$moved / 1e6}]] MHz across the coarse move at [us $time] us, bound [format %.2f [expr {$bound / 1e6}]] MHz"]
                    }
                }
                if {[dict get $case carry] ne "none" && ![dict get $facts carry_crossed]} {
                    return [list 0 "the re-centre did not cross the carry (coarse [dict get $facts coarse_start] to [dict get $facts coarse_end])"]
                }
                set distance [expr {abs([dict get $facts code_end] - 40)}]
                if {$distance > [dict get $facts recentre_limit]} {
                    return [list 0 "fine code [format %.2f [dict get $facts code_end]] is [format %.2f $distance] steps from mid-scale, limit [format %.2f [dict get $facts recentre_limit]]"]
                }
            }
            locked_at_end {
                if {![dict get $facts locked_at_end]} {
                    return [list 0 "not locked at the end"]
                }
            }
            window_lol {
                set step [dict get $facts step]
                set window [dict get $facts window_lol]
                if {[llength $window] == 0} {
                    return [list 0 "no window lol after the step"]
                }
                if {[lindex $window 0] < $step} {
                    return [list 0 "window lol at [us [lindex $window 0]] us, before the step"]
                }
                if {[llength $window] > 1} {
                    return [list 0 "window lol raised [llength $window] times"]
                }
                if {[llength [dict get $facts restarts]]} {
                    return [list 0 "the search restarted at [us [lindex [dict get $facts restarts] 0]] us"]
                }
            }
            no_window_lol {
                if {[llength [dict get $facts window_lol]]} {
                    return [list 0 "window lol at [us [lindex [dict get $facts window_lol] 0]] us"]
                }
                if {$locked ne "" && [dict get $facts armed] eq ""} {
                    return [list 0 "the window rule was never armed"]
                }
            }
            window_fault {
                variable window_faults
                set kind [dict get $case window]
                if {![dict exists $window_faults $kind]} {
                    return [list 0 "window fault check on a case whose window is $kind"]
                }
                lassign [dict get $window_faults $kind] lock search
                if {[dict get $facts fault_lock_end] != $lock || [dict get $facts fault_search_end] != $search} {
                    return [list 0 "fault bits lock [dict get $facts fault_lock_end] and search [dict get $facts fault_search_end] at the end, expected $lock and $search"]
                }
                if {[dict get $facts armed] ne ""} {
                    return [list 0 "the window rule armed at [us [dict get $facts armed]] us"]
                }
                if {[llength $lol]} {
                    return [list 0 "lol at [us [lindex $lol 0]] us"]
                }
                if {[llength [dict get $facts restarts]]} {
                    return [list 0 "the search restarted at [us [lindex [dict get $facts restarts] 0]] us"]
                }
            }
        }
    }
    if {[dict get $facts end] < [dict get $case length_us] * 1e-6 - 30e-9} {
        return [list 0 "the run ended at [us [dict get $facts end]] us of [dict get $case length_us] us"]
    }
    return [list 1 ""]
}

proc logicbench::us {time} {
    return [format %.2f [expr {$time * 1e6}]]
}

# The case with the largest figure, as {name figure}
proc logicbench::worst_case {figures} {
    if {[llength $figures] == 0 || [llength $figures] % 2} {
        error "worst_case: expected name and figure pairs"
    }
    set worst {}
    foreach {name figure} $figures {
        measure::check_number worst_case "figure of $name" $figure
        if {$worst eq {} || $figure > [lindex $worst 1]} {
            set worst [list $name $figure]
        }
    }
    return $worst
}

# CPU seconds in a /proc/PID/stat line: user and system time of the process and of its reaped
# children, counted in Linux's clock ticks of 1/100 s. The name in parentheses may hold spaces
# and parentheses itself.
proc logicbench::stat_cpu {text} {
    if {![regexp {^\d+ \(.*\) [A-Za-z] ((?:-?\d+ ){14}-?\d+)} $text -> fields]} {
        error "stat_cpu: not a process status line: \"[string range $text 0 60]\""
    }
    return [expr {[tcl::mathop::+ {*}[lrange $fields 10 13]] / 100.0}]
}
