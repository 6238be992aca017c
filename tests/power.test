# Tests of the power bench: its fit, its plan, its rest check and its decks' measures on
# known signals

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. bench power.tcl]
set cases [file join $here cases]

set base /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set base $::env(TMPDIR)
}
set scratch [file join $base "power_test.[pid].[clock clicks]"]
file mkdir $scratch
set power::vdd 1.2
set power::vcc 2.5

proc close_to {actual expected tolerance} {
    if {abs($actual - $expected) <= $tolerance} {
        return 1
    }
    return "$actual, expected $expected within $tolerance"
}

# A tank whose 1/f^2 is linear in both codes: 10 GHz at coarse 55 and fine 34, a coarse code
# worth 14.4 fine codes
proc model_frequency {coarse fine} {
    set y [expr {1e-20 * (1.0 + 0.0025 * (($coarse - 55) + ($fine - 34) / 14.4))}]
    return [expr {1.0 / sqrt($y)}]
}

# A run folder holding a test deck, the bench's measure file and the test's own include
proc deck_folder {name deck measure include text} {
    global scratch cases
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    file copy [file join $cases $deck] [file join $path deck.sp]
    file copy [file join $power::here power $measure] [file join $path measure.spice]
    spice::write_file [file join $path $include] "$text\n"
    return $path
}

# Coarse guess

test coarse-1 {the guess lands on the code that holds the target} -body {
    power::coarse_guess [model_frequency 32 40] [model_frequency 96 40] [model_frequency 55 40]
} -result 55

test coarse-2 {a target twice as far from code 32 gives twice the offset} -body {
    set upper [model_frequency 32 40]
    set lower [model_frequency 96 40]
    list [power::coarse_guess $upper $lower [model_frequency 42 40]] \
        [power::coarse_guess $upper $lower [model_frequency 52 40]]
} -result {42 52}

test coarse-3 {a target above code 0 clamps to 0, one below code 127 to 127} -body {
    set upper [model_frequency 32 40]
    set lower [model_frequency 96 40]
    list [power::coarse_guess $upper $lower 20e9] [power::coarse_guess $upper $lower 5e9]
} -result {0 127}

test coarse-4 {codes 32 and 96 swapped fail} -body {
    power::coarse_guess [model_frequency 96 40] [model_frequency 32 40] 10e9
} -returnCodes error -match glob -result {*not below code 32*}

test coarse-5 {a garbled or negative frequency fails} -body {
    list [catch {power::coarse_guess abc 9.3e9 10e9}] [catch {power::coarse_guess 10.4e9 -9.3e9 10e9}]
} -result {1 1}

# Fine preset

test fine-1 {a step of -1.25 MHz and 2.5 MHz above target at code 36 give 38} -body {
    close_to [power::fine_preset 10.0025e9 9.9925e9 10e9] 38.0 1e-9
} -result 1

test fine-2 {twice the distance gives twice the codes} -body {
    close_to [power::fine_preset 10.005e9 9.995e9 10e9] 40.0 1e-9
} -result 1

test fine-3 {a target below the code-36 frequency gives a code above 36, one above it a code below} -body {
    list [close_to [power::fine_preset 9.999e9 9.989e9 10e9] 35.2 1e-9] \
        [close_to [power::fine_preset 10.001e9 9.991e9 10e9] 36.8 1e-9]
} -result {1 1}

test fine-4 {a fine bank that raises the frequency fails} -body {
    power::fine_preset 9.9925e9 10.0025e9 10e9
} -returnCodes error -match glob -result {*does not lower the frequency*}

test fine-5 {a garbled frequency fails} -body {
    power::fine_preset 10e9 {} 10e9
} -returnCodes error -match glob -result {*not a number*}

# Fit, with the oscillator runs answered by the model

proc fit_with {frequency} {
    rename power::osc_run power::osc_run_saved
    proc power::osc_run {tag coarse fine} "[list apply [list {coarse fine} $frequency]] \$coarse \$fine"
    set failed [catch power::fit result]
    rename power::osc_run {}
    rename power::osc_run_saved power::osc_run
    if {$failed} {
        error $result
    }
    return $result
}

test fit-1 {the fit finds coarse 55 and the fine code of 10 GHz} -body {
    lassign [fit_with {model_frequency $coarse $fine}] coarse fine preset
    list $coarse $fine [close_to $preset 34.0 0.01]
} -result {55 34 1}

test fit-2 {a guess whose preset falls below the margin moves one band down} -body {
    # The coarse runs read 0.26 % high, so the guess lands two bands high, where the preset is 5.2.
    lassign [fit_with {expr {[model_frequency $coarse $fine] * ($fine == 40 ? 1.0026 : 1.0)}}] coarse fine
    list $coarse $fine
} -result {56 20}

test fit-3 {no band within three tries fails} -body {
    fit_with {expr {[model_frequency $coarse $fine] * ($fine == 40 ? 1.2 : 1.0)}}
} -returnCodes error -match glob -result {*no coarse band holds*}

# Plan of the locked pass

set facts {fb_low 0.3002e-9 fb_rise 0.9227e-9 ref_source 1.0025e-9 ref_rise 1.2653e-9}

test plan-1 {the reference edge leads clk_fb's edge a period after the free one by the path's delay} -body {
    set plan [power::plan $facts]
    list [close_to [dict get $plan delay] 0.2628e-9 1e-15] [close_to [dict get $plan tcompare] 4.1227e-9 1e-15] \
        [close_to [dict get $plan tsource] 3.8599e-9 1e-15] [close_to [dict get $plan tenable] 3.3227e-9 1e-15] \
        [close_to [dict get $plan tstart] 4.0227e-9 1e-15] \
        [close_to [dict get $plan tstop] [expr {4.1227e-9 + 3.2e-9 + 0.15e-9}] 2e-12]
} -result {1 1 1 1 1 1}

test plan-2 {twice the path's delay moves the reference edge twice as far ahead} -body {
    set plan [power::plan {fb_low 1.0e-9 fb_rise 2.6e-9 ref_source 2.67e-9 ref_rise 3.19e-9}]
    list [close_to [dict get $plan delay] 0.52e-9 1e-15] [close_to [dict get $plan tsource] 5.28e-9 1e-15] \
        [close_to [dict get $plan tenable] 5.0e-9 1e-15]
} -result {1 1 1}

test plan-3 {a clk_fb edge ahead of its low level fails} -body {
    power::plan {fb_low 1.0e-9 fb_rise 0.9e-9 ref_source 1.0e-9 ref_rise 1.25e-9}
} -returnCodes error -match glob -result {*does not follow its low level*}

test plan-4 {a reference edge ahead of its source, or more than half a period after it, fails} -body {
    list [catch {power::plan {fb_low 0.3e-9 fb_rise 0.9e-9 ref_source 1.2e-9 ref_rise 1.0e-9}} message] $message \
        [catch {power::plan {fb_low 0.3e-9 fb_rise 0.9e-9 ref_source 1.0e-9 ref_rise 2.7e-9}}]
} -result {1 {plan: the reference path's delay -2e-10 s is not within half a period} 1}

test plan-6 {a missing or garbled fact fails} -body {
    list [catch {power::plan {fb_low 0.3e-9 fb_rise 0.9e-9 ref_rise 1.2e-9}} missing] $missing \
        [catch {power::plan {fb_low 0.3e-9 fb_rise nan ref_source 1.0e-9 ref_rise 1.2e-9}}]
} -result {1 {plan: the free pass gave no ref_source} 1}

# Rest check

test rest-1 {a small mean and drift of either sign pass} -body {
    list [power::at_rest -0.2 0.08] [power::at_rest 14.9 -1.9] [power::at_rest -14.9 1.9]
} -result {1 1 1}

test rest-2 {a mean beyond 15 ps of either sign fails} -body {
    list [catch {power::at_rest 15.1 0}] [catch {power::at_rest -15.1 0}] [catch {power::at_rest -838 -546}]
} -result {1 1 1}

test rest-3 {a drift beyond 2 ps of either sign fails} -body {
    list [catch {power::at_rest 0 2.1} message] $message [catch {power::at_rest 0 -2.1}]
} -result {1 {power.tcl: the loop is not at rest: the PFD error drifts +2.10 ps over the window, beyond +-2 ps} 1}

test rest-4 {a garbled figure fails} -body {
    power::at_rest {} 0
} -returnCodes error -match glob -result {*not a number*}

# Window measures on known signals

proc window_run {name shifts} {
    set path [deck_folder $name power_window.sp window.spice shifts.spice $shifts]
    return [spice::ngspice $path [file join $path deck.sp]]
}

set plan {tstart 0.9e-9}

test window-1 {supplies over the window and the PFD error with the feedback late} -body {
    set results [power::results [window_run late ".param shift_start=5p shift_end=8p"] $plan]
    lmap {name expected tolerance} {
        icc_ma 30 1e-6 idd_ma 2 1e-6 vcc_mw 75 1e-6 vdd_mw 2.4 1e-6 total_mw 77.4 1e-6
        pfd_error_start_ps 5 0.01 pfd_error_end_ps 8 0.01 pfd_mean_ps 6.5 0.01 pfd_drift_ps 3 0.01
        fosc_ghz 10 1e-4 vctrl 0.61 1e-6 i_swing 0.4 1e-3 q_swing 0.3 1e-3
    } {
        close_to [dict get $results $name] $expected $tolerance
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test window-2 {the PFD error with the feedback early changes sign} -body {
    set results [power::results [window_run early ".param shift_start=-8p shift_end=-5p"] $plan]
    lmap name {pfd_error_start_ps pfd_error_end_ps pfd_mean_ps pfd_drift_ps} expected {-8 -5 -6.5 3} {
        close_to [dict get $results $name] $expected 0.01
    }
} -result {1 1 1 1}

test window-3 {a feedback edge missing from the run fails} -body {
    window_run missing ".param shift_start=5p shift_end=1n"
} -returnCodes error -match glob -result {*fb_end*}

test window-4 {a window that does not match the run's interval fails} -body {
    power::results [window_run shifted ".param shift_start=5p shift_end=8p"] {tstart 0.8e-9}
} -returnCodes error -match glob -result {*interval's start*}

test window-5 {an average cut short at the end of the data fails} -body {
    power::window_average "icc = -3.0e-02 from= 9.0e-10 to= 3.5e-09\n" icc 0.9e-9 4.1e-9
} -returnCodes error -match glob -result {*interval's end*}

test window-6 {a garbled or failed figure in the log fails} -body {
    set log [spice::read_file [file join $cases power_window_garbled.log]]
    list [catch {power::results $log $plan} message] $message
} -result {1 {measure total_mw failed or is missing}}

test window-7 {supplies that deliver no power fail} -body {
    set log [spice::read_file [file join $cases power_window_garbled.log]]
    regsub -line {^total_mw.*$} $log "total_mw = 7.74e+01" log
    regsub -line {^icc .*$} $log "icc = 3.0e-02 from= 9.0e-10 to= 4.101e-09" log
    power::results $log $plan
} -returnCodes error -match glob -result {*do not deliver power*}

# Free pass on known signals

proc free_run {name clk_fb} {
    set path [deck_folder $name power_free.sp free.spice clk_fb.spice "vfb clk_fb 0 pwl($clk_fb)"]
    set log [spice::ngspice $path [file join $path deck.sp]]
    set facts {}
    foreach name {fb_low fb_first fb_rise ref_source ref_rise} {
        dict set facts $name [spice::meas $log $name]
    }
    return $facts
}

test free-1 {clk_fb high at the search time: its fall, the rise after its next one and the line's 0.25 ns} -body {
    set facts [free_run high "0 1.2 0.99n 1.2 1.01n 0 2.59n 0 2.61n 1.2 4.19n 1.2 4.21n 0 5.79n 0 5.81n 1.2 7.39n 1.2 7.41n 0"]
    list [expr {[dict get $facts fb_low] > 1.0e-9 && [dict get $facts fb_low] < 1.01e-9}] \
        [close_to [dict get $facts fb_first] 2.6e-9 0.1e-12] \
        [close_to [dict get $facts fb_rise] 5.8e-9 0.1e-12] \
        [close_to [expr {[dict get $facts ref_rise] - [dict get $facts ref_source]}] 0.25e-9 0.1e-12] \
        [expr {[dict get $facts ref_source] > 5.8e-9 && [dict get $facts ref_source] < 5.9e-9}]
} -result {1 1 1 1 1}

test free-2 {clk_fb low at the search time and rising 0.9 ns later: the edge a period after it} -body {
    set facts [free_run low "0 0 1.19n 0 1.21n 1.2 2.79n 1.2 2.81n 0 4.39n 0 4.41n 1.2 5.99n 1.2 6.01n 0"]
    list [close_to [dict get $facts fb_low] 0.3e-9 2.1e-12] [close_to [dict get $facts fb_first] 1.2e-9 0.1e-12] \
        [close_to [dict get $facts fb_rise] 4.4e-9 0.1e-12]
} -result {1 1 1}

test free-3 {clk_fb low at the search time and rising 0.2 ns later: the edge a period after it} -body {
    set facts [free_run soon "0 0 0.49n 0 0.51n 1.2 2.09n 1.2 2.11n 0 3.69n 0 3.71n 1.2 5.29n 1.2 5.31n 0"]
    list [close_to [dict get $facts fb_low] 0.3e-9 2.1e-12] [close_to [dict get $facts fb_rise] 3.7e-9 0.1e-12] \
        [close_to [expr {[dict get $facts ref_rise] - [dict get $facts ref_source]}] 0.25e-9 0.1e-12]
} -result {1 1 1}

test free-4 {clk_fb that never goes low fails} -body {
    free_run stuck_high "0 1.2 1n 1.2"
} -returnCodes error -match glob -result {*ngspice failed*}

test free-5 {clk_fb that never rises again fails} -body {
    free_run stuck_low "0 1.2 0.99n 1.2 1.01n 0"
} -returnCodes error -match glob -result {*ngspice failed*}

test free-6 {a short first count as the dividers start: the base is the edge after it} -body {
    set facts [free_run short "0 0 0.37n 0 0.39n 1.2 1.69n 1.2 1.71n 0 3.02n 0 3.04n 1.2 4.62n 1.2 4.64n 0"]
    list [close_to [dict get $facts fb_first] 0.38e-9 0.1e-12] [close_to [dict get $facts fb_rise] 3.03e-9 0.1e-12]
} -result {1 1}

test free-7 {clk_fb that rises once and stays high or low fails} -body {
    list [catch {free_run once_low "0 0 0.49n 0 0.51n 1.2 2.09n 1.2 2.11n 0"}] \
        [catch {free_run once_high "0 0 0.49n 0 0.51n 1.2"}]
} -result {1 1}

file delete -force $scratch
cleanupTests
