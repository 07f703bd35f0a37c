#!/usr/bin/env tclsh
# ==============================================================================
# coldstart.test -- known-answer tests of the model's deck helpers
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
foreach library {spice measure mdll paths jitter coldstart} {
    source [file join $here .. benches lib $library.tcl]
}
set ::env(SIGNOFF_VDD) 1.8

# ------------------------------------------------------------------ helpers
proc ring {} {
    return [dict create \
        codes    {8 {15 661} 16 {28 534}} \
        ends     {15 {360e6 420e6} 28 {720e6 860e6}} \
        centres  {0 250e6 31 1e9 15 390e6 28 790e6 8 310e6}]
}

proc parameter {text name} {
    if {![regexp "(?:^| )$name=(\\S+)" $text -> value]} { error "no $name in $text" }
    return $value
}

# Delay of the digital DTC from its buffers alone, gates excluded.
proc chain_delay {code} {
    set text [coldstart::dtc in out [lmap bit {0 1 2 3 4 5 6} {string cat c $bit}] {150e-12 3e-12}]
    set total 0.0
    foreach line [split $text \n] {
        if {[regexp {^\.model dtc_step(\d) d_buffer rise_delay=(\S+)} $line -> bit delay]
            && ($code >> $bit) & 1} {
            set total [expr {$total + $delay}]
        }
        if {[regexp {^\.model dtc_base d_buffer rise_delay=(\S+)} $line -> delay]} {
            set total [expr {$total + $delay}]
        }
    }
    return [format %.1f [expr {$total * 1e12}]]
}

# ------------------------------------------------------------------ band law
test table-padded {five measured bands fill the seven points, the top one repeated} -body {
    set text [coldstart::parameters [ring] 1.3]
    list [parameter $text band_a] [parameter $text band_d] [parameter $text band_e] [parameter $text band_g]
} -result {0 28 31 31}

test table-periods {each point holds the period at fine code 512} -body {
    format %.4e [parameter [coldstart::parameters [ring] 1.3] period_b]
} -result 3.2258e-09

test span-from-ends {the span puts the band's ends at codes 0 and 1023} -body {
    set text [coldstart::parameters [ring] 1.3]
    set span [parameter $text span_low]
    format %.4f [expr {(1 + $span * 511 / 1024.0) / (1 - $span / 2.0)}]
} -result [format %.4f [expr {420.0 / 360.0}]]

test span-bands {the span runs between the two ratios' bands} -body {
    set text [coldstart::parameters [ring] 1.3]
    list [parameter $text span_band_low] [parameter $text span_band_high]
} -result {15 28}

# ------------------------------------------------------------------ bus
test bus-write {the ratio's bits are driven only while the write lasts} -body {
    set lines [coldstart::bus 8]
    set changes {}
    foreach {time level} [dict get $lines pwdata3] { lappend changes [format %.1f [expr {$time * 1e9}]] $level }
    list $changes [dict get $lines pwdata4] [dict get $lines pwdata0]
} -result {{300.1 1 310.1 0} {} {}}

test bus-read {the status address is held from the read on} -body {
    set lines [coldstart::bus 16]
    list [format %.1f [expr {[lindex [dict get $lines paddr4] 0] * 1e9}]] [dict get $lines paddr0] \
        [lindex [dict get $lines psel] end]
} -result {320.1 {} 1}

# ------------------------------------------------------------------ DTC
test dtc-zero {code 0 is the base delay less the chain's gates} -body {
    chain_delay 0
} -result 129.0

test dtc-step {every code adds its LSBs} -body {
    list [chain_delay 1] [chain_delay 64] [chain_delay 127]
} -result {132.0 321.0 510.0}

# ------------------------------------------------------------------ codes at the end
# A log with two measurements and an eprint table of the codes.
proc table {{rows {}}} {
    set nodes [coldstart::event_nodes]
    set text "tran_steps = 1.2345000000e+05\n\n**** Results Data ****\n\nTime or Step\n[join $nodes \n]\n\n\n"
    if {$rows eq {}} {
        set rows {
            {0.0     {}}
            {2.0e-6  {fine_d9 1 band_d4 1 band_d3 1 code6 1}}
            {5.0e-6  {fine_d0 1 code1 1 code6 0}}
            {5.0e-6  {code6 1}}
            {7.25e-6 {band_d1 1 band_d3 0}}
        }
    }
    set levels [dict create]
    foreach node $nodes { dict set levels $node 0 }
    foreach row $rows {
        lassign $row time changes
        dict for {node level} $changes { dict set levels $node $level }
        append text [format "%.10e" $time]
        foreach node $nodes { append text "    [dict get $levels $node]s" }
        append text \n
    }
    return "$text\n\n**** Messages ****\n\nlock_at             =  2.500000e-06\n"
}

test codes-end {the codes at the end of the run are read from their bits} -body {
    set values [coldstart::results [table]]
    list [dict get $values trim_end] [dict get $values fine_end] [dict get $values band_end]
} -result {66 513 18}

test codes-measurements {the log's measurements come through} -body {
    set values [coldstart::results [table]]
    list [dict get $values tran_steps] [dict get $values lock_at]
} -result {1.2345000000e+05 2.500000e-06}

test codes-unknown {a code with an unknown bit at the end is left out} -body {
    regsub {(\n7\.25[^\n]*\s)\S+\n} [table] "\\1Us\n" text
    set values [coldstart::results $text]
    list [dict exists $values band_end] [dict get $values trim_end]
} -result {0 66}

test codes-garbled {a short row fails the run} -body {
    regsub {(\n7\.25[^\n]*)\s+\S+\n} [table] "\\1\n" text
    coldstart::results $text
} -returnCodes error -match glob -result {garbled event row*}

test codes-absent {a log without the table fails} -body {
    coldstart::results "tran_steps = 5\n"
} -returnCodes error -result {the run printed no event table}

# ------------------------------------------------------------------ summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
