# ==============================================================================
# capture.tcl -- capture range of the injection window by reference sweeps
# ==============================================================================

set here [file dirname [info script]]
source [file join $here lib spice.tcl]
source [file join $here lib measure.tcl]
source [file join $here lib window.tcl]

set corner  [spice::corner]
set vdd     [spice::vdd]
set folder  [spice::dir]
set started [clock milliseconds]

# ------------------------------------------------------------------ conditions
# Early steps for each ratio in turn reach 300 and 200 ps, past the capture
# edge at every corner.  At N = 16 the last steps come within about 130 ps
# of SEL's rise, and before it at ss_hot, so the sweep also holds references
# already high when the window opens; at N = 8 every step comes after it.
# They are 25 ps apart up to 200 ps and 50 ps beyond.  Late steps, in % of T,
# reach 36%, 2% apart up to 12% and 4% beyond.
#
# The locked point comes from the median delay over all steps, so the late
# steps must stay well ahead of the early steps outside the range, which at
# ss_hot are nearly all of them.
set early_steps       {8 {25 50 75 100 125 150 175 200 250 300} 16 {25 50 75 100 125 150 175 200}}
set late_steps        {2 4 6 8 10 12 16 20 24 28 32 36}

# ------------------------------------------------------------------ codes and alignment
set codes  [tuned_codes]
set aligns [aligned_codes $codes {tuned}]

# ------------------------------------------------------------------ sweep decks
# The reference is stepped across the window.  A late step is taken from the
# previous reference, which the ring follows while it is captured, so the
# late side sweeps window by window.  The early side ends inside the sweep,
# and a ring that no longer follows would see the reference walk through its
# whole period, wrap to the late side and leave reference periods short of N
# cycles.  So every early step is followed by a return window one period
# after the unshifted reference, which puts the reference back on the ring's
# grid whether or not the step moved the ring.  The late side follows the
# early one in the same deck, after the preamble and free copy that they
# share, and every step is measured against the ring's own F fall.
set half [expr {$reference_period / 2}]

foreach ratio $ratios {
    set windows {{capture 0} {steady 0} {copy 0} {steady 0}}
    foreach step [dict get $early_steps $ratio] {
        set offset [expr {$step * 1e-12}]
        lappend windows [list test -$offset] [list return $offset]
    }
    foreach share $late_steps {
        lappend windows [list test [expr {$share / 100.0 * $reference_period / $ratio}]]
    }
    add_deck sweep_$ratio sweep $ratio tuned $windows [list 1 [list 1 $half 0] [list 2 $half 1]] {}
}
set results [run_cases]

# ------------------------------------------------------------------ results
lassign [pulse_summary $results {steady sweep}] shortest count_errors

# The ring's own edges of every sweep deck give the natural F fall to CK rise.
set natural_edge [dict create]
foreach ratio $ratios {
    set natural {}
    foreach result $results {
        if {[dict get $result ratio] == $ratio} { lappend natural {*}[dict get $result natural] }
    }
    set natural [lsort -real $natural]
    dict set natural_edge $ratio [lindex $natural [expr {[llength $natural] / 2}]]
    spice::figure natural_edge_ps_$ratio [expr {[dict get $natural_edge $ratio] * 1e12}] %.0f
}

r1_figures $results

# Slopes of CK's rise against the reference from one step to the steps
# first to last that lie at least span away, or "bad" if one is off 1 by
# more than 0.1.
proc slopes_to {steps index first last span} {
    lassign [lindex $steps $index] offset_a rise_a
    set slopes {}
    for {set other $first} {$other <= $last} {incr other} {
        lassign [lindex $steps $other] offset_b rise_b
        if {abs($offset_b - $offset_a) < $span} continue
        set slope [expr {($rise_b - $rise_a) / ($offset_b - $offset_a)}]
        if {abs($slope - 1) > 0.1} { return bad }
        lappend slopes $slope
    }
    return $slopes
}

# Capture range.  Each test window gives the reference and CK's rise, both
# against F's fall in that window, which marks the ring's natural edge even
# when CK's rise is replaced.  The offset is counted from the locked point,
# the reference that raises CK at the natural time (F's fall plus the free
# ring's F-to-CK delay), in % of T.  The range is the contiguous run of
# steps, around the locked point, over which CK's rise moves with the
# reference at a slope of 1 +- 0.1.
foreach ratio $ratios {
    set period [expr {$reference_period / $ratio}]
    set steps {}
    set memory 0.0
    foreach result $results {
        if {[dict get $result ratio] != $ratio} continue
        foreach window [dict get $result windows] {
            if {[dict get $window kind] ne "test"} continue
            set f_fall [dict get $window f_fall]
            set step [phase_step [dict get $result rises] [dict get $window edge] [free_copy $result]]
            lappend steps [list [expr {[dict get $window reference] - $f_fall}] [expr {[dict get $window rise] - $f_fall}] $step]
        }
    }
    set steps [lsort -real -index 0 $steps]
    set natural [dict get $natural_edge $ratio]
    set delays [lsort -real [lmap step $steps {expr {[lindex $step 1] - [lindex $step 0]}}]]
    set locked [expr {$natural - [lindex $delays [expr {[llength $delays] / 2}]]}]
    set centre 0
    for {set index 1} {$index < [llength $steps]} {incr index} {
        if {abs([lindex $steps $index 0] - $locked) < abs([lindex $steps $centre 0] - $locked)} { set centre $index }
    }

    # CK's delay from the reference moves by a few picoseconds with the
    # ring's history, a tenth of an early step, so the slope is taken between
    # steps at least 0.04 T apart.  The range is the widest run of steps
    # around the locked point in which every such pair keeps the slope.
    # Growing one side first would let a step closer than 0.04 T to every
    # other pass unchecked and then stop the other side.
    set span [expr {0.04 * $period}]
    set first $centre
    set last $centre
    set pair_slopes {}
    set base {}
    for {set start $centre} {$start >= 0} {incr start -1} {
        set added [slopes_to $steps $start [expr {$start + 1}] $centre $span]
        if {$added eq "bad"} break
        lappend base {*}$added
        set run $base
        set end $centre
        while {$end + 1 < [llength $steps]} {
            set added [slopes_to $steps [expr {$end + 1}] $start $end $span]
            if {$added eq "bad"} break
            lappend run {*}$added
            incr end
        }
        set width [expr {[lindex $steps $end 0] - [lindex $steps $start 0]}]
        if {$width > [lindex $steps $last 0] - [lindex $steps $first 0]} {
            set first $start
            set last $end
            set pair_slopes $run
        }
    }
    set index 0
    foreach step $steps {
        lassign $step offset rise shift
        puts [format "sweep at N %d: reference %+6.2f%% of T from the locked point, CK rise %+6.2f%% of T from the natural rise, next edges %+5.1f ps from the free copy" \
            $ratio [expr {100 * ($offset - $locked) / $period}] [expr {100 * ($rise - $natural) / $period}] [expr {$shift * 1e12}]]
        if {$index >= $first && $index <= $last} { set memory [largest [list $memory $shift]] }
        incr index
    }
    if {$first == 0 || $last == [llength $steps] - 1} {
        puts "capture range at N $ratio reaches the end of the sweep, so that end is a lower bound"
    }
    set run $pair_slopes
    if {[llength $run] == 0} { set run {0.0} }
    spice::figure capture_early_pct_$ratio [expr {100 * ([lindex $steps $first 0] - $locked) / $period}] %.2f
    spice::figure capture_late_pct_$ratio [expr {100 * ([lindex $steps $last 0] - $locked) / $period}] %.2f
    spice::figure capture_slope_min_$ratio [tcl::mathfunc::min {*}$run] %.3f
    spice::figure capture_slope_max_$ratio [tcl::mathfunc::max {*}$run] %.3f
    spice::figure injection_delay_ps_$ratio [expr {($natural - $locked) * 1e12}] %.1f
    spice::figure ring_memory_ps_$ratio [expr {$memory * 1e12}] %.1f
}

margin_figures $results

# ------------------------------------------------------------------ figures
foreach case {steady sweep} {
    spice::figure ${case}_min_pulse_pct [dict get $shortest $case] %.2f
}
spice::figure min_pulse_pct [tcl::mathfunc::min {*}[dict values $shortest]] %.2f
spice::figure count_errors $count_errors %d
spice::cost
