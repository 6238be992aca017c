# Oscillator measurements for the osc bench

package require Tcl 8.6
package require measure
package provide osc 1.0

namespace eval osc {
    namespace export tank_frequency swing window_extremes fit predict bands coverage overlap_pct \
        serving step_range band_spacing reach_margin drift draw_codes confirm \
        worst_case cycle_swings settled_swing matched_kick scale_kick pair_overlaps worst_pair \
        simulated_bands end_codes range_ends term forward_peak terminal_spread limit_misses
    variable bits 7
}

# Waveforms

# Rising zero crossings of the differential tank voltage from start on. At least cycles
# whole periods are needed, so a tank that stopped or never started fails.
proc osc::tank_frequency {times values start {cycles 5}} {
    measure::check_number tank_frequency start $start
    set edges {}
    foreach edge [measure::crossings $times $values 0.0 rise] {
        if {$edge >= $start} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < $cycles + 1} {
        error "tank_frequency: [llength $edges] rising crossings after $start, at least [expr {$cycles + 1}] needed"
    }
    return [measure::frequency $edges]
}

# Lowest and highest value from start on
proc osc::window_extremes {times values start} {
    measure::check_number window_extremes start $start
    measure::check_series window_extremes times $times 2
    measure::check_values window_extremes values $values [llength $times]
    set low {}
    set high {}
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$low eq {} || $value < $low} {
            set low $value
        }
        if {$high eq {} || $value > $high} {
            set high $value
        }
    }
    if {$low eq {}} {
        error "window_extremes: no sample after $start"
    }
    return [list $low $high]
}

# Peak differential swing, half the peak-to-peak of the tank voltage
proc osc::swing {times values start} {
    lassign [window_extremes $times $values $start] low high
    return [expr {($high - $low) / 2.0}]
}

# Device limits

# A terminal's samples, or a constant such as ground written as one number
proc osc::samples {caller name value count} {
    if {[llength $value] == 1} {
        measure::check_number $caller $name $value
        return [lrepeat $count $value]
    }
    measure::check_values $caller $name $value $count
    return $value
}

# Largest forward bias of a junction from start on, anode less cathode (base less collector
# for the base-collector junction of an npn)
proc osc::forward_peak {times anode cathode start} {
    measure::check_series forward_peak times $times 2
    set count [llength $times]
    set anode [samples forward_peak anode $anode $count]
    set cathode [samples forward_peak cathode $cathode $count]
    set difference [lmap a $anode c $cathode {expr {$a - $c}}]
    return [lindex [window_extremes $times $difference $start] 1]
}

# Largest voltage between any two terminals of one device from start on. terminals: a dict of
# terminal name to samples or a constant. Returns {volts first second}, the pair named in the
# order of the dict.
proc osc::terminal_spread {times terminals start} {
    measure::check_series terminal_spread times $times 2
    if {[catch {dict size $terminals} size] || $size < 2} {
        error "terminal_spread: at least two terminals needed"
    }
    set count [llength $times]
    set names [dict keys $terminals]
    set series [dict create]
    foreach name $names {
        dict set series $name [samples terminal_spread $name [dict get $terminals $name] $count]
    }
    set worst {}
    foreach first [lrange $names 0 end-1] {
        set rest [lrange $names [expr {[lsearch -exact $names $first] + 1}] end]
        foreach second $rest {
            set difference [lmap a [dict get $series $first] b [dict get $series $second] {expr {$a - $b}}]
            lassign [window_extremes $times $difference $start] low high
            set volts [expr {max(abs($low), abs($high))}]
            if {$worst eq {} || $volts > [lindex $worst 0]} {
                set worst [list $volts $first $second]
            }
        }
    }
    return $worst
}

# Figures that cross their limits. figures: name -> value; limits: name -> {min|max limit}.
# Returns one line for each crossing, in the order of the limits. A figure that is missing or
# not a number fails.
proc osc::limit_misses {figures limits} {
    set result {}
    dict for {name limit} $limits {
        if {[catch {llength $limit} length] || $length != 2 || [lindex $limit 0] ni {min max}} {
            error "limit_misses: limit of $name is not {min|max value}"
        }
        lassign $limit sense bound
        measure::check_number limit_misses "limit of $name" $bound
        if {![dict exists $figures $name]} {
            error "limit_misses: no figure $name"
        }
        set value [dict get $figures $name]
        measure::check_number limit_misses $name $value
        if {($sense eq "max" && $value > $bound) || ($sense eq "min" && $value < $bound)} {
            lappend result "$name [format %.4g $value] against $sense $bound"
        }
    }
    return $result
}

# Start-up kick

# Peak differential swing of each whole cycle between rising crossings, as {start swing}
proc osc::cycle_swings {times values} {
    measure::check_series cycle_swings times $times 2
    measure::check_values cycle_swings values $values [llength $times]
    set edges [measure::crossings $times $values 0.0 rise]
    if {[llength $edges] < 2} {
        error "cycle_swings: [llength $edges] rising crossing, no whole cycle"
    }
    set result {}
    set index 0
    set count [llength $times]
    foreach start [lrange $edges 0 end-1] end [lrange $edges 1 end] {
        set low {}
        set high {}
        while {$index < $count && [lindex $times $index] < $start} {
            incr index
        }
        for {set i $index} {$i < $count && [lindex $times $i] <= $end} {incr i} {
            set value [lindex $values $i]
            if {$low eq {} || $value < $low} {
                set low $value
            }
            if {$high eq {} || $value > $high} {
                set high $value
            }
        }
        lappend result [list $start [expr {($high - $low) / 2.0}]]
    }
    return $result
}

# Settled swing from the last three cycle swings, by Aitken's extrapolation of a geometric
# approach. The swing's own loop closes by a ratio of 0.55 to 0.67 a cycle. A slower approach
# is the bias network's, which the short runs never see, so its ratio is taken as 0.7. A
# sequence that does not close in (flat, diverging or ringing) gives its last swing.
proc osc::settled_swing {swings} {
    measure::check_values settled_swing swings $swings [llength $swings]
    if {[llength $swings] < 3} {
        error "settled_swing: [llength $swings] cycle swings, at least 3 needed"
    }
    lassign [lrange $swings end-2 end] first second third
    set step1 [expr {$second - $first}]
    set step2 [expr {$third - $second}]
    if {$step1 == 0.0 || $step2 * $step1 <= 0.0 || abs($step2) >= abs($step1)} {
        return $third
    }
    set ratio [expr {min($step2 / $step1, 0.7)}]
    return [expr {$third + $step2 * $ratio / (1.0 - $ratio)}]
}

# Kick that starts the tank at its settled swing. The first cycle's swing moves about 0.77 %
# for 1 % of kick, because part of it comes from the core's own start, so the correction is
# taken to the power 1.3.
proc osc::matched_kick {kick first settled} {
    foreach name {kick first settled} {
        measure::check_number matched_kick $name [set $name]
        if {[set $name] <= 0} {
            error "matched_kick: $name must be positive, got [set $name]"
        }
    }
    return [expr {$kick * ($settled / $first) ** 1.3}]
}

# The matched kick at another code, from and to as {frequency coarse fine}. At the typical
# corner it went as f^0.8 over the coarse range (about 44 mV at 11.2 GHz and 37 mV at 8.9 GHz),
# 3.2 % higher again at coarse 127 than at 0 and 3.5 % lower with every fine cell on, since
# the switches' loss lowers the swing more than the frequency shows.
proc osc::scale_kick {kick from to cells} {
    measure::check_number scale_kick kick $kick
    foreach name {from to} {
        if {[catch {llength [set $name]} length] || $length != 3} {
            error "scale_kick: $name \"[set $name]\" is not {frequency coarse fine}"
        }
        measure::check_values scale_kick $name [set $name] 3
    }
    lassign $from fromFrequency fromCoarse fromFine
    lassign $to toFrequency toCoarse toFine
    if {$kick <= 0 || $fromFrequency <= 0 || $toFrequency <= 0} {
        error "scale_kick: kick and frequencies must be positive"
    }
    return [expr {$kick * ($toFrequency / $fromFrequency) ** 0.8
        * (1.0 + 0.032 * ($toCoarse - $fromCoarse) / 127.0)
        * (1.0 - 0.035 * ($toFine - $fromFine) / double($cells))}]
}

# Additive capacitance fit

# 1/f^2 is linear in the tank capacitance, so each coarse bit adds its own term and the fine
# code a term in n and n^2 (the series divider bends the step a little). The fine range also
# grows with the coarse code, by about 14 % in 1/f^2 from code 0 to 127 at slow, because the
# swing falls and the switches' junctions see less of it, so a coarse-by-fine term is fitted as
# well. For the same reason the coarse bits do not quite add up: at slow the carries into bits 5
# and 6 ran 0.14 to 0.15 % above their bits' sum, so a term in the square of the coarse code
# takes the bow. y is in 1/GHz^2 and both codes are scaled to 0..1 to keep the normal equations
# well conditioned.
proc osc::terms {coarse fine cells quadratic cross bow} {
    variable bits
    set row [list 1.0]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend row [expr {($coarse >> $bit) & 1 ? 1.0 : 0.0}]
    }
    set x [expr {double($fine) / $cells}]
    lappend row $x
    if {$quadratic} {
        lappend row [expr {$x * $x}]
    }
    set scaled [expr {$coarse / double((1 << $bits) - 1)}]
    if {$cross} {
        lappend row [expr {$x * $scaled}]
    }
    if {$bow} {
        lappend row [expr {$scaled * $scaled}]
    }
    return $row
}

# One fitted term by name: constant, bit0 to bit6, fine, fine2, cross or bow
proc osc::term {model name} {
    variable bits
    set names [list constant]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names bit$bit
    }
    lappend names fine
    foreach flag {quadratic cross bow} label {fine2 cross bow} {
        if {[dict get $model $flag]} {
            lappend names $label
        }
    }
    set index [lsearch -exact $names $name]
    if {$index < 0} {
        error "term: the model has no term $name"
    }
    return [lindex [dict get $model terms] $index]
}

proc osc::check_code {caller coarse fine cells} {
    variable bits
    if {![string is integer -strict $coarse] || $coarse < 0 || $coarse >= (1 << $bits)} {
        error "$caller: coarse code \"$coarse\" out of range"
    }
    if {![string is integer -strict $fine] || $fine < 0 || $fine > $cells} {
        error "$caller: fine code \"$fine\" out of range"
    }
}

# Least squares by the normal equations and Gaussian elimination with partial pivoting
proc osc::solve {rows targets} {
    set size [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows target $targets {
                set right [expr {$j < $size ? [lindex $row $j] : $target}]
                set sum [expr {$sum + [lindex $row $i] * $right}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set scale [expr {max($scale, abs([lindex $matrix $i $i]))}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-9 * $scale} {
            error "fit: the runs do not determine term $column of the model"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $matrix $i $size] / [lindex $matrix $i $i]}]
    }
    return $result
}

# runs: list of {coarse fine frequency_hz}. The n^2 term is fitted when three or more fine
# codes were run, the coarse-by-fine term when two or more coarse codes were run at two fine
# codes each, and the bow when a run had two or more coarse bits set.
proc osc::fit {runs cells} {
    if {![string is integer -strict $cells] || $cells < 1} {
        error "fit: cell count \"$cells\" is not a positive integer"
    }
    set fines {}
    set finesAt [dict create]
    set bow 0
    foreach run $runs {
        if {[catch {llength $run} length] || $length != 3} {
            error "fit: run \"$run\" is not {coarse fine frequency}"
        }
        lassign $run coarse fine frequency
        check_code fit $coarse $fine $cells
        measure::check_number fit frequency $frequency
        if {$frequency <= 0} {
            error "fit: frequency $frequency is not positive"
        }
        if {$fine ni $fines} {
            lappend fines $fine
        }
        if {![dict exists $finesAt $coarse] || $fine ni [dict get $finesAt $coarse]} {
            dict lappend finesAt $coarse $fine
        }
        if {$coarse & ($coarse - 1)} {
            set bow 1
        }
    }
    set quadratic [expr {[llength $fines] >= 3}]
    set spread 0
    dict for {coarse list} $finesAt {
        if {[llength $list] >= 2} {
            incr spread
        }
    }
    set cross [expr {$spread >= 2}]
    set rows {}
    set targets {}
    foreach run $runs {
        lassign $run coarse fine frequency
        lappend rows [terms $coarse $fine $cells $quadratic $cross $bow]
        lappend targets [expr {(1e9 / $frequency) ** 2}]
    }
    if {[llength $rows] < [llength [lindex $rows 0]]} {
        error "fit: [llength $rows] runs for [llength [lindex $rows 0]] terms"
    }
    return [dict create cells $cells quadratic $quadratic cross $cross bow $bow terms [solve $rows $targets]]
}

proc osc::predict {model coarse fine} {
    set cells [dict get $model cells]
    check_code predict $coarse $fine $cells
    set y 0.0
    foreach term [dict get $model terms] value [terms $coarse $fine $cells [dict get $model quadratic] [dict get $model cross] [dict get $model bow]] {
        set y [expr {$y + $term * $value}]
    }
    if {$y <= 0} {
        error "predict: the model gives no frequency at coarse $coarse fine $fine"
    }
    return [expr {1e9 / sqrt($y)}]
}

# Bands and coverage

# Each coarse code's band: {coarse high low}, fine code 0 at the top and every cell on at the bottom
proc osc::bands {model} {
    variable bits
    set cells [dict get $model cells]
    set result {}
    for {set coarse 0} {$coarse < (1 << $bits)} {incr coarse} {
        lappend result [list $coarse [predict $model $coarse 0] [predict $model $coarse $cells]]
    }
    return $result
}

proc osc::coverage {bands} {
    set low {}
    set high {}
    foreach band $bands {
        lassign $band coarse top bottom
        if {$low eq {} || min($top, $bottom) < $low} {
            set low [expr {min($top, $bottom)}]
        }
        if {$high eq {} || max($top, $bottom) > $high} {
            set high [expr {max($top, $bottom)}]
        }
    }
    if {$low eq {}} {
        error "coverage: no bands"
    }
    return [list $low $high]
}

# Overlap of each pair of adjacent coarse codes, as a share of the narrower band, in the order
# of the bands: {coarse share} with the lower code of the pair. A gap between two bands gives
# a negative share.
proc osc::pair_overlaps {bands} {
    if {[llength $bands] < 2} {
        error "pair_overlaps: at least two bands needed"
    }
    set result {}
    foreach first [lrange $bands 0 end-1] second [lrange $bands 1 end] {
        foreach band [list $first $second] {
            if {[catch {llength $band} length] || $length != 3} {
                error "pair_overlaps: band \"$band\" is not {coarse high low}"
            }
            measure::check_values pair_overlaps band [lrange $band 1 2] 2
        }
        lassign $first coarse top1 bottom1
        lassign $second - top2 bottom2
        set width [expr {min(abs($top1 - $bottom1), abs($top2 - $bottom2))}]
        if {$width <= 0} {
            error "pair_overlaps: a band of zero width at coarse $coarse"
        }
        set shared [expr {min(max($top1, $bottom1), max($top2, $bottom2))
            - max(min($top1, $bottom1), min($top2, $bottom2))}]
        lappend result [list $coarse [expr {100.0 * $shared / $width}]]
    }
    return $result
}

# The pair with the least overlap, as {coarse share}; the first of equal pairs
proc osc::worst_pair {bands} {
    set worst {}
    foreach pair [pair_overlaps $bands] {
        if {$worst eq {} || [lindex $pair 1] < [lindex $worst 1]} {
            set worst $pair
        }
    }
    return $worst
}

proc osc::overlap_pct {bands} {
    return [lindex [worst_pair $bands] 1]
}

# Bands with every simulated end in place of the fit's. simulated: dict of "coarse fine" to
# frequency, at fine 0 or cells.
proc osc::simulated_bands {bands simulated cells} {
    set result {}
    foreach band $bands {
        lassign $band coarse top bottom
        foreach name {top bottom} fine [list 0 $cells] {
            if {[dict exists $simulated [list $coarse $fine]]} {
                set value [dict get $simulated [list $coarse $fine]]
                measure::check_number simulated_bands frequency $value
                set $name $value
            }
        }
        lappend result [list $coarse $top $bottom]
    }
    return $result
}

# Codes of the bands with the highest and the lowest frequency, as {{coarse fine} {coarse fine}}
proc osc::range_ends {bands cells} {
    set high {}
    set low {}
    foreach band $bands {
        lassign $band coarse top bottom
        foreach value [list $top $bottom] fine [list 0 $cells] {
            if {$high eq {} || $value > [lindex $high 0]} {
                set high [list $value $coarse $fine]
            }
            if {$low eq {} || $value < [lindex $low 0]} {
                set low [list $value $coarse $fine]
            }
        }
    }
    if {$high eq {}} {
        error "range_ends: no bands"
    }
    return [list [lrange $high 1 2] [lrange $low 1 2]]
}

# Coarse codes whose band reaches into low..high
proc osc::serving {bands low high} {
    set result {}
    foreach band $bands {
        lassign $band coarse top bottom
        if {max($top, $bottom) >= $low && min($top, $bottom) <= $high} {
            lappend result $coarse
        }
    }
    return $result
}

# Codes in use at each end of low..high: of the coarse codes whose band holds the end, the
# lowest and the highest, each at its fine code nearest the end inside the range. Returns
# {{coarse fine} ...} for the high end, then the low end, each code once.
proc osc::end_codes {model low high} {
    set cells [dict get $model cells]
    set result {}
    foreach end [list $high $low] {
        set codes {}
        foreach band [bands $model] {
            lassign $band coarse top bottom
            if {$bottom <= $end && $end <= $top} {
                lappend codes $coarse
            }
        }
        if {[llength $codes] == 0} {
            error "end_codes: no band holds [expr {$end / 1e9}] GHz"
        }
        foreach coarse [lsort -unique -integer [list [lindex $codes 0] [lindex $codes end]]] {
            if {$end == $high} {
                set fine 0
                while {$fine < $cells && [predict $model $coarse $fine] > $high} {
                    incr fine
                }
            } else {
                set fine $cells
                while {$fine > 0 && [predict $model $coarse $fine] < $low} {
                    incr fine -1
                }
            }
            if {[list $coarse $fine] ni $result} {
                lappend result [list $coarse $fine]
            }
        }
    }
    return $result
}

# Fine steps between codes n and n+1 whose frequencies both lie in low..high, as
# {smallest largest}. A step that does not lower the frequency fails, since the bank must be
# monotonic.
proc osc::step_range {model low high} {
    set cells [dict get $model cells]
    set smallest {}
    set largest {}
    foreach coarse [serving [bands $model] $low $high] {
        set previous [predict $model $coarse 0]
        for {set fine 1} {$fine <= $cells} {incr fine} {
            set frequency [predict $model $coarse $fine]
            set step [expr {$previous - $frequency}]
            if {$step <= 0} {
                error "step_range: the fine bank is not monotonic at coarse $coarse fine $fine"
            }
            if {$previous <= $high && $frequency >= $low} {
                if {$smallest eq {} || $step < $smallest} {
                    set smallest $step
                }
                if {$largest eq {} || $step > $largest} {
                    set largest $step
                }
            }
            set previous $frequency
        }
    }
    if {$smallest eq {}} {
        error "step_range: no fine step lies in [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }
    return [list $smallest $largest]
}

# Widest spacing of adjacent coarse codes at the given fine code, over the codes that serve
# low..high
proc osc::band_spacing {model low high fine} {
    set codes [serving [bands $model] $low $high]
    set widest {}
    foreach coarse $codes {
        if {[incr coarse] ni $codes} {
            continue
        }
        set spacing [expr {abs([predict $model [expr {$coarse - 1}] $fine] - [predict $model $coarse $fine])}]
        if {$widest eq {} || $spacing > $widest} {
            set widest $spacing
        }
    }
    if {$widest eq {}} {
        error "band_spacing: fewer than two adjacent codes serve the range"
    }
    return $widest
}

# Fine reach each side of mid-scale less the re-centring residual (half a band plus two
# steps) and the drift, as a share of the reach
proc osc::reach_margin {step halfSteps band drift} {
    foreach name {step halfSteps band drift} {
        measure::check_number reach_margin $name [set $name]
    }
    if {$step <= 0 || $halfSteps <= 0} {
        error "reach_margin: step and reach must be positive"
    }
    set reach [expr {$halfSteps * $step}]
    set residual [expr {abs($band) / 2.0 + 2.0 * $step}]
    set margin [expr {$reach - $residual - abs($drift)}]
    return [dict create reach $reach residual $residual margin $margin \
        margin_pct [expr {100.0 * $margin / $reach}]]
}

# Frequency span of runs at one code, the full travel whichever way it goes
proc osc::drift {frequencies} {
    measure::check_values drift frequencies $frequencies [llength $frequencies]
    if {[llength $frequencies] < 2} {
        error "drift: at least two frequencies needed"
    }
    return [expr {[::tcl::mathfunc::max {*}$frequencies] - [::tcl::mathfunc::min {*}$frequencies]}]
}

# Codes for the check of the sum, drawn by a fixed seed
proc osc::draw_codes {seed count cells} {
    variable bits
    if {![string is integer -strict $seed] || ![string is integer -strict $count] || $count < 1} {
        error "draw_codes: seed and count must be integers"
    }
    expr {srand($seed)}
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set coarse [expr {int(rand() * (1 << $bits))}]
        set fine [expr {int(rand() * ($cells + 1))}]
        lappend result [list $coarse $fine]
    }
    return $result
}

# Largest relative error of measured against predicted frequencies, in percent.
# runs: list of {coarse fine frequency_hz}.
proc osc::confirm {model runs} {
    if {[llength $runs] == 0} {
        error "confirm: no runs"
    }
    set worst 0.0
    foreach run $runs {
        if {[catch {llength $run} length] || $length != 3} {
            error "confirm: run \"$run\" is not {coarse fine frequency}"
        }
        lassign $run coarse fine frequency
        measure::check_number confirm frequency $frequency
        set predicted [predict $model $coarse $fine]
        set worst [expr {max($worst, 100.0 * abs($frequency - $predicted) / $predicted)}]
    }
    return $worst
}

# Worst of a figure over runs, with the run that gave it. pairs: list of {label value}.
proc osc::worst_case {pairs {sense max}} {
    if {$sense ni {max min}} {
        error "worst_case: sense must be max or min, got \"$sense\""
    }
    if {[llength $pairs] == 0} {
        error "worst_case: no values"
    }
    set values {}
    foreach pair $pairs {
        if {[catch {llength $pair} length] || $length != 2} {
            error "worst_case: entry \"$pair\" is not {label value}"
        }
        lappend values [lindex $pair 1]
    }
    set worst [measure::worst_of {*}[expr {$sense eq "min" ? "-min" : ""}] $values]
    foreach pair $pairs {
        if {[lindex $pair 1] == $worst} {
            return [list [lindex $pair 0] $worst]
        }
    }
}
