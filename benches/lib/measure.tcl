# ==============================================================================
# measure.tcl -- waveform and edge-train measurements for the benches
# ==============================================================================

namespace eval measure {}

# ------------------------------------------------------------------ checks

# Only digits, signs, points and exponents may appear, which keeps out nan,
# inf and hex that Tcl would otherwise read as numbers.
proc measure::numbers {what values {least 1}} {
    if {[catch {llength $values} count]} { error "$what is not a list" }
    if {$count < $least} { error "$what has $count values, needs at least $least" }
    if {$count == 0} { return $values }
    set clean [expr {![regexp {[^-+0-9.eE \t\n]} $values]}]
    foreach value $values {
        if {!$clean || ![string is double -strict $value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$what holds a value that is not a finite number: \"$value\""
            }
        }
    }
    if {[tcl::mathfunc::max {*}$values] > 1e300 || [tcl::mathfunc::min {*}$values] < -1e300} {
        error "$what holds a value out of range"
    }
    return $values
}

proc measure::increasing {what values} {
    set previous {}
    foreach value $values {
        if {$previous ne {} && $value <= $previous} {
            error "$what is not strictly increasing at $value"
        }
        set previous $value
    }
}

proc measure::scalar {what value} {
    if {[catch {llength $value} count] || $count != 1} { error "$what must be one number, got \"$value\"" }
    measure::numbers $what [list $value]
}

proc measure::positive {what value} {
    measure::scalar $what $value
    if {$value <= 0} { error "$what must be positive, got $value" }
}

proc measure::count {what value least} {
    if {![string is integer -strict $value] || $value < $least} {
        error "$what must be an integer of at least $least, got \"$value\""
    }
}

# ------------------------------------------------------------------ waveforms

# Reads a table written by ngspice wrdata with wr_singlescale and wr_vecnames.
# Lines starting with # are skipped, so generated cases can carry a title.
proc measure::wave {path} {
    if {![file isfile $path] || ![file readable $path]} { error "cannot read waveform $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # ngspice ends every row with a newline.  A last row without one was cut
    # short, even when its fields still read as numbers.
    if {[string trim $text] ne "" && [string index $text end] ne "\n"} {
        error "waveform $path is truncated in its last row"
    }

    set names {}
    set rows {}
    set numbers {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {llength $line} fields]} { error "$path:$number: garbled line" }
        if {$names eq {}} {
            set names [string tolower $line]
            set width $fields
            continue
        }
        if {$fields != $width} {
            error "$path:$number: $fields fields where the header names $width"
        }
        lappend rows $line
        lappend numbers $number
    }

    if {$names eq {}} { error "waveform $path is empty" }
    if {[lindex $names 0] ne "time"} { error "$path: the scale is \"[lindex $names 0]\", not time" }
    if {[llength [lsort -unique $names]] != [llength $names]} { error "$path: a vector name repeats" }
    if {[llength $rows] < 2} { error "waveform $path has [llength $rows] rows, needs at least 2" }

    set wave [dict create]
    set column 0
    foreach name $names {
        set values [lmap row $rows {lindex $row $column}]
        if {[catch {measure::numbers $name $values}]} {
            foreach row $rows number $numbers {
                if {[catch {measure::numbers "$path:$number" $row} message]} { error $message }
            }
        }
        dict set wave $name $values
        incr column
    }
    if {[catch {measure::increasing "time in $path" [dict get $wave time]} message]} {
        error $message
    }
    return $wave
}

proc measure::covers {times t0 t1} {
    measure::numbers times $times 2
    measure::scalar "window start" $t0
    measure::scalar "window end" $t1
    if {$t1 <= $t0} { error "window \[$t0, $t1\] is empty" }
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$first > $t0 || $last < $t1} {
        error "waveform spans \[$first, $last\], short of the window \[$t0, $t1\]"
    }
}

proc measure::pair {times values} {
    measure::numbers times $times 2
    measure::numbers values $values 2
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times against [llength $values] values"
    }
    measure::increasing times $times
}

# ------------------------------------------------------------------ edges

# A crossing of level counts once the signal reaches level + hysteresis, and
# its time is the last crossing of level before that.  The next one in the
# same direction needs the signal back beyond level - hysteresis first.
proc measure::crossings {times values level dir {hysteresis {}}} {
    measure::pair $times $values
    measure::scalar level $level
    if {$hysteresis eq {}} { set hysteresis [expr {0.1 * abs($level)}] }
    measure::scalar hysteresis $hysteresis
    if {$hysteresis < 0} { error "hysteresis must not be negative, got $hysteresis" }
    switch -- $dir {
        rise { set sign 1.0 }
        fall { set sign -1.0 }
        default { error "direction must be rise or fall, got \"$dir\"" }
    }

    set target [expr {$sign * $level}]
    set arm    [expr {$target - $hysteresis}]
    set accept [expr {$target + $hysteresis}]
    set found {}
    set armed 0
    set candidate {}
    set previous {}
    foreach time $times value $values {
        set value [expr {$sign * $value}]
        if {$previous ne {}} {
            lassign $previous t0 v0
            if {$armed && $v0 < $target && $value >= $target} {
                set candidate [expr {$t0 + ($target - $v0) / ($value - $v0) * ($time - $t0)}]
            }
        }
        if {$value <= $arm} {
            set armed 1
        }
        if {$armed && $candidate ne {} && $value >= $accept} {
            lappend found $candidate
            set armed 0
            set candidate {}
        }
        set previous [list $time $value]
    }
    return $found
}

proc measure::pulse_widths {rises falls} {
    measure::numbers rises $rises 0
    measure::numbers falls $falls 0
    measure::increasing rises $rises
    measure::increasing falls $falls

    set edges {}
    foreach time $rises { lappend edges [list $time rise] }
    foreach time $falls { lappend edges [list $time fall] }
    set edges [lsort -real -index 0 $edges]

    set pulses {}
    set previous {}
    foreach edge $edges {
        lassign $edge time kind
        if {$previous ne {}} {
            lassign $previous start last
            if {$kind eq $last} { error "two ${kind}s in a row at $start and $time" }
            if {$time <= $start} { error "a rise and a fall coincide at $time" }
            set level [expr {$last eq "rise" ? "high" : "low"}]
            lappend pulses [list $level [expr {$time - $start}] $start]
        }
        set previous $edge
    }
    if {$pulses eq {}} { error "no complete pulse" }
    return $pulses
}

proc measure::min_pulse_pct {rises falls period} {
    measure::positive period $period
    set shortest {}
    foreach pulse [measure::pulse_widths $rises $falls] {
        set width [lindex $pulse 1]
        if {$shortest eq {} || $width < $shortest} { set shortest $width }
    }
    return [expr {100.0 * $shortest / $period}]
}

proc measure::count_between {marks edges} {
    measure::numbers marks $marks 2
    measure::increasing marks $marks
    measure::numbers edges $edges 1
    set counts {}
    foreach start [lrange $marks 0 end-1] stop [lrange $marks 1 end] {
        set count 0
        foreach time $edges {
            if {$time >= $start && $time < $stop} { incr count }
        }
        lappend counts $count
    }
    return $counts
}

# ------------------------------------------------------------------ loop figures

# Least-squares line through edge times numbered from first, evaluated at
# index at.  Indices and times are centred to keep precision.
proc measure::extrapolate {times first at} {
    set count [llength $times]
    set index0 [expr {$first + ($count - 1) / 2.0}]
    set time0  [expr {[tcl::mathop::+ {*}$times] / $count}]
    set sxx 0.0
    set sxy 0.0
    set index $first
    foreach time $times {
        set dx [expr {$index - $index0}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * ($time - $time0)}]
        incr index
    }
    return [expr {$time0 + $sxy / $sxx * ($at - $index0)}]
}

proc measure::offset {edges injected fit} {
    measure::numbers edges $edges 3
    measure::increasing edges $edges
    measure::count fit $fit 2
    if {[catch {llength $injected} count] || $count == 0} { error "no injected edge given" }

    set sum 0.0
    foreach index $injected {
        measure::count "injected index" $index 0
        if {$index >= [llength $edges]} {
            error "injected index $index is past the last of [llength $edges] edges"
        }
        if {$index < $fit} {
            error "injected index $index has fewer than $fit edges before it"
        }
        set first [expr {$index - $fit}]
        set expected [measure::extrapolate [lrange $edges $first [expr {$index - 1}]] $first $index]
        set sum [expr {$sum + [lindex $edges $index] - $expected}]
    }
    return [expr {$sum / $count}]
}

# Small-angle phase modulation is assumed, so the sideband of the edge phase
# at the reference offset is the spur relative to the carrier.  The period is
# fitted together with an n-periodic error pattern (a common slope through
# each edge position of the reference period), because a plain line would
# tilt with a sawtooth pattern over few periods and leak into the spur.
proc measure::spur {edges n} {
    measure::count "edges a reference period" $n 2
    measure::numbers edges $edges 1
    measure::increasing edges $edges
    set total [llength $edges]
    set periods [expr {($total - 1) / $n}]
    if {($total - 1) % $n != 0 || $periods < 2} {
        error "$total edges do not span two or more whole reference periods of $n edges"
    }
    set count [expr {$periods * $n}]

    # common slope
    set sxx 0.0
    set sxy 0.0
    for {set position 0} {$position < $n} {incr position} {
        set indices {}
        for {set i $position} {$i < $total} {incr i $n} { lappend indices $i }
        set times [lmap i $indices {lindex $edges $i}]
        set index0 [expr {[tcl::mathop::+ {*}$indices] / double([llength $indices])}]
        set time0  [expr {[tcl::mathop::+ {*}$times] / double([llength $indices])}]
        foreach index $indices time $times {
            set dx [expr {$index - $index0}]
            set sxx [expr {$sxx + $dx * $dx}]
            set sxy [expr {$sxy + $dx * ($time - $time0)}]
        }
    }
    set period [expr {$sxy / $sxx}]
    if {$period <= 0} { error "edges give no positive period" }

    # sideband at the reference
    set pi [expr {acos(-1.0)}]
    set origin [lindex $edges 0]
    set real 0.0
    set imaginary 0.0
    for {set i 0} {$i < $count} {incr i} {
        set phase [expr {2.0 * $pi * ([lindex $edges $i] - $origin - $i * $period) / $period}]
        set angle [expr {2.0 * $pi * $periods * $i / $count}]
        set real      [expr {$real + $phase * cos($angle)}]
        set imaginary [expr {$imaginary - $phase * sin($angle)}]
    }
    set magnitude [expr {hypot($real, $imaginary) / $count}]
    if {$magnitude <= 0} { error "no spur in the edge train" }
    return [expr {20.0 * log10($magnitude)}]
}

# Trapezoidal mean of vdd |i|, split where the current changes sign.
proc measure::mean_power {times current vdd t0 t1} {
    measure::pair $times $current
    measure::positive vdd $vdd
    measure::covers $times $t0 $t1

    set energy 0.0
    set previous {}
    foreach time $times value $current {
        if {$previous ne {}} {
            lassign $previous ta ia
            set start [expr {max($ta, $t0)}]
            set stop  [expr {min($time, $t1)}]
            if {$stop > $start} {
                set slope [expr {($value - $ia) / ($time - $ta)}]
                set i0 [expr {$ia + $slope * ($start - $ta)}]
                set i1 [expr {$ia + $slope * ($stop - $ta)}]
                set span [expr {$stop - $start}]
                if {$i0 * $i1 >= 0} {
                    set charge [expr {0.5 * $span * abs($i0 + $i1)}]
                } else {
                    set charge [expr {0.5 * $span * ($i0 * $i0 + $i1 * $i1) / (abs($i0) + abs($i1))}]
                }
                set energy [expr {$energy + $vdd * $charge}]
            }
        }
        set previous [list $time $value]
    }
    return [expr {$energy / ($t1 - $t0)}]
}

# ------------------------------------------------------------------ code steps

# Time from a code step until the cycle-by-cycle frequency stays within share
# of the step from its final value.  Each cycle's frequency stands at its
# midpoint and the crossing is interpolated between the last cycle outside
# and the next one.  The start and final values are means of tail cycles, and
# the run fails unless the tail cycles before the final ones agree with them
# to a quarter of share, so a response still creeping never gives a figure.
proc measure::settle {rises step {share 0.1} {tail 4}} {
    measure::numbers rises $rises 2
    measure::increasing rises $rises
    measure::scalar step $step
    measure::positive share $share
    measure::count tail $tail 1

    set before {}
    set cycles {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set frequency [expr {1.0 / ($stop - $start)}]
        if {$stop <= $step} {
            lappend before $frequency
        } else {
            lappend cycles [list [expr {($start + $stop) / 2}] $frequency [expr {$start >= $step}]]
        }
    }
    if {[llength $before] < $tail} {
        error "[llength $before] cycles before the step, needs $tail"
    }
    set after [lsearch -all -index 2 $cycles 1]
    if {[llength $after] < 2 * $tail} {
        error "[llength $after] cycles after the step, needs [expr {2 * $tail}]"
    }

    set initial [expr {[tcl::mathop::+ {*}[lrange $before end-[expr {$tail - 1}] end]] / $tail}]
    set last    [lmap cycle [lrange $cycles end-[expr {$tail - 1}] end] {lindex $cycle 1}]
    set earlier [lmap cycle [lrange $cycles end-[expr {2 * $tail - 1}] end-$tail] {lindex $cycle 1}]
    set final   [expr {[tcl::mathop::+ {*}$last] / $tail}]
    set change  [expr {abs($final - $initial)}]
    if {$change <= 1e-9 * $final} { error "the frequency does not move at the step" }
    set drift [expr {abs([tcl::mathop::+ {*}$earlier] / $tail - $final)}]
    if {$drift > 0.25 * $share * $change} {
        error [format "still settling at the end: %.1f%% of the step over the last cycles" \
            [expr {100.0 * $drift / $change}]]
    }

    set limit [expr {$share * $change}]
    set outside -1
    for {set index 0} {$index < [llength $cycles]} {incr index} {
        if {abs([lindex $cycles $index 1] - $final) > $limit} { set outside $index }
    }
    if {$outside >= [llength $cycles] - 2 * $tail} {
        error "the frequency leaves its final band inside the last cycles"
    }
    if {$outside < 0} {
        set time0  [lindex $before end]
        set time0  [expr {$step - 0.5 / $time0}]
        set error0 [expr {abs($initial - $final)}]
    } else {
        lassign [lindex $cycles $outside] time0 frequency0
        set error0 [expr {abs($frequency0 - $final)}]
    }
    lassign [lindex $cycles [expr {$outside + 1}]] time1 frequency1
    set error1 [expr {abs($frequency1 - $final)}]
    set crossing [expr {$time0 + ($time1 - $time0) * ($error0 - $limit) / ($error0 - $error1)}]
    return [expr {max(0.0, $crossing - $step)}]
}
