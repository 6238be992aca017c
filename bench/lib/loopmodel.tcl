# Reference timing, phase transfer and lock time of the behavioural loop

package require Tcl 8.6
package require measure
package provide loopmodel 1.0

namespace eval loopmodel {
    namespace export gaussian edges pwl deviations tones transfer bandwidth peaking \
        lock_time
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

# Transfer from input to output deviations, both given as {slot deviation} on the same grid of
# period. Only slots present in both count. Returns {frequency gain_db phase_deg} a frequency.
proc loopmodel::transfer {input output period frequencies} {
    variable pi
    measure::check_number transfer period $period
    set series [dict create input {} output {}]
    foreach name {input output} {
        foreach pair [set $name] {
            if {[catch {llength $pair} length] || $length != 2} {
                error "transfer: $name entry \"$pair\" is not {slot deviation}"
            }
            lassign $pair slot deviation
            if {![string is integer -strict $slot]} {
                error "transfer: $name slot \"$slot\" is not an integer"
            }
            measure::check_number transfer "$name deviation" $deviation
            dict set series $name $slot $deviation
        }
    }
    set input [dict get $series input]
    set output [dict get $series output]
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
    set sum 0.0
    set squares 0.0
    foreach value $inputValues {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set count [llength $inputValues]
    set floor [expr {1e-6 * max(0.0, $squares / $count - ($sum / $count) ** 2)}]

    set result {}
    foreach frequency $frequencies a $in b $out {
        lassign $a ar ai
        lassign $b br bi
        set power [expr {$ar * $ar + $ai * $ai}]
        if {$power <= $floor} {
            error "transfer: the input holds nothing at [format %.4g $frequency] Hz"
        }
        set real [expr {($br * $ar + $bi * $ai) / $power}]
        set imaginary [expr {($bi * $ar - $br * $ai) / $power}]
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0} {
            error "transfer: the output holds nothing at [format %.4g $frequency] Hz"
        }
        lappend result [list $frequency [expr {20 * log10($magnitude)}] \
            [expr {atan2($imaginary, $real) * 180 / $pi}]]
    }
    return $result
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
