# ==============================================================================
# drift.tcl -- DCO drift over temperature at a held band
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib mdll.tcl]

set folder  [spice::dir]
set started [clock milliseconds]

# ------------------------------------------------------------------ conditions
set targets      {16 800e6 8 400e6}
set temperatures {-40 27 125}
set cycles       32
set slowest      0.5

proc label {temperature} {
    return [string map {- m} $temperature]
}

# The corner's header sets its own temperature.  A second .temp after it
# takes over, and each log is checked for the temperature that ran, so a
# deck that kept the corner's own cannot pass as another.
proc deck {band fine target temperature} {
    global cycles slowest
    set text [mdll::frequency_deck $band $fine $cycles [expr {$slowest * $target}]]
    set text [string map [list "\n.end\n" "\n.temp $temperature\n.end\n"] $text]
    return [string map [list "* DCO code search" "* DCO drift at $temperature C"] $text]
}

proc frequency {log temperature} {
    global cycles
    if {![regexp {Doing analysis at TEMP = ([-0-9.]+)} $log -> ran]} {
        error "the log does not state its temperature"
    }
    if {abs($ran - $temperature) > 0.01} {
        error "the deck for $temperature C ran at $ran C"
    }
    set values [spice::values $log]
    set span [expr {[spice::value $values final] - [spice::value $values first]}]
    if {$span <= 0} { error "no oscillation at $temperature C" }
    return [expr {$cycles / $span}]
}

# ------------------------------------------------------------------ codes
# Band and fine code are searched at the corner's own temperature with the
# loop's loads, as the start-up calibration finds them.
spice::figure search_temp_c [spice::env SIGNOFF_TEMP] %g
set held {}
foreach {ratio target} $targets {
    lassign [mdll::search [file join $folder search$ratio] $target] band fine found lsb
    dict set held $ratio [list $band $fine]
    spice::figure band_$ratio $band %d
    spice::figure fine_$ratio $fine %d
    spice::figure found_mhz_$ratio [expr {$found / 1e6}] %.3f
}

# ------------------------------------------------------------------ temperature runs
# The held code and both ends of its band at every temperature.
set decks {}
set cases {}
foreach {ratio target} $targets {
    lassign [dict get $held $ratio] band fine
    foreach temperature $temperatures {
        foreach code [list $fine 0 1023] {
            set name n${ratio}_[label $temperature]_fine$code
            lappend decks [list [file join $folder temperature] $name [deck $band $code $target $temperature]]
            lappend cases [list $ratio $temperature $code]
        }
    }
}
set measured [dict create]
foreach log [spice::batch $decks] case $cases {
    lassign $case ratio temperature code
    dict set measured $case [frequency $log $temperature]
}

# ------------------------------------------------------------------ figures
# Drift is taken from the held code's own frequency at 27 C.  The margin is
# how far the locked frequency sits inside the band's span at each
# temperature, in that temperature's mean LSB, so a negative margin means
# the loop rails before the band is stepped.
set drift_max_pct 0.0
set drift_max_lsb 0.0
set margin_min    {}
foreach {ratio target} $targets {
    lassign [dict get $held $ratio] band fine
    set reference [dict get $measured [list $ratio 27 $fine]]
    foreach temperature $temperatures {
        set tag       ${ratio}_[label $temperature]
        set frequency [dict get $measured [list $ratio $temperature $fine]]
        set bottom    [dict get $measured [list $ratio $temperature 0]]
        set top       [dict get $measured [list $ratio $temperature 1023]]
        if {$top <= $bottom} { error "band $band is not monotonic in the fine code at $temperature C" }
        set lsb       [expr {($top - $bottom) / 1023.0}]
        set drift     [expr {$frequency - $reference}]
        set drift_pct [expr {$drift / $reference * 100}]
        set drift_lsb [expr {$drift / $lsb}]
        set span_pct  [expr {($top - $bottom) / $reference * 100}]
        set margin    [expr {min($target - $bottom, $top - $target) / $lsb}]

        spice::figure freq_mhz_$tag     [expr {$frequency / 1e6}] %.3f
        spice::figure band_low_mhz_$tag [expr {$bottom / 1e6}] %.3f
        spice::figure band_high_mhz_$tag [expr {$top / 1e6}] %.3f
        spice::figure lsb_khz_$tag      [expr {$lsb / 1e3}] %.2f
        spice::figure span_pct_$tag     $span_pct %.2f
        spice::figure drift_pct_$tag    $drift_pct %.3f
        spice::figure drift_lsb_$tag    $drift_lsb %.1f
        spice::figure drift_of_span_pct_$tag [expr {abs($drift_pct) / $span_pct * 100}] %.1f
        spice::figure cover_margin_lsb_$tag $margin %.1f

        set drift_max_pct [expr {max($drift_max_pct, abs($drift_pct))}]
        set drift_max_lsb [expr {max($drift_max_lsb, abs($drift_lsb))}]
        if {$margin_min eq {} || $margin < $margin_min} { set margin_min $margin }
    }
}
spice::figure drift_max_pct $drift_max_pct %.3f
spice::figure drift_max_lsb $drift_max_lsb %.1f
spice::figure cover_min_lsb $margin_min %.1f
spice::figure run_minutes [expr {([clock milliseconds] - $started) / 60000.0}] %.2f
