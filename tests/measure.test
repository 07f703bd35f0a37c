#!/usr/bin/env tclsh
# ==============================================================================
# measure.test -- known-answer tests of the bench measurements
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib measure.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# ------------------------------------------------------------------ helpers

proc case {name} {
    return [measure::wave [file join $::cases $name.dat]]
}

proc edges {name vector dir} {
    set wave [case $name]
    return [measure::crossings [dict get $wave time] [dict get $wave $vector] 0.9 $dir]
}

proc ps {seconds} { return [format %.2f [expr {round($seconds * 1e14) / 100.0}]] }
proc ns {seconds} { return [format %.3f [expr {$seconds * 1e9}]] }
proc db {value}   { return [format %.3f $value] }

proc range {count {step 1e-9}} {
    set times {}
    for {set i 0} {$i < $count} {incr i} { lappend times [expr {$i * $step}] }
    return $times
}

# Each chain reads a case as a bench does, with the window check ahead of the
# figure.
proc chain {kind name} {
    set wave [case $name]
    set times [dict get $wave time]
    switch -- $kind {
        offset {
            measure::covers $times 1e-9 83e-9
            set rises [measure::crossings $times [dict get $wave v(ck)] 0.9 rise]
            return [measure::offset $rises {16 32 48 64} 8]
        }
        spur {
            measure::covers $times 1e-9 83e-9
            return [measure::spur [measure::crossings $times [dict get $wave v(clkout)] 0.9 rise] 16]
        }
        pulses {
            measure::covers $times 0 5.45e-9
            set rises [measure::crossings $times [dict get $wave v(ck)] 0.9 rise]
            set falls [measure::crossings $times [dict get $wave v(ck)] 0.9 fall]
            return [measure::min_pulse_pct $rises $falls 1.25e-9]
        }
        counts {
            measure::covers $times 1e-9 82e-9
            set marks [measure::crossings $times [dict get $wave v(ref)] 0.9 rise]
            return [measure::count_between $marks [measure::crossings $times [dict get $wave v(ck)] 0.9 rise]]
        }
        power {
            return [measure::mean_power $times [dict get $wave i(vdd)] 1.8 2.4e-9 12.4e-9]
        }
        settle {
            measure::covers $times 0 28e-9
            set rises [measure::crossings $times [dict get $wave v(ck)] 0.9 rise]
            return [measure::settle $rises 13.5e-9]
        }
    }
}

# ------------------------------------------------------------------ wave

test wave-1.1 {vectors and rows of a two-vector case} -body {
    set wave [case counts]
    list [dict keys $wave] [llength [dict get $wave time]] [llength [dict get $wave v(ck)]]
} -result {{time v(ref) v(ck)} 433 433}

test wave-1.2 {missing file} -body {
    measure::wave [file join $cases absent.dat]
} -returnCodes error -match glob -result {cannot read waveform*}

test wave-1.3 {empty file} -body {
    case empty
} -returnCodes error -match glob -result {*is empty}

test wave-1.4 {time running backwards} -body {
    case backwards
} -returnCodes error -match glob -result {*not strictly increasing*}

test wave-1.5 {file cut inside a row} -body {
    case offset_late_truncated
} -returnCodes error -match glob -result {*truncated in its last row}

test wave-1.6 {corrupted field} -body {
    case offset_late_garbled
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------ covers

test covers-2.1 {window inside the waveform} -body {
    measure::covers [dict get [case power] time] 2.4e-9 12.4e-9
} -result {}

test covers-2.2 {waveform ends before the window} -body {
    measure::covers [dict get [case offset_late_short] time] 1e-9 83e-9
} -returnCodes error -match glob -result {*short of the window*}

test covers-2.3 {window starts before the waveform} -body {
    measure::covers [range 10] -1e-9 5e-9
} -returnCodes error -match glob -result {*short of the window*}

test covers-2.4 {empty window} -body {
    measure::covers [range 10] 5e-9 5e-9
} -returnCodes error -match glob -result {*is empty}

# ------------------------------------------------------------------ crossings

test crossings-3.1 {rising edges of a known clock} -body {
    lmap time [edges pulses_first v(ck) rise] {ns $time}
} -result {0.050 1.000 2.250 3.500 4.750}

test crossings-3.2 {falling edges of the same clock} -body {
    lmap time [edges pulses_first v(ck) fall] {ns $time}
} -result {0.350 1.625 2.700 4.125 5.375}

# A 1 ns ramp up and down with 50 mV of ripple every 30 ps wanders across
# mid-rail several times on each edge.
test crossings-3.3 {hysteresis gives one crossing an edge} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set time [expr {$i * 2e-12}]
        set ramp [expr {$time < 1e-9 ? 1.8 * $time / 1e-9 : 1.8 * (2e-9 - $time) / 1e-9}]
        lappend times $time
        lappend values [expr {$ramp + 0.05 * sin(2 * $pi * $time / 30e-12)}]
    }
    set rises [measure::crossings $times $values 0.9 rise]
    set falls [measure::crossings $times $values 0.9 fall]
    set bare  [measure::crossings $times $values 0.9 rise 0]
    list [llength $rises] [llength $falls] [expr {[llength $bare] > 1}] \
        [expr {abs([lindex $rises 0] - 0.5e-9) < 30e-12}] \
        [expr {abs([lindex $falls 0] - 1.5e-9) < 30e-12}]
} -result {1 1 1 1 1}

test crossings-3.4 {times and values of unequal length} -body {
    measure::crossings [range 4] {0 1 0} 0.5 rise
} -returnCodes error -match glob -result {4 times against 3 values}

test crossings-3.5 {unknown direction} -body {
    measure::crossings [range 3] {0 1 0} 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test crossings-3.6 {value that is not a number} -body {
    measure::crossings [range 3] {0 nan 0} 0.5 rise
} -returnCodes error -match glob -result {*not a finite number*}

test crossings-3.7 {negative hysteresis} -body {
    measure::crossings [range 3] {0 1 0} 0.5 rise -0.1
} -returnCodes error -match glob -result {hysteresis must not be negative*}

test crossings-3.8 {single sample} -body {
    measure::crossings 0 1 0.5 rise
} -returnCodes error -match glob -result {*needs at least 2}

# ------------------------------------------------------------------ offset

test offset-4.1 {injected edge 20 ps late} -body {
    ps [chain offset offset_late]
} -result 20.00

test offset-4.2 {injected edge 20 ps early} -body {
    ps [measure::offset [edges offset_early v(ck) rise] {16 32 48 64} 8]
} -result -20.00

test offset-4.3 {injected edge 35 ps late at ratio 8} -body {
    ps [measure::offset [edges offset_n8 v(ck) rise] {8 16 24} 7]
} -result 35.00

# Fall k of these cases precedes rise k, so measuring falls reads nothing.
test offset-4.4 {falling edges carry no offset} -body {
    ps [measure::offset [edges offset_late v(ck) fall] {16 32 48 64} 8]
} -result 0.00

test offset-4.5 {mean over unequal injections} -body {
    set edges [range 30]
    lset edges 10 [expr {[lindex $edges 10] + 10e-12}]
    lset edges 20 [expr {[lindex $edges 20] + 30e-12}]
    ps [measure::offset $edges {10 20} 8]
} -result 20.00

test offset-4.6 {short waveform without a window check} -body {
    measure::offset [edges offset_late_short v(ck) rise] {16 32 48 64} 8
} -returnCodes error -match glob -result {*past the last*}

test offset-4.7 {too few edges before an injection} -body {
    measure::offset [range 30] {4} 8
} -returnCodes error -match glob -result {*fewer than 8 edges before it}

test offset-4.8 {no injected edge} -body {
    measure::offset [range 30] {} 8
} -returnCodes error -match glob -result {no injected edge given}

test offset-4.9 {fit of one edge} -body {
    measure::offset [range 30] {10} 1
} -returnCodes error -match glob -result {fit must be an integer of at least 2*}

test offset-4.10 {corrupted edge time} -body {
    measure::offset [lreplace [range 30] 5 5 1.0O-9] {10} 8
} -returnCodes error -match glob -result {*not a finite number*}

test offset-4.11 {edges out of order} -body {
    measure::offset [lreplace [range 30] 5 5 9e-9] {10} 8
} -returnCodes error -match glob -result {*not strictly increasing*}

# ------------------------------------------------------------------ spur

# Sinusoidal phase modulation of amplitude A gives exactly 20 log10(pi A / T),
# here A = 10 ps and T = 1.25 ns.
test spur-5.1 {sinusoidal modulation of 10 ps} -body {
    list [db [chain spur spur_sine]] [db [expr {20 * log10($pi * 10e-12 / 1.25e-9)}]]
} -result {-31.995 -31.995}

# A static injection offset d gives 20 log10(d / T) in the limit.  The exact
# discrete value is 20 log10((d / T) (pi / n) / sin(pi / n)), which is
# 0.056 dB higher at n = 16 and 0.224 dB higher at n = 8.
test spur-5.2 {injection offset of 20 ps at ratio 16} -body {
    list [db [chain spur spur_saw16]] [db [expr {20 * log10(20e-12 / 1.25e-9)}]]
} -result {-35.862 -35.918}

test spur-5.3 {injection offset of -30 ps at ratio 8} -body {
    list [db [measure::spur [edges spur_saw8 v(clkout) rise] 8]] [db [expr {20 * log10(30e-12 / 2.5e-9)}]]
} -result {-38.192 -38.416}

# Over two reference periods a plain line through the edges would tilt with
# the sawtooth and read 1.8 dB low.
test spur-5.4 {same offset over two reference periods} -body {
    set ring [expr {(20e-9 - 20e-12) / 16}]
    set edges {}
    for {set i 0} {$i < 32} {incr i} {
        lappend edges [expr {($i / 16) * 20e-9 + ($i % 16) * $ring}]
    }
    lappend edges 40e-9
    db [measure::spur $edges 16]
} -result -35.862

test spur-5.5 {short waveform without a window check} -body {
    measure::spur [edges spur_saw16_short v(clkout) rise] 16
} -returnCodes error -match glob -result {*do not span two or more whole reference periods*}

test spur-5.6 {one edge missing at the end} -body {
    measure::spur [lrange [edges spur_saw16 v(clkout) rise] 0 end-1] 16
} -returnCodes error -match glob -result {64 edges do not span*}

test spur-5.7 {a single reference period} -body {
    measure::spur [range 17 1.25e-9] 16
} -returnCodes error -match glob -result {17 edges do not span*}

test spur-5.8 {ratio below 2} -body {
    measure::spur [range 17] 1
} -returnCodes error -match glob -result {*at least 2*}

test spur-5.9 {corrupted edge time} -body {
    measure::spur [lreplace [range 33] 3 3 garbage] 16
} -returnCodes error -match glob -result {*not a finite number*}

test spur-5.10 {no edges} -body {
    measure::spur {} 16
} -returnCodes error -match glob -result {*needs at least 1}

# ------------------------------------------------------------------ pulses

test pulses-6.1 {shortest pulse first, high} -body {
    set rises [edges pulses_first v(ck) rise]
    set falls [edges pulses_first v(ck) fall]
    set shortest [lindex [lsort -real -index 1 [measure::pulse_widths $rises $falls]] 0]
    list [format %.2f [chain pulses pulses_first]] [lindex $shortest 0] [ns [lindex $shortest 2]]
} -result {24.00 high 0.050}

test pulses-6.2 {shortest pulse last, low} -body {
    set rises [edges pulses_last v(ck) rise]
    set falls [edges pulses_last v(ck) fall]
    set shortest [lindex [lsort -real -index 1 [measure::pulse_widths $rises $falls]] 0]
    list [format %.2f [measure::min_pulse_pct $rises $falls 1.25e-9]] [lindex $shortest 0] [ns [lindex $shortest 2]]
} -result {28.00 low 3.620}

# Both cases begin and end with a part pulse shorter than any whole one.
test pulses-6.3 {part pulses at either end are left out} -body {
    list [llength [measure::pulse_widths [edges pulses_first v(ck) rise] [edges pulses_first v(ck) fall]]] \
        [llength [measure::pulse_widths [edges pulses_last v(ck) rise] [edges pulses_last v(ck) fall]]]
} -result {9 7}

test pulses-6.4 {no complete pulse} -body {
    measure::min_pulse_pct {1e-9} {} 1.25e-9
} -returnCodes error -match glob -result {no complete pulse}

test pulses-6.5 {two rises without a fall between} -body {
    measure::pulse_widths {1e-9 2e-9} {3e-9}
} -returnCodes error -match glob -result {two rises in a row*}

test pulses-6.6 {period of zero} -body {
    measure::min_pulse_pct {1e-9} {2e-9} 0
} -returnCodes error -match glob -result {period must be positive*}

test pulses-6.7 {corrupted edge time} -body {
    measure::min_pulse_pct {1e-9 3e-9} {2e-9 4,0e-9} 1.25e-9
} -returnCodes error -match glob -result {*not a finite number*}

test pulses-6.8 {no edges} -body {
    measure::min_pulse_pct {} {} 1.25e-9
} -returnCodes error -match glob -result {no complete pulse}

# ------------------------------------------------------------------ counts

test count-7.1 {one reference period an edge short} -body {
    chain counts counts
} -result {16 16 15 16}

test count-7.2 {a single mark} -body {
    measure::count_between {1e-9} [range 10]
} -returnCodes error -match glob -result {marks has 1 values, needs at least 2}

test count-7.3 {marks out of order} -body {
    measure::count_between {1e-9 3e-9 2e-9} [range 10]
} -returnCodes error -match glob -result {*not strictly increasing*}

test count-7.4 {no edges} -body {
    measure::count_between {1e-9 3e-9} {}
} -returnCodes error -match glob -result {edges has 0 values*}

test count-7.5 {corrupted edge time} -body {
    measure::count_between {1e-9 3e-9} {1.5e-9 2.O}
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------ power

# 2 to 6 mA triangle after a 20 mA start-up, so 4 mA over whole periods
test power-8.1 {triangle supply current at 1.8 V} -body {
    format %.4f [expr {[chain power power] * 1e3}]
} -result 7.2000

test power-8.2 {current changing sign} -body {
    format %.4f [expr {[measure::mean_power {0 1e-9} {1e-3 -1e-3} 1.0 0 1e-9] * 1e3}]
} -result 0.5000

test power-8.3 {window past the end} -body {
    set wave [case power]
    measure::mean_power [dict get $wave time] [dict get $wave i(vdd)] 1.8 2.4e-9 20e-9
} -returnCodes error -match glob -result {*short of the window*}

test power-8.4 {reversed window} -body {
    measure::mean_power [range 10] [range 10] 1.8 5e-9 2e-9
} -returnCodes error -match glob -result {*is empty}

test power-8.5 {supply of zero} -body {
    measure::mean_power [range 10] [range 10] 0 2e-9 5e-9
} -returnCodes error -match glob -result {vdd must be positive*}

test power-8.6 {current shorter than time} -body {
    measure::mean_power [range 10] [range 9] 1.8 2e-9 5e-9
} -returnCodes error -match glob -result {10 times against 9 values}

test power-8.7 {corrupted current} -body {
    measure::mean_power [range 3] {1e-3 x 1e-3} 1.8 0 2e-9
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------ settle

# Step at 13.5 ns; the 880 MHz cycle (20 MHz off) stands at 1.7447 ns, the
# 895 MHz one (5 MHz off) at 2.8715 ns, and the 10 MHz band is crossed two
# thirds of the way between them.
test settle-10.1 {first-order-like step from 800 to 900 MHz} -body {
    ns [chain settle settle_step]
} -result 2.496

proc train {frequencies} {
    set rises {0.0}
    foreach frequency $frequencies {
        lappend rises [expr {[lindex $rises end] + 1e-6 / $frequency}]
    }
    return $rises
}

# An ideal step at a rise: the crossing lies nine tenths of the way from the
# last 900 MHz midpoint (0.556 ns before) to the first 800 MHz one (0.625 ns
# after).
test settle-10.2 {ideal step down at a rise} -body {
    set rises [train {900 900 900 900 900 800 800 800 800 800 800 800 800 800}]
    ns [measure::settle $rises [lindex $rises 5]]
} -result 0.507

test settle-10.3 {still moving at the end} -body {
    set rises [train {800 800 800 800 850 870 880 885 890 893 896 898 899 900}]
    measure::settle $rises [lindex $rises 4]
} -returnCodes error -match glob -result {still settling at the end*}

test settle-10.4 {too few cycles before the step} -body {
    set rises [train {800 800 900 900 900 900 900 900 900 900 900}]
    measure::settle $rises [lindex $rises 2]
} -returnCodes error -match glob -result {2 cycles before the step, needs 4}

test settle-10.5 {too few cycles after the step} -body {
    set rises [train {800 800 800 800 900 900 900 900 900}]
    measure::settle $rises [lindex $rises 4]
} -returnCodes error -match glob -result {5 cycles after the step, needs 8}

test settle-10.6 {no step} -body {
    set rises [train {800 800 800 800 800 800 800 800 800 800 800 800 800}]
    measure::settle $rises [lindex $rises 4]
} -returnCodes error -match glob -result {*does not move at the step}

test settle-10.7 {late excursion inside the final cycles} -body {
    set rises [train {800 800 800 800 900 900 900 900 880 900 900 900 880 900 900 900}]
    measure::settle $rises [lindex $rises 4]
} -returnCodes error -match glob -result {*leaves its final band inside the last cycles}

test settle-10.8 {corrupted edge time} -body {
    measure::settle {0 1e-9 x 3e-9} 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

# ------------------------------------------------------------------ broken files

set number 0
foreach {kind name} {
    offset  offset_late
    spur    spur_saw16
    pulses  pulses_first
    counts  counts
    power   power
    settle  settle_step
} {
    foreach {damage message} {
        truncated  {*truncated in its last row}
        short      {*short of the window*}
        garbled    {*not a finite number*}
    } {
        incr number
        test broken-9.$number "$kind from a $damage file" -body {
            chain $kind ${name}_$damage
        } -returnCodes error -match glob -result $message
    }
}

# ------------------------------------------------------------------ summary

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
