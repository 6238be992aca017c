# Reference timing, phase transfer and lock time of the behavioural loop

package require Tcl 8.6
package require measure
package provide loopmodel 1.0

namespace eval loopmodel {
    namespace export gaussian edges pwl deviations tones transfer cross averaged bandwidth \
        peaking errors rms line largest_line linear linear_figures lock_time
    variable pi [expr {acos(-1)}]
}

proc loopmodel::check_count {caller name value {minimum 1}} {
    if {![string is integer -strict $value] || $value < $minimum} {
        error "$caller: $name must be an integer of at least $minimum, got \"$value\""
    }
}

# Reference timing

# Normal deviates from Tcl's own generator, seeded, by the Box-Muller transform. The sequence
# for a seed is the same on every platform.
proc loopmodel::gaussian {seed count sigma} {
    variable pi
    check_count gaussian seed $seed 0
    check_count gaussian count $count 0
    measure::check_number gaussian sigma $sigma
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2 * $pi * rand()}]
        lappend values [expr {$sigma * $radius * cos($angle)}] [expr {$sigma * $radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# Rising edges on a grid of period from first, each moved by the tones {frequency amplitude}
# (sine phase modulation that starts at first) and by its own entry of noise.
proc loopmodel::edges {first period count tones noise} {
    variable pi
    measure::check_number edges first $first
    measure::check_number edges period $period
    if {$period <= 0} {
        error "edges: period must be positive, got $period"
    }
    check_count edges count $count 0
    measure::check_values edges noise $noise $count
    foreach tone $tones {
        if {[llength $tone] != 2} {
            error "edges: tone \"$tone\" is not {frequency amplitude}"
        }
        measure::check_number edges "tone frequency" [lindex $tone 0]
        measure::check_number edges "tone amplitude" [lindex $tone 1]
    }
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set time [expr {$index * $period}]
        set shift [lindex $noise $index]
        foreach tone $tones {
            lassign $tone frequency amplitude
            set shift [expr {$shift + $amplitude * sin(2 * $pi * $frequency * $time)}]
        }
        lappend result [expr {$first + $time + $shift}]
    }
    return $result
}

# PWL points of a clock from 0 to high with a rising edge at each time in edges, edges of ramp
# (0 to 100 %) and a high time of width. Each edge carries a point at mid-rail, where the
# simulator then lands exactly.
proc loopmodel::pwl {edges high ramp width} {
    measure::check_series pwl edges $edges 1
    foreach name {high ramp width} {
        measure::check_number pwl $name [set $name]
    }
    if {$ramp <= 0 || $width <= $ramp} {
        error "pwl: the ramp must be positive and shorter than the high time"
    }
    set points [list 0 0]
    set previous -inf
    foreach edge $edges {
        if {$edge - $ramp / 2 <= max($previous, 0)} {
            error "pwl: the edge at [format %.6e $edge] s overlaps the pulse before it or time zero"
        }
        set fall [expr {$edge + $width}]
        foreach {time level} [list [expr {$edge - $ramp / 2}] 0 $edge [expr {$high / 2.0}] \
                                  [expr {$edge + $ramp / 2}] $high [expr {$fall - $ramp / 2}] $high \
                                  $fall [expr {$high / 2.0}] [expr {$fall + $ramp / 2}] 0] {
            lappend points [format %.9e $time] $level
        }
        set previous [expr {$fall + $ramp / 2}]
    }
    return $points
}

# Each edge less its place on the grid first + k period, for the k nearest to it
proc loopmodel::deviations {edges first period} {
    measure::check_series deviations edges $edges 1
    measure::check_number deviations first $first
    measure::check_number deviations period $period
    if {$period <= 0} {
        error "deviations: period must be positive, got $period"
    }
    set result {}
    foreach edge $edges {
        set slot [expr {round(($edge - $first) / $period)}]
        lappend result [list $slot [expr {$edge - $first - $slot * $period}]]
    }
    return $result
}

# Deviations given as {slot deviation}, checked, as a dict by slot. caller and name label the
# messages.
proc loopmodel::slots {caller name pairs} {
    set series [dict create]
    foreach pair $pairs {
        if {[catch {llength $pair} length] || $length != 2} {
            error "$caller: $name entry \"$pair\" is not {slot deviation}"
        }
        lassign $pair slot deviation
        if {![string is integer -strict $slot]} {
            error "$caller: $name slot \"$slot\" is not an integer"
        }
        measure::check_number $caller "$name deviation" $deviation
        dict set series $slot $deviation
    }
    return $series
}

# Error at the sampler in each slot present in both, output less input, both given as
# {slot deviation}
proc loopmodel::errors {input output} {
    set outputs [slots errors output $output]
    set result {}
    dict for {slot deviation} [slots errors input $input] {
        if {[dict exists $outputs $slot]} {
            lappend result [expr {[dict get $outputs $slot] - $deviation}]
        }
    }
    if {[llength $result] < 2} {
        error "errors: fewer than two slots in both input and output"
    }
    return $result
}

# Root mean square about the mean
proc loopmodel::rms {values} {
    measure::check_values rms values $values [llength $values]
    if {[llength $values] < 2} {
        error "rms: fewer than two values"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double([llength $values])}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / [llength $values])}]
}

# Spectral lines

# Amplitude of a sine at frequency in values taken every period, with the mean taken out
proc loopmodel::line {values period frequency} {
    variable pi
    measure::check_number line period $period
    measure::check_number line frequency $frequency
    if {$period <= 0} {
        error "line: period must be positive, got $period"
    }
    measure::check_values line values $values [llength $values]
    set count [llength $values]
    if {$count < 4} {
        error "line: fewer than four values"
    }
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $values {
        set angle [expr {2 * $pi * $frequency * $index * $period}]
        set real [expr {$real + ($value - $mean) * cos($angle)}]
        set imaginary [expr {$imaginary - ($value - $mean) * sin($angle)}]
        incr index
    }

    # The line at half the sampling rate is a plain alternation, which a cosine carries whole.
    set scale [expr {abs($frequency * $period - 0.5) < 1e-9 ? 1.0 : 2.0}]
    return [expr {$scale * hypot($real, $imaginary) / $count}]
}

# Largest line from low to high on the grid of the series' own span, as {frequency amplitude}
proc loopmodel::largest_line {values period low high} {
    measure::check_number largest_line low $low
    measure::check_number largest_line high $high
    set span [expr {[llength $values] * $period}]
    set best {}
    for {set bin [expr {max(1, int(ceil($low * $span)))}]} {$bin <= $high * $span} {incr bin} {
        set frequency [expr {$bin / $span}]
        set amplitude [line $values $period $frequency]
        if {$best eq "" || $amplitude > [lindex $best 1]} {
            set best [list $frequency $amplitude]
        }
    }
    if {$best eq ""} {
        error "largest_line: no frequency of the span lies from [format %.4g $low] to [format %.4g $high] Hz"
    }
    return $best
}

# Phase transfer

# Least-squares fit of an offset, a slope and a cosine and sine at every frequency. Returns one
# phasor {real imaginary} a frequency, with the signal read as Re(phasor exp(j w t)).
proc loopmodel::tones {times values frequencies} {
    variable pi
    measure::check_series tones times $times 2
    measure::check_values tones values $values [llength $times]
    measure::check_series tones frequencies $frequencies 1
    set unknowns [expr {2 + 2 * [llength $frequencies]}]
    if {[llength $times] < 2 * $unknowns} {
        error "tones: [llength $times] samples for $unknowns unknowns"
    }

    # normal equations, about the centre of the span
    set centre [expr {([lindex $times 0] + [lindex $times end]) / 2.0}]
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set matrix [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set vector [lrepeat $unknowns 0.0]
    foreach time $times value $values {
        set t [expr {$time - $centre}]
        set row [list 1.0 [expr {$t / $span}]]
        foreach frequency $frequencies {
            set angle [expr {2 * $pi * $frequency * $time}]
            lappend row [expr {cos($angle)}] [expr {sin($angle)}]
        }
        for {set i 0} {$i < $unknowns} {incr i} {
            set ri [lindex $row $i]
            lset vector $i [expr {[lindex $vector $i] + $ri * $value}]
            for {set j $i} {$j < $unknowns} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $ri * [lindex $row $j]}]
            }
        }
    }
    for {set i 0} {$i < $unknowns} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset matrix $i $j [lindex $matrix $j $i]
        }
    }
    set solution [solve $matrix $vector]

    set result {}
    foreach {a b} [lrange $solution 2 end] {
        lappend result [list $a [expr {-$b}]]
    }
    return $result
}

# Gaussian elimination with partial pivoting
proc loopmodel::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12 * abs([lindex $matrix 0 0])} {
            error "tones: the frequencies cannot be told apart over this span"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            if {$factor == 0} {
                continue
            }
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $solution $j]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Cross terms of input and output deviations, both given as {slot deviation} on the same grid
# of period. Only slots present in both count. Returns {frequency cross_real cross_imaginary
# power} a frequency, with cross = output times the input's conjugate and power = |input|^2,
# so that terms of several runs add up before the ratio is taken.
proc loopmodel::cross {input output period frequencies} {
    measure::check_number cross period $period
    set input [slots transfer input $input]
    set output [slots transfer output $output]
    set times {}
    set inputValues {}
    set outputValues {}
    foreach slot [lsort -integer [dict keys $input]] {
        if {[dict exists $output $slot]} {
            lappend times [expr {$slot * $period}]
            lappend inputValues [dict get $input $slot]
            lappend outputValues [dict get $output $slot]
        }
    }
    set in [tones $times $inputValues $frequencies]
    set out [tones $times $outputValues $frequencies]

    # a tone under a thousandth of the input's rms is taken as absent
    set floor [expr {1e-6 * [rms $inputValues] ** 2}]

    set result {}
    foreach frequency $frequencies a $in b $out {
        lassign $a ar ai
        lassign $b br bi
        set power [expr {$ar * $ar + $ai * $ai}]
        if {$power <= $floor} {
            error "transfer: the input holds nothing at [format %.4g $frequency] Hz"
        }
        lappend result [list $frequency [expr {$br * $ar + $bi * $ai}] [expr {$bi * $ar - $br * $ai}] $power]
    }
    return $result
}

# Gain and phase from the cross terms of one or more runs, summed by frequency. Returns
# {frequency gain_db phase_deg} a frequency, in order of frequency.
proc loopmodel::averaged {rows} {
    variable pi
    set sums [dict create]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "averaged: row \"$row\" is not {frequency cross_real cross_imaginary power}"
        }
        foreach value $row {
            measure::check_number averaged "cross term" $value
        }
        lassign $row frequency real imaginary power
        set key [format %.9e $frequency]
        if {![dict exists $sums $key]} {
            dict set sums $key {0.0 0.0 0.0}
        }
        lassign [dict get $sums $key] sumReal sumImaginary sumPower
        dict set sums $key [list [expr {$sumReal + $real}] [expr {$sumImaginary + $imaginary}] \
            [expr {$sumPower + $power}]]
    }
    if {[dict size $sums] == 0} {
        error "averaged: no cross terms"
    }
    set result {}
    foreach key [lsort -real [dict keys $sums]] {
        lassign [dict get $sums $key] real imaginary power
        set magnitude [expr {hypot($real, $imaginary) / $power}]
        if {$magnitude == 0} {
            error "transfer: the output holds nothing at [format %.4g $key] Hz"
        }
        lappend result [list [expr {double($key)}] [expr {20 * log10($magnitude)}] \
            [expr {atan2($imaginary, $real) * 180 / $pi}]]
    }
    return $result
}

# Transfer from input to output deviations of one run. Returns {frequency gain_db phase_deg} a
# frequency.
proc loopmodel::transfer {input output period frequencies} {
    return [averaged [cross $input $output $period $frequencies]]
}

# The first frequency where the gain falls through -3 dB, interpolated in dB against log
# frequency between the tones on either side.
proc loopmodel::bandwidth {frequencies gains} {
    measure::check_series bandwidth frequencies $frequencies 2
    measure::check_values bandwidth gains $gains [llength $frequencies]
    if {[lindex $frequencies 0] <= 0} {
        error "bandwidth: frequencies must be positive"
    }
    if {[lindex $gains 0] < -3} {
        error "bandwidth: the gain is already [format %.2f [lindex $gains 0]] dB at the lowest tone"
    }
    for {set index 1} {$index < [llength $gains]} {incr index} {
        set g1 [lindex $gains $index]
        if {$g1 < -3} {
            set g0 [lindex $gains $index-1]
            set f0 [expr {log([lindex $frequencies $index-1])}]
            set f1 [expr {log([lindex $frequencies $index])}]
            return [expr {exp($f0 + (-3 - $g0) * ($f1 - $f0) / ($g1 - $g0))}]
        }
    }
    error "bandwidth: the gain stays above -3 dB up to the highest tone"
}

# Highest gain over the tones, and 0 dB when none lies above unity
proc loopmodel::peaking {gains} {
    measure::check_values peaking gains $gains [llength $gains]
    if {[llength $gains] == 0} {
        error "peaking: no gains"
    }
    return [expr {max(0.0, [::tcl::mathfunc::max {*}$gains])}]
}

# Linear loop

# Reference-to-output gain and reference-to-error gain in dB at each frequency of the loop
# linearised about its noise, as {frequency gain_db error_db}. The pump's mean current drives R
# with Cr across it into Kvp, and the integral path moves the oscillator by 2^-shift of a fine
# step per decision, two control cycles late, with the bang-bang gain sqrt(2/pi)/sigma for a
# Gaussian error of rms sigma at the sampler. Both paths carry the PFD's delay and half a
# reference period. The loop dict holds ipup ipdn r cr kvp kfine tpfd fref ratio shift.
proc loopmodel::linear {loop sigma frequencies} {
    variable pi
    foreach name {ipup ipdn r cr kvp kfine tpfd fref ratio shift} {
        if {![dict exists $loop $name]} {
            error "linear: the loop has no $name"
        }
        measure::check_number linear $name [dict get $loop $name]
        set $name [dict get $loop $name]
    }
    measure::check_number linear sigma $sigma
    if {$sigma <= 0 || $fref <= 0 || $ratio <= 0} {
        error "linear: sigma, fref and ratio must be positive"
    }
    measure::check_series linear frequencies $frequencies 1
    set current [expr {($ipup + $ipdn) / 2.0}]
    set integral [expr {2.0 ** -$shift * abs($kfine) * sqrt(2 / $pi) / $sigma / $ratio}]
    set late [expr {2 / ($fref / 4)}]
    set delay [expr {$tpfd + 0.5 / $fref}]
    set result {}
    foreach frequency $frequencies {
        set w [expr {2 * $pi * $frequency}]
        set denominator [expr {1 + ($w * $r * $cr) ** 2}]
        set zReal [expr {$r / $denominator}]
        set zImaginary [expr {-$w * $r * $r * $cr / $denominator}]

        # I Kvp Z / (j w N) and K / (j w)^2 exp(-j w late)
        set scale [expr {$current * $kvp / ($ratio * $w)}]
        set real [expr {$scale * $zImaginary - $integral / $w ** 2 * cos($w * $late)}]
        set imaginary [expr {-$scale * $zReal + $integral / $w ** 2 * sin($w * $late)}]
        set gReal [expr {$real * cos($w * $delay) + $imaginary * sin($w * $delay)}]
        set gImaginary [expr {$imaginary * cos($w * $delay) - $real * sin($w * $delay)}]
        set loopPower [expr {(1 + $gReal) ** 2 + $gImaginary ** 2}]
        lappend result [list $frequency \
            [expr {10 * log10(($gReal ** 2 + $gImaginary ** 2) / $loopPower)}] \
            [expr {-10 * log10($loopPower)}]]
    }
    return $result
}

# Bandwidth and peaking of the linear loop over 100 kHz to 1 GHz, 1000 points a decade. The
# bandwidth is interpolated as the bench's own; peaking is 0 dB when no gain lies above unity.
proc loopmodel::linear_figures {loop sigma} {
    set frequencies {}
    for {set index 0} {$index <= 4000} {incr index} {
        lappend frequencies [expr {10 ** (5 + $index / 1000.0)}]
    }
    set rows [linear $loop $sigma $frequencies]
    set gains [lmap row $rows {lindex $row 1}]
    return [dict create bandwidth [bandwidth $frequencies $gains] peaking [peaking $gains]]
}

# Lock

# Time from start to the first rise of the locked flag through level, which must then stay high
# to the end of the run.
proc loopmodel::lock_time {times flag level start} {
    measure::check_series lock_time times $times 2
    measure::check_values lock_time flag $flag [llength $times]
    measure::check_number lock_time level $level
    measure::check_number lock_time start $start
    set rise {}
    set previousTime {}
    set previousValue {}
    foreach time $times value $flag {
        if {$time >= $start} {
            if {$rise eq "" && $value >= $level && $previousValue ne "" && $previousValue < $level} {
                set rise [expr {$previousTime + ($level - $previousValue)
                    * ($time - $previousTime) / ($value - $previousValue)}]
            } elseif {$rise ne "" && $value < $level} {
                error "lock_time: locked falls again at [format %.4g $time] s after rising at [format %.4g $rise] s"
            }
        }
        set previousTime $time
        set previousValue $value
    }
    if {$rise eq ""} {
        error "lock_time: locked never rises after [format %.4g $start] s"
    }
    return [expr {$rise - $start}]
}
