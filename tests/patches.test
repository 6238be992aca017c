# The planted test bugs must still apply to the tree they are meant for

package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

# Each patch is tried on the working tree with --dry-run, so nothing is changed.
set patches [lsort [concat [glob -nocomplain -directory [file join $root tests cases] *.patch] \
    [glob -nocomplain -directory [file join $root tests faults] *.patch]]]

test patches-found {the planted patches are there} -body {
    expr {[llength $patches] > 0}
} -result 1

foreach patch $patches {
    set name [file tail $patch]

    test patch-applies-$name "$name applies to the tree" -body {
        exec patch --dry-run --batch --force -s -p1 -d $root -i $patch
    } -result {}

    test patch-says-$name "$name begins by saying it is a deliberate test bug" -body {
        set handle [open $patch]
        set first [gets $handle]
        close $handle
        string match "Deliberate test bug*" $first
    } -result 1
}

cleanupTests
