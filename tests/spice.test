#!/usr/bin/env tclsh
# ==============================================================================
# spice.test -- ngspice start-up settings of the bench library
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib spice.tcl]

set scratch_root [file join [tcltest::temporaryDirectory] spice_test[pid]]

proc scratch {} {
    set folder [file join $::scratch_root [clock microseconds]]
    file mkdir $folder
    return $folder
}

proc put {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------ .spiceinit
test spiceinit-written {a new folder gets the settings} -body {
    set folder [scratch]
    spice::spiceinit $folder
    set channel [open [file join $folder .spiceinit]]
    set text [read $channel]
    close $channel
    list [string match "*ngbehavior=hsa*" $text] [string match "*num_threads=1*" $text] \
        [llength [glob -nocomplain -directory $folder .spiceinit.*]]
} -result {1 1 0}

test spiceinit-kept {an equal file is left in place, not rewritten} -body {
    set folder [scratch]
    spice::spiceinit $folder
    set before [file stat [file join $folder .spiceinit] first]
    spice::spiceinit $folder
    file stat [file join $folder .spiceinit] second
    expr {$first(ino) == $second(ino) && $first(mtime) == $second(mtime)}
} -result 1

test spiceinit-replaced {a truncated file is replaced whole} -body {
    set folder [scratch]
    put [file join $folder .spiceinit] "set num_th"
    spice::spiceinit $folder
    set channel [open [file join $folder .spiceinit]]
    set text [read $channel]
    close $channel
    string match "*set numdgt=10*" $text
} -result 1

# ------------------------------------------------------------------ runs without it
test finish-unset {a run that came up without the settings fails} -body {
    set folder [scratch]
    put [file join $folder deck.rc] "0\n"
    put [file join $folder deck.log] "\nNote: No compatibility mode selected!\n\nCircuit: * deck\n"
    spice::finish $folder deck
} -returnCodes error -match glob -result {*without the folder's .spiceinit*}

test finish-set {a run with the settings passes} -body {
    set folder [scratch]
    put [file join $folder deck.rc] "0\n"
    put [file join $folder deck.log] "\nNote: Compatibility modes selected: hs a\n\nCircuit: * deck\n"
    string length [spice::finish $folder deck]
} -result 59

# ------------------------------------------------------------------ summary

file delete -force $scratch_root
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
